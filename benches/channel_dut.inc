* CHANNEL
xdut vdd 0 vhv elec clk rst_n start abort
+ code0 code1 code2 code3 code4 code5
+ cw0 cw1 cw2 cw3 cw4 cw5 cw6 cw7
+ ipd0 ipd1 ipd2 ipd3 ipd4 ipd5 ipd6 ipd7
+ tmo0 tmo1 tmo2 tmo3 tmo4 tmo5 tmo6 tmo7
+ busy stopped timeout refused aw0 aw1 aw2 aw3 aw4 aw5 aw6 aw7
+ drocal_channel

* STATUS LOADS
cl_busy busy 0 10f
cl_stopped stopped 0 10f
cl_timeout timeout 0 10f
cl_refused refused 0 10f
cl_aw0 aw0 0 10f
cl_aw1 aw1 0 10f
cl_aw2 aw2 0 10f
cl_aw3 aw3 0 10f
cl_aw4 aw4 0 10f
cl_aw5 aw5 0 10f
cl_aw6 aw6 0 10f
cl_aw7 aw7 0 10f
