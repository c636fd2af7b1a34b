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

* SEQUENCER
abr_clk [CLK] [clk_d] drocal_to_logic
abr_rst_n [RST_N] [rst_n_d] drocal_to_logic
abr_start [START] [start_d] drocal_to_logic
abr_abort [ABORT] [abort_d] drocal_to_logic
abr_code0 [CODE0] [code0_d] drocal_to_logic
abr_code1 [CODE1] [code1_d] drocal_to_logic
abr_code2 [CODE2] [code2_d] drocal_to_logic
abr_code3 [CODE3] [code3_d] drocal_to_logic
abr_code4 [CODE4] [code4_d] drocal_to_logic
abr_code5 [CODE5] [code5_d] drocal_to_logic
abr_cw0 [CW0] [cw0_d] drocal_to_logic
abr_cw1 [CW1] [cw1_d] drocal_to_logic
abr_cw2 [CW2] [cw2_d] drocal_to_logic
abr_cw3 [CW3] [cw3_d] drocal_to_logic
abr_cw4 [CW4] [cw4_d] drocal_to_logic
abr_cw5 [CW5] [cw5_d] drocal_to_logic
abr_cw6 [CW6] [cw6_d] drocal_to_logic
abr_cw7 [CW7] [cw7_d] drocal_to_logic
abr_ipd0 [IPD0] [ipd0_d] drocal_to_logic
abr_ipd1 [IPD1] [ipd1_d] drocal_to_logic
abr_ipd2 [IPD2] [ipd2_d] drocal_to_logic
abr_ipd3 [IPD3] [ipd3_d] drocal_to_logic
abr_ipd4 [IPD4] [ipd4_d] drocal_to_logic
abr_ipd5 [IPD5] [ipd5_d] drocal_to_logic
abr_ipd6 [IPD6] [ipd6_d] drocal_to_logic
abr_ipd7 [IPD7] [ipd7_d] drocal_to_logic
abr_tmo0 [TMO0] [tmo0_d] drocal_to_logic
abr_tmo1 [TMO1] [tmo1_d] drocal_to_logic
abr_tmo2 [TMO2] [tmo2_d] drocal_to_logic
abr_tmo3 [TMO3] [tmo3_d] drocal_to_logic
abr_tmo4 [TMO4] [tmo4_d] drocal_to_logic
abr_tmo5 [TMO5] [tmo5_d] drocal_to_logic
abr_tmo6 [TMO6] [tmo6_d] drocal_to_logic
abr_tmo7 [TMO7] [tmo7_d] drocal_to_logic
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
abr_busy [busy_d] [BUSY] drocal_to_analog
abr_stopped [stopped_d] [STOPPED] drocal_to_analog
abr_timeout [timeout_d] [TIMEOUT] drocal_to_analog
abr_refused [refused_d] [REFUSED] drocal_to_analog
abr_cq5 [cq5_d] [cq5_a] drocal_to_analog
abr_cq4 [cq4_d] [cq4_a] drocal_to_analog
abr_cq3 [cq3_d] [cq3_a] drocal_to_analog
abr_cq2 [cq2_d] [cq2_a] drocal_to_analog
abr_cq1 [cq1_d] [cq1_a] drocal_to_analog
abr_cq0 [cq0_d] [cq0_a] drocal_to_analog
abr_aw7 [aw7_d] [AW7] drocal_to_analog
abr_aw6 [aw6_d] [AW6] drocal_to_analog
abr_aw5 [aw5_d] [AW5] drocal_to_analog
abr_aw4 [aw4_d] [AW4] drocal_to_analog
abr_aw3 [aw3_d] [AW3] drocal_to_analog
abr_aw2 [aw2_d] [AW2] drocal_to_analog
abr_aw1 [aw1_d] [AW1] drocal_to_analog
abr_aw0 [aw0_d] [AW0] drocal_to_analog

* ANALOG BLOCKS
xbias VDD VSS VHV vref dump iref_n icas_n iref_p icas_p ib_ota ib_cmp drocal_bias
xcore VDD VSS VHV ELEC dump vref iref_n icas_n iref_p icas_p ib_ota ib_cmp
+ snk0 snk1 snk2 snk3 snk4 snk5 snkb0 snkb1 snkb2 snkb3 snkb4 snkb5
+ src0 src1 src2 src3 src4 src5 srcb0 srcb1 srcb2 srcb3 srcb4 srcb5
+ srch0 srch1 srch2 srch3 srch4 srch5 srchb0 srchb1 srchb2 srchb3 srchb4 srchb5
+ rst rstb trk trkb en stop novdd drocal_core
xctl VDD VSS VHV cath_a anod_a irst_a itrk_a cq0_a cq1_a cq2_a cq3_a cq4_a cq5_a stop
+ snk0 snk1 snk2 snk3 snk4 snk5 snkb0 snkb1 snkb2 snkb3 snkb4 snkb5
+ src0 src1 src2 src3 src4 src5 srcb0 srcb1 srcb2 srcb3 srcb4 srcb5
+ srch0 srch1 srch2 srch3 srch4 srch5 srchb0 srchb1 srchb2 srchb3 srchb4 srchb5
+ rst rstb trk trkb en stop_latch novdd drocal_ctl

* WIRE ESTIMATES BETWEEN BLOCKS
cw_vref vref VSS 100f     $ bias to OTA
cw_elec ELEC VSS 1p       $ pad and its route, outside the core
.ends drocal_channel
