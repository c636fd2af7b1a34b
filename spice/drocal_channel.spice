* SEQUENCER MODELS
* The compiled RTL is built by 'make rtl'. Bridges carry set delays and edges, since XSPICE
* defaults to 1 ns.
.model drocal_seq_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/drocal_seq.vvp"]
.model drocal_to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p
.model drocal_to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=300p t_fall=300p

.subckt drocal_channel VDD VSS VHV ELEC CLK RST_N START ABORT
+ CODE0 CODE1 CODE2 CODE3 CODE4 CODE5
+ CW0 CW1 CW2 CW3 CW4 CW5 CW6 CW7
+ IPD0 IPD1 IPD2 IPD3 IPD4 IPD5 IPD6 IPD7
+ TMO0 TMO1 TMO2 TMO3 TMO4 TMO5 TMO6 TMO7
+ BUSY STOPPED TIMEOUT REFUSED AW0 AW1 AW2 AW3 AW4 AW5 AW6 AW7

* PIN BUFFERS
xpin_clk CLK VSS VSS VDD VDD clk_b sky130_fd_sc_hd__buf_2
xpin_rst_n RST_N VSS VSS VDD VDD rst_n_b sky130_fd_sc_hd__buf_2
xpin_start START VSS VSS VDD VDD start_b sky130_fd_sc_hd__buf_2
xpin_abort ABORT VSS VSS VDD VDD abort_b sky130_fd_sc_hd__buf_2
xpin_code0 CODE0 VSS VSS VDD VDD code0_b sky130_fd_sc_hd__buf_2
xpin_code1 CODE1 VSS VSS VDD VDD code1_b sky130_fd_sc_hd__buf_2
xpin_code2 CODE2 VSS VSS VDD VDD code2_b sky130_fd_sc_hd__buf_2
xpin_code3 CODE3 VSS VSS VDD VDD code3_b sky130_fd_sc_hd__buf_2
xpin_code4 CODE4 VSS VSS VDD VDD code4_b sky130_fd_sc_hd__buf_2
xpin_code5 CODE5 VSS VSS VDD VDD code5_b sky130_fd_sc_hd__buf_2
xpin_cw0 CW0 VSS VSS VDD VDD cw0_b sky130_fd_sc_hd__buf_2
xpin_cw1 CW1 VSS VSS VDD VDD cw1_b sky130_fd_sc_hd__buf_2
xpin_cw2 CW2 VSS VSS VDD VDD cw2_b sky130_fd_sc_hd__buf_2
xpin_cw3 CW3 VSS VSS VDD VDD cw3_b sky130_fd_sc_hd__buf_2
xpin_cw4 CW4 VSS VSS VDD VDD cw4_b sky130_fd_sc_hd__buf_2
xpin_cw5 CW5 VSS VSS VDD VDD cw5_b sky130_fd_sc_hd__buf_2
xpin_cw6 CW6 VSS VSS VDD VDD cw6_b sky130_fd_sc_hd__buf_2
xpin_cw7 CW7 VSS VSS VDD VDD cw7_b sky130_fd_sc_hd__buf_2
xpin_ipd0 IPD0 VSS VSS VDD VDD ipd0_b sky130_fd_sc_hd__buf_2
xpin_ipd1 IPD1 VSS VSS VDD VDD ipd1_b sky130_fd_sc_hd__buf_2
xpin_ipd2 IPD2 VSS VSS VDD VDD ipd2_b sky130_fd_sc_hd__buf_2
xpin_ipd3 IPD3 VSS VSS VDD VDD ipd3_b sky130_fd_sc_hd__buf_2
xpin_ipd4 IPD4 VSS VSS VDD VDD ipd4_b sky130_fd_sc_hd__buf_2
xpin_ipd5 IPD5 VSS VSS VDD VDD ipd5_b sky130_fd_sc_hd__buf_2
xpin_ipd6 IPD6 VSS VSS VDD VDD ipd6_b sky130_fd_sc_hd__buf_2
xpin_ipd7 IPD7 VSS VSS VDD VDD ipd7_b sky130_fd_sc_hd__buf_2
xpin_tmo0 TMO0 VSS VSS VDD VDD tmo0_b sky130_fd_sc_hd__buf_2
xpin_tmo1 TMO1 VSS VSS VDD VDD tmo1_b sky130_fd_sc_hd__buf_2
xpin_tmo2 TMO2 VSS VSS VDD VDD tmo2_b sky130_fd_sc_hd__buf_2
xpin_tmo3 TMO3 VSS VSS VDD VDD tmo3_b sky130_fd_sc_hd__buf_2
xpin_tmo4 TMO4 VSS VSS VDD VDD tmo4_b sky130_fd_sc_hd__buf_2
xpin_tmo5 TMO5 VSS VSS VDD VDD tmo5_b sky130_fd_sc_hd__buf_2
xpin_tmo6 TMO6 VSS VSS VDD VDD tmo6_b sky130_fd_sc_hd__buf_2
xpin_tmo7 TMO7 VSS VSS VDD VDD tmo7_b sky130_fd_sc_hd__buf_2

