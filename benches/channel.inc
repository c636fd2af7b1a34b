* SUPPLIES
* VDD carries an optional square ripple of ripple_pp at 1 MHz, delayed by ripple_delay.
vvdd vdd_src 0 pulse({vdd-ripple_pp/2} {vdd+ripple_pp/2} {ripple_delay} 5n 5n 495n 1u)
rvdd vdd_src vdd 0.5
vvhv vhv_src 0 {vhv}
rvhv vhv_src vhv 0.5

* ELECTRODE MODEL
vamm elec e_tissue 0
rt e_tissue e_interface 1k
re e_interface e_return 10k
ce e_interface e_return 100n
rbench e_return e_mid 100
vmid e_mid 0 {vhv/2}

* PIN DRIVERS
* Every logic input comes through 1 kOhm with 5 ns edges. Clock rising edges fall at k + 0.5 us.
vclk clk_src 0 pulse(0 {vdd} 0.5u 5n 5n 495n 1u)
rclk clk_src clk 1k
vrstn rstn_src 0 pwl(0 0 0.7u 0 0.705u {vdd})
rrstn rstn_src rst_n 1k
vstart start_src 0 pwl(0 0 {t_start} 0 {t_start+5n} {vdd} {t_start+1u} {vdd} {t_start+1.005u} 0)
rstart start_src start 1k
vabort abort_src 0 0
rabort abort_src abort 1k
vcode0 code0_src 0 {vdd*(floor(code/1) - 2*floor(code/2))}
rcode0 code0_src code0 1k
vcode1 code1_src 0 {vdd*(floor(code/2) - 2*floor(code/4))}
rcode1 code1_src code1 1k
vcode2 code2_src 0 {vdd*(floor(code/4) - 2*floor(code/8))}
rcode2 code2_src code2 1k
vcode3 code3_src 0 {vdd*(floor(code/8) - 2*floor(code/16))}
rcode3 code3_src code3 1k
vcode4 code4_src 0 {vdd*(floor(code/16) - 2*floor(code/32))}
rcode4 code4_src code4 1k
vcode5 code5_src 0 {vdd*(floor(code/32) - 2*floor(code/64))}
rcode5 code5_src code5 1k
vcw0 cw0_src 0 {vdd*(floor(cw/1) - 2*floor(cw/2))}
rcw0 cw0_src cw0 1k
vcw1 cw1_src 0 {vdd*(floor(cw/2) - 2*floor(cw/4))}
rcw1 cw1_src cw1 1k
vcw2 cw2_src 0 {vdd*(floor(cw/4) - 2*floor(cw/8))}
rcw2 cw2_src cw2 1k
vcw3 cw3_src 0 {vdd*(floor(cw/8) - 2*floor(cw/16))}
rcw3 cw3_src cw3 1k
vcw4 cw4_src 0 {vdd*(floor(cw/16) - 2*floor(cw/32))}
rcw4 cw4_src cw4 1k
vcw5 cw5_src 0 {vdd*(floor(cw/32) - 2*floor(cw/64))}
rcw5 cw5_src cw5 1k
vcw6 cw6_src 0 {vdd*(floor(cw/64) - 2*floor(cw/128))}
rcw6 cw6_src cw6 1k
vcw7 cw7_src 0 {vdd*(floor(cw/128) - 2*floor(cw/256))}
rcw7 cw7_src cw7 1k
vipd0 ipd0_src 0 {vdd*(floor(ipd/1) - 2*floor(ipd/2))}
ripd0 ipd0_src ipd0 1k
vipd1 ipd1_src 0 {vdd*(floor(ipd/2) - 2*floor(ipd/4))}
ripd1 ipd1_src ipd1 1k
vipd2 ipd2_src 0 {vdd*(floor(ipd/4) - 2*floor(ipd/8))}
ripd2 ipd2_src ipd2 1k
vipd3 ipd3_src 0 {vdd*(floor(ipd/8) - 2*floor(ipd/16))}
ripd3 ipd3_src ipd3 1k
vipd4 ipd4_src 0 {vdd*(floor(ipd/16) - 2*floor(ipd/32))}
ripd4 ipd4_src ipd4 1k
vipd5 ipd5_src 0 {vdd*(floor(ipd/32) - 2*floor(ipd/64))}
ripd5 ipd5_src ipd5 1k
vipd6 ipd6_src 0 {vdd*(floor(ipd/64) - 2*floor(ipd/128))}
ripd6 ipd6_src ipd6 1k
vipd7 ipd7_src 0 {vdd*(floor(ipd/128) - 2*floor(ipd/256))}
ripd7 ipd7_src ipd7 1k
vtmo0 tmo0_src 0 {vdd*(floor(tmo/1) - 2*floor(tmo/2))}
rtmo0 tmo0_src tmo0 1k
vtmo1 tmo1_src 0 {vdd*(floor(tmo/2) - 2*floor(tmo/4))}
rtmo1 tmo1_src tmo1 1k
vtmo2 tmo2_src 0 {vdd*(floor(tmo/4) - 2*floor(tmo/8))}
rtmo2 tmo2_src tmo2 1k
vtmo3 tmo3_src 0 {vdd*(floor(tmo/8) - 2*floor(tmo/16))}
rtmo3 tmo3_src tmo3 1k
vtmo4 tmo4_src 0 {vdd*(floor(tmo/16) - 2*floor(tmo/32))}
rtmo4 tmo4_src tmo4 1k
vtmo5 tmo5_src 0 {vdd*(floor(tmo/32) - 2*floor(tmo/64))}
rtmo5 tmo5_src tmo5 1k
vtmo6 tmo6_src 0 {vdd*(floor(tmo/64) - 2*floor(tmo/128))}
rtmo6 tmo6_src tmo6 1k
vtmo7 tmo7_src 0 {vdd*(floor(tmo/128) - 2*floor(tmo/256))}
rtmo7 tmo7_src tmo7 1k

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