* SEQUENCER
abr_clk [clk_b] [clk_d] drocal_to_logic
abr_rst_n [rst_n_b] [rst_n_d] drocal_to_logic
abr_start [start_b] [start_d] drocal_to_logic
abr_abort [abort_b] [abort_d] drocal_to_logic
abr_code0 [code0_b] [code0_d] drocal_to_logic
abr_code1 [code1_b] [code1_d] drocal_to_logic
abr_code2 [code2_b] [code2_d] drocal_to_logic
abr_code3 [code3_b] [code3_d] drocal_to_logic
abr_code4 [code4_b] [code4_d] drocal_to_logic
abr_code5 [code5_b] [code5_d] drocal_to_logic
abr_cw0 [cw0_b] [cw0_d] drocal_to_logic
abr_cw1 [cw1_b] [cw1_d] drocal_to_logic
abr_cw2 [cw2_b] [cw2_d] drocal_to_logic
abr_cw3 [cw3_b] [cw3_d] drocal_to_logic
abr_cw4 [cw4_b] [cw4_d] drocal_to_logic
abr_cw5 [cw5_b] [cw5_d] drocal_to_logic
abr_cw6 [cw6_b] [cw6_d] drocal_to_logic
abr_cw7 [cw7_b] [cw7_d] drocal_to_logic
abr_ipd0 [ipd0_b] [ipd0_d] drocal_to_logic
abr_ipd1 [ipd1_b] [ipd1_d] drocal_to_logic
abr_ipd2 [ipd2_b] [ipd2_d] drocal_to_logic
abr_ipd3 [ipd3_b] [ipd3_d] drocal_to_logic
abr_ipd4 [ipd4_b] [ipd4_d] drocal_to_logic
abr_ipd5 [ipd5_b] [ipd5_d] drocal_to_logic
abr_ipd6 [ipd6_b] [ipd6_d] drocal_to_logic
abr_ipd7 [ipd7_b] [ipd7_d] drocal_to_logic
abr_tmo0 [tmo0_b] [tmo0_d] drocal_to_logic
abr_tmo1 [tmo1_b] [tmo1_d] drocal_to_logic
abr_tmo2 [tmo2_b] [tmo2_d] drocal_to_logic
abr_tmo3 [tmo3_b] [tmo3_d] drocal_to_logic
abr_tmo4 [tmo4_b] [tmo4_d] drocal_to_logic
abr_tmo5 [tmo5_b] [tmo5_d] drocal_to_logic
abr_tmo6 [tmo6_b] [tmo6_d] drocal_to_logic
abr_tmo7 [tmo7_b] [tmo7_d] drocal_to_logic
abr_stop_latch [stop_latch] [stop_latch_d] drocal_to_logic
aseq [
+ clk_d rst_n_d start_d abort_d stop_latch_d code5_d code4_d code3_d code2_d code1_d
+ code0_d cw7_d cw6_d cw5_d cw4_d cw3_d cw2_d cw1_d cw0_d ipd7_d
+ ipd6_d ipd5_d ipd4_d ipd3_d ipd2_d ipd1_d ipd0_d tmo7_d tmo6_d tmo5_d
+ tmo4_d tmo3_d tmo2_d tmo1_d tmo0_d
+ ] [
+ cath_d anod_d irst_d itrk_d busy_d stopped_d timeout_d refused_d cq5_d cq4_d cq3_d
+ cq2_d cq1_d cq0_d aw7_d aw6_d aw5_d aw4_d aw3_d aw2_d aw1_d aw0_d
+ ] drocal_seq_rtl
abr_cath [cath_d] [cath_a] drocal_to_analog
abr_anod [anod_d] [anod_a] drocal_to_analog
abr_irst [irst_d] [irst_a] drocal_to_analog
abr_itrk [itrk_d] [itrk_a] drocal_to_analog
abr_busy [busy_d] [busy_a] drocal_to_analog
abr_stopped [stopped_d] [stopped_a] drocal_to_analog
abr_timeout [timeout_d] [timeout_a] drocal_to_analog
abr_refused [refused_d] [refused_a] drocal_to_analog
abr_cq5 [cq5_d] [cq5_a] drocal_to_analog
abr_cq4 [cq4_d] [cq4_a] drocal_to_analog
abr_cq3 [cq3_d] [cq3_a] drocal_to_analog
abr_cq2 [cq2_d] [cq2_a] drocal_to_analog
abr_cq1 [cq1_d] [cq1_a] drocal_to_analog
abr_cq0 [cq0_d] [cq0_a] drocal_to_analog
abr_aw7 [aw7_d] [aw7_a] drocal_to_analog
abr_aw6 [aw6_d] [aw6_a] drocal_to_analog
abr_aw5 [aw5_d] [aw5_a] drocal_to_analog
abr_aw4 [aw4_d] [aw4_a] drocal_to_analog
abr_aw3 [aw3_d] [aw3_a] drocal_to_analog
abr_aw2 [aw2_d] [aw2_a] drocal_to_analog
abr_aw1 [aw1_d] [aw1_a] drocal_to_analog
abr_aw0 [aw0_d] [aw0_a] drocal_to_analog

* STATUS PINS
xout_busy busy_a VSS VSS VDD VDD BUSY sky130_fd_sc_hd__buf_2
xout_stopped stopped_a VSS VSS VDD VDD STOPPED sky130_fd_sc_hd__buf_2
xout_timeout timeout_a VSS VSS VDD VDD TIMEOUT sky130_fd_sc_hd__buf_2
xout_refused refused_a VSS VSS VDD VDD REFUSED sky130_fd_sc_hd__buf_2
xout_aw0 aw0_a VSS VSS VDD VDD AW0 sky130_fd_sc_hd__buf_2
xout_aw1 aw1_a VSS VSS VDD VDD AW1 sky130_fd_sc_hd__buf_2
xout_aw2 aw2_a VSS VSS VDD VDD AW2 sky130_fd_sc_hd__buf_2
xout_aw3 aw3_a VSS VSS VDD VDD AW3 sky130_fd_sc_hd__buf_2
xout_aw4 aw4_a VSS VSS VDD VDD AW4 sky130_fd_sc_hd__buf_2
xout_aw5 aw5_a VSS VSS VDD VDD AW5 sky130_fd_sc_hd__buf_2
xout_aw6 aw6_a VSS VSS VDD VDD AW6 sky130_fd_sc_hd__buf_2
xout_aw7 aw7_a VSS VSS VDD VDD AW7 sky130_fd_sc_hd__buf_2

* ANALOG BLOCKS
xbias VDD VSS VHV vref dump iref_n icas_n iref_p icas_p ib_ota ib_cmp drocal_bias
xout VHV VDD VSS ELEC sum dump iref_n icas_n iref_p icas_p
+ snk0 snk1 snk2 snk3 snk4 snk5 snkb0 snkb1 snkb2 snkb3 snkb4 snkb5
+ src0 src1 src2 src3 src4 src5 srcb0 srcb1 srcb2 srcb3 srcb4 srcb5
+ srch0 srch1 srch2 srch3 srch4 srch5 srchb0 srchb1 srchb2 srchb3 srchb4 srchb5
+ drocal_outstage
xint VDD VSS sum vx vref ib_ota rst rstb drocal_integrator
xth VDD VSS vx vh sum trk trkb drocal_th
xcmp VDD VSS vx vh ib_cmp en stop drocal_comp
xctl VDD VSS VHV cath_a anod_a irst_a itrk_a cq0_a cq1_a cq2_a cq3_a cq4_a cq5_a stop
+ snk0 snk1 snk2 snk3 snk4 snk5 snkb0 snkb1 snkb2 snkb3 snkb4 snkb5
+ src0 src1 src2 src3 src4 src5 srcb0 srcb1 srcb2 srcb3 srcb4 srcb5
+ srch0 srch1 srch2 srch3 srch4 srch5 srchb0 srchb1 srchb2 srchb3 srchb4 srchb5
+ rst rstb trk trkb en stop_latch drocal_ctl

* WIRE ESTIMATES BETWEEN BLOCKS
* Kept until the core is drawn and extracted as one cell.
cw_sum sum VSS 60f        $ 400 um, replicas to OTA
cw_vx vx VSS 40f          $ 250 um, OTA to hold and comparator
cw_vh vh VSS 10f          $ 60 um, hold to comparator
cw_vh_vdd vh VDD 2f       $ VDD rail crossing, shielded route
cw_vx_vdd vx VDD 4f       $ VDD rail crossing
cw_vref vref VSS 100f     $ bias to OTA
cw_dump dump VSS 100f     $ bias to replica dump
cw_elec ELEC VSS 1p       $ pad and route
.ends drocal_channel
