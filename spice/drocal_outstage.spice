* LADDER
.subckt drocal_ladder TOP GATE VSS units=1
xstage0 rung1 GATE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8.5 ad=2 as=2 pd=9 ps=9 mult={units} m={units}
xstage1 rung2 GATE rung1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8.5 ad=2 as=2 pd=9 ps=9 mult={units} m={units}
xstage2 rung3 GATE rung2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8.5 ad=2 as=2 pd=9 ps=9 mult={units} m={units}
xstage3 rung4 GATE rung3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8.5 ad=2 as=2 pd=9 ps=9 mult={units} m={units}
xstage4 rung5 GATE rung4 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8.5 ad=2 as=2 pd=9 ps=9 mult={units} m={units}
xstage5 rung6 GATE rung5 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8.5 ad=2 as=2 pd=9 ps=9 mult={units} m={units}
xstage6 rung7 GATE rung6 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8.5 ad=2 as=2 pd=9 ps=9 mult={units} m={units}
xstage7 rung8 GATE rung7 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8.5 ad=2 as=2 pd=9 ps=9 mult={units} m={units}
xstage8 rung9 GATE rung8 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8.5 ad=2 as=2 pd=9 ps=9 mult={units} m={units}
xstage9 rung10 GATE rung9 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8.5 ad=2 as=2 pd=9 ps=9 mult={units} m={units}
xstage10 rung11 GATE rung10 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8.5 ad=2 as=2 pd=9 ps=9 mult={units} m={units}
xstage11 rung12 GATE rung11 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8.5 ad=2 as=2 pd=9 ps=9 mult={units} m={units}
xstage12 rung13 GATE rung12 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8.5 ad=2 as=2 pd=9 ps=9 mult={units} m={units}
xstage13 rung14 GATE rung13 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8.5 ad=2 as=2 pd=9 ps=9 mult={units} m={units}
xstage14 rung15 GATE rung14 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8.5 ad=2 as=2 pd=9 ps=9 mult={units} m={units}
xstage15 rung16 GATE rung15 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8.5 ad=2 as=2 pd=9 ps=9 mult={units} m={units}
xstage16 rung17 GATE rung16 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8.5 ad=2 as=2 pd=9 ps=9 mult={units} m={units}
xstage17 rung18 GATE rung17 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8.5 ad=2 as=2 pd=9 ps=9 mult={units} m={units}
xstage18 rung19 GATE rung18 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8.5 ad=2 as=2 pd=9 ps=9 mult={units} m={units}
xstage19 rung20 GATE rung19 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8.5 ad=2 as=2 pd=9 ps=9 mult={units} m={units}
xstage20 rung21 GATE rung20 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8.5 ad=2 as=2 pd=9 ps=9 mult={units} m={units}
xstage21 rung22 GATE rung21 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8.5 ad=2 as=2 pd=9 ps=9 mult={units} m={units}
xstage22 rung23 GATE rung22 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8.5 ad=2 as=2 pd=9 ps=9 mult={units} m={units}
xstage23 rung24 GATE rung23 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8.5 ad=2 as=2 pd=9 ps=9 mult={units} m={units}
xstage24 TOP GATE rung24 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8.5 ad=2 as=2 pd=9 ps=9 mult={units} m={units}
.ends drocal_ladder

.subckt drocal_outstage VHV VDD VSS ELEC SUM DUMP IREF_N ICAS_N IREF_P ICAS_P
+ SNK0 SNK1 SNK2 SNK3 SNK4 SNK5 SNKB0 SNKB1 SNKB2 SNKB3 SNKB4 SNKB5
+ SRC0 SRC1 SRC2 SRC3 SRC4 SRC5 SRCB0 SRCB1 SRCB2 SRCB3 SRCB4 SRCB5
+ SRCH0 SRCH1 SRCH2 SRCH3 SRCH4 SRCH5 SRCHB0 SRCHB1 SRCHB2 SRCHB3 SRCHB4 SRCHB5 NOVDD

* Legs, copies and ladders use one N unit (4/8.5) and one P unit (6/4.25), both in
* weak inversion at 0.4 uA. The P unit is half the N length.
*
* The kit model smooths Vds with delta (0.0246 N, 0.01 P), so a 25-stage ladder carries
* 10 to 20% less than 1/25 of a unit, and a P ladder drifts 2 to 4% against an N ladder
* over 0 to 70 C. The source replica therefore copies its leg 10:1 in P units (4 x 2^k)
* and divides 100:1 through an N diode of 4 x 2^k units into a ladder built like the sink
* replica (25 stages of 2^k), so the ladder error cancels in kp/kn. A mirror on VDD then
* turns the current into SUM.
*
* The P copy, its N diode and the mirror into SUM set most of kp/kn's mismatch. The
* kit draws mismatch as a Vth shift scaled by 1/sqrt(l w mult), and its LVT model ends
* at l = 20.2 um, so the mirror units stay in weak inversion and gain area instead
* (20/20, 400 um2 a unit).
*
* With VDD absent SNKB is low and the sink cascode gates would float. ELEC's rise then
* lifts them through the cascodes' overlap, and they dump that charge back into ELEC
* when VDD comes up, so NOVDD holds them low.
*
* When a main leg turns on, its units go from Vds = 0 to saturation, and the model
* couples about a third of that step into their shared gate line. Each bit kicks the
* line back through a MIM capacitor from an inverter on its own control, and the
* reference drives the line through a follower loop that settles within 0.5 us.
* Larger cancel MIMs trade overshoot against droop, because their charge lands before
* the leg's own kick and the follower loop recovers slowly from the dip.
*
* A sink leg that is off has its mid node at VSS. Charging it to about 0.4 V (some
* 10 fF a unit) through the cascode put a spike of up to 8 % on ELEC at turn-on. A MIM
* of 10 fF a unit from each cascode gate to its mid node supplies most of that charge
* from the gate line instead. The vcn_main follower is four times the size at four
* times the current, so that the gate line rises fast enough at ss for the leg's kick
* to meet the cancel charge. Holding the mid node up while the leg is off would cost
* the leg's full current.

* SINK BIAS
xref_n_low ref_n_mid vbn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8.5 ad=2 as=2 pd=9 ps=9 mult=10 m=10 $ 10 units, LSB/40 each
xref_n_cas IREF_N vcn ref_n_mid VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=2 as=2 pd=9 ps=9 mult=10 m=10
xvbn_drive VHV IREF_N vbn VSS sky130_fd_pr__nfet_g5v0d10v5 w=60 l=0.5 ad=30 as=30 pd=121 ps=121
xvbn_load vbn vbn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8.5 ad=2 as=2 pd=9 ps=9 mult=200 m=200 $ 80 uA, absorbs the kick
xvbn_loop IREF_N VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20 mult=31 m=31 $ dominant pole
xvcn_follow_diode ICAS_N ICAS_N vcn VSS sky130_fd_pr__nfet_g5v0d10v5 w=60 l=0.5 ad=30 as=30 pd=121 ps=121
xvcn_diode vcn vcn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5 $ 0.3 V across the units
xvcn_follow_hold ICAS_N VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20 mult=6 m=6
* main cascode gates switch from a follower copy of vcn, so the replica cascodes
* on vcn see no charge kick
xvcn_follower VHV ICAS_N vcn_main VSS sky130_fd_pr__nfet_g5v0d10v5 w=240 l=0.5 ad=120 as=120 pd=481 ps=481 $ 4 x the diode at 4 x its current
xvcn_follower_bias vcn_main vbn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8.5 ad=2 as=2 pd=9 ps=9 mult=100 m=100
xvcn_main_hold vcn_main VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20 mult=25 m=25

* SOURCE BIAS
xref_p_low ref_p_mid vbp VHV VHV sky130_fd_pr__pfet_g5v0d10v5 w=6 l=4.25 ad=3 as=3 pd=13 ps=13 mult=10 m=10 $ 10 units
xref_p_cas IREF_P vcp ref_p_mid VHV sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=4 as=4 pd=17 ps=17 mult=10 m=10
xvbp_drive VSS IREF_P vbp VHV sky130_fd_pr__pfet_g5v0d10v5 w=120 l=0.5 ad=60 as=60 pd=241 ps=241
xvbp_load vbp vbp VHV VHV sky130_fd_pr__pfet_g5v0d10v5 w=6 l=4.25 ad=3 as=3 pd=13 ps=13 mult=200 m=200
xvbp_loop IREF_P VHV sky130_fd_pr__cap_mim_m3_1 w=20 l=20 mult=31 m=31
xvcp_diode vcp vcp VHV VHV sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
xvcp_follow_diode ICAS_P ICAS_P vcp VHV sky130_fd_pr__pfet_g5v0d10v5 w=120 l=0.5 ad=60 as=60 pd=241 ps=241
xvcp_follow_hold ICAS_P VHV sky130_fd_pr__cap_mim_m3_1 w=20 l=20 mult=6 m=6
xvcp_follower VSS ICAS_P vcp_main VHV sky130_fd_pr__pfet_g5v0d10v5 w=120 l=0.5 ad=60 as=60 pd=241 ps=241
xvcp_follower_bias vcp_main vbp VHV VHV sky130_fd_pr__pfet_g5v0d10v5 w=6 l=4.25 ad=3 as=3 pd=13 ps=13 mult=25 m=25
xvcp_main_hold vcp_main VHV sky130_fd_pr__cap_mim_m3_1 w=20 l=20 mult=25 m=25

* BIT 0
* sink leg
xsink_low0 sink_mid0 vbn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8.5 ad=2 as=2 pd=9 ps=9 mult=40 m=40
xsink_cas0 ELEC sink_gate0 sink_mid0 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=2 as=2 pd=9 ps=9 mult=40 m=40
xsink_on_n0 sink_gate0 SNK0 vcn_main VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsink_on_p0 sink_gate0 SNKB0 vcn_main VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsink_off0 sink_gate0 SNKB0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsink_hold0 sink_gate0 NOVDD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.126 as=0.126 pd=1.44 ps=1.44 $ held low while VDD is absent
xsink_lift0 sink_gate0 sink_mid0 sky130_fd_pr__cap_mim_m3_1 w=14.14 l=14.14 $ 10 fF a unit
xsink_cancel_n0 sink_cancel0 SNK0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsink_cancel_p0 sink_cancel0 SNK0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsink_cancel0 sink_cancel0 vbn sky130_fd_pr__cap_mim_m3_1 w=13.08 l=13.08
* sink replica
xsink_ladder0 sink_top0 vbn VSS drocal_ladder units=1
xsink_ladder_cas0 sink_steer0 vcn sink_top0 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=12 ad=0.5 as=0.5 pd=3 ps=3
xsink_to_sum0 SUM SNK0 sink_steer0 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.25 as=0.25 pd=2 ps=2
xsink_to_dump0 DUMP SNKB0 sink_steer0 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.25 as=0.25 pd=2 ps=2
* source leg
xsource_low0 source_mid0 vbp VHV VHV sky130_fd_pr__pfet_g5v0d10v5 w=6 l=4.25 ad=3 as=3 pd=13 ps=13 mult=40 m=40
xsource_cas0 ELEC source_gate0 source_mid0 VHV sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=4 as=4 pd=17 ps=17 mult=40 m=40
xsource_on0 source_gate0 SRCHB0 vcp_main VHV sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xsource_off0 source_gate0 SRCH0 VHV VHV sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xsource_cancel_n0 source_cancel0 SRCHB0 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84
xsource_cancel_p0 source_cancel0 SRCHB0 VHV VHV sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84
xsource_cancel0 source_cancel0 vbp sky130_fd_pr__cap_mim_m3_1 w=4.68 l=4.68
* source replica
xcopy_low0 copy_mid0 vbp VHV VHV sky130_fd_pr__pfet_g5v0d10v5 w=6 l=4.25 ad=3 as=3 pd=13 ps=13 mult=4 m=4 $ 1/10 of the leg
xcopy_cas0 copy_drop0 vcp copy_mid0 VHV sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=4 as=4 pd=17 ps=17 mult=4 m=4
xcopy_level0 chain_gate0 VDD copy_drop0 VHV sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=2 as=2 pd=9 ps=9 mult=4 m=4 $ splits the drop, no impact ionization
xchain_low0 chain_mid0 chain_gate0 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8.5 ad=2 as=2 pd=9 ps=9 mult=4 m=4 $ 4 x 2^k: the chain divides 100:1
xchain_cas0 chain_gate0 vcn chain_mid0 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=2 as=2 pd=9 ps=9 mult=4 m=4
xchain_ladder0 chain_top0 chain_gate0 VSS drocal_ladder units=1
xchain_ladder_cas0 mirror_cas0 vcn chain_top0 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=12 ad=0.5 as=0.5 pd=3 ps=3
xmirror_in_low0 mirror_in0 mirror_in0 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 400 um2 a unit: the mirror sets kp/kn sigma
xmirror_in_cas0 mirror_cas0 mirror_cas0 mirror_in0 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmirror_out_low0 mirror_mid0 mirror_in0 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmirror_out_cas0 source_steer0 mirror_cas0 mirror_mid0 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsource_to_sum0 source_steer0 SRC0 SUM VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.25 as=0.25 pd=2 ps=2
xsource_to_dump0 source_steer0 SRCB0 DUMP VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.25 as=0.25 pd=2 ps=2

* BIT 1
* sink leg
xsink_low1 sink_mid1 vbn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8.5 ad=2 as=2 pd=9 ps=9 mult=80 m=80
xsink_cas1 ELEC sink_gate1 sink_mid1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=2 as=2 pd=9 ps=9 mult=80 m=80
xsink_on_n1 sink_gate1 SNK1 vcn_main VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsink_on_p1 sink_gate1 SNKB1 vcn_main VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsink_off1 sink_gate1 SNKB1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsink_hold1 sink_gate1 NOVDD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.126 as=0.126 pd=1.44 ps=1.44
xsink_lift1 sink_gate1 sink_mid1 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xsink_cancel_n1 sink_cancel1 SNK1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsink_cancel_p1 sink_cancel1 SNK1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsink_cancel1 sink_cancel1 vbn sky130_fd_pr__cap_mim_m3_1 w=18.57 l=18.57
* sink replica
xsink_ladder1 sink_top1 vbn VSS drocal_ladder units=2
xsink_ladder_cas1 sink_steer1 vcn sink_top1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=12 ad=0.5 as=0.5 pd=3 ps=3 mult=2 m=2
xsink_to_sum1 SUM SNK1 sink_steer1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.25 as=0.25 pd=2 ps=2
xsink_to_dump1 DUMP SNKB1 sink_steer1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.25 as=0.25 pd=2 ps=2
* source leg
xsource_low1 source_mid1 vbp VHV VHV sky130_fd_pr__pfet_g5v0d10v5 w=6 l=4.25 ad=3 as=3 pd=13 ps=13 mult=80 m=80
xsource_cas1 ELEC source_gate1 source_mid1 VHV sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=4 as=4 pd=17 ps=17 mult=80 m=80
xsource_on1 source_gate1 SRCHB1 vcp_main VHV sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xsource_off1 source_gate1 SRCH1 VHV VHV sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xsource_cancel_n1 source_cancel1 SRCHB1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84
xsource_cancel_p1 source_cancel1 SRCHB1 VHV VHV sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84
xsource_cancel1 source_cancel1 vbp sky130_fd_pr__cap_mim_m3_1 w=6.72 l=6.72
* source replica
xcopy_low1 copy_mid1 vbp VHV VHV sky130_fd_pr__pfet_g5v0d10v5 w=6 l=4.25 ad=3 as=3 pd=13 ps=13 mult=8 m=8
xcopy_cas1 copy_drop1 vcp copy_mid1 VHV sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=4 as=4 pd=17 ps=17 mult=8 m=8
xcopy_level1 chain_gate1 VDD copy_drop1 VHV sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=2 as=2 pd=9 ps=9 mult=8 m=8
xchain_low1 chain_mid1 chain_gate1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8.5 ad=2 as=2 pd=9 ps=9 mult=8 m=8
xchain_cas1 chain_gate1 vcn chain_mid1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=2 as=2 pd=9 ps=9 mult=8 m=8
xchain_ladder1 chain_top1 chain_gate1 VSS drocal_ladder units=2
xchain_ladder_cas1 mirror_cas1 vcn chain_top1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=12 ad=0.5 as=0.5 pd=3 ps=3 mult=2 m=2
xmirror_in_low1 mirror_in1 mirror_in1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 mult=2 m=2
xmirror_in_cas1 mirror_cas1 mirror_cas1 mirror_in1 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=2 m=2
xmirror_out_low1 mirror_mid1 mirror_in1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 mult=2 m=2
xmirror_out_cas1 source_steer1 mirror_cas1 mirror_mid1 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=2 m=2
xsource_to_sum1 source_steer1 SRC1 SUM VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.25 as=0.25 pd=2 ps=2
xsource_to_dump1 source_steer1 SRCB1 DUMP VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.25 as=0.25 pd=2 ps=2

* BIT 2
* sink leg
xsink_low2 sink_mid2 vbn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8.5 ad=2 as=2 pd=9 ps=9 mult=160 m=160
xsink_cas2 ELEC sink_gate2 sink_mid2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=2 as=2 pd=9 ps=9 mult=160 m=160
xsink_on_n2 sink_gate2 SNK2 vcn_main VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsink_on_p2 sink_gate2 SNKB2 vcn_main VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsink_off2 sink_gate2 SNKB2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsink_hold2 sink_gate2 NOVDD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.126 as=0.126 pd=1.44 ps=1.44
xsink_lift2 sink_gate2 sink_mid2 sky130_fd_pr__cap_mim_m3_1 w=20 l=20 mult=2 m=2
xsink_cancel_n2 sink_cancel2 SNK2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsink_cancel_p2 sink_cancel2 SNK2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsink_cancel2 sink_cancel2 vbn sky130_fd_pr__cap_mim_m3_1 w=17.89 l=17.89 mult=2 m=2
* sink replica
xsink_ladder2 sink_top2 vbn VSS drocal_ladder units=4
xsink_ladder_cas2 sink_steer2 vcn sink_top2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=12 ad=0.5 as=0.5 pd=3 ps=3 mult=4 m=4
xsink_to_sum2 SUM SNK2 sink_steer2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.25 as=0.25 pd=2 ps=2
xsink_to_dump2 DUMP SNKB2 sink_steer2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.25 as=0.25 pd=2 ps=2
* source leg
xsource_low2 source_mid2 vbp VHV VHV sky130_fd_pr__pfet_g5v0d10v5 w=6 l=4.25 ad=3 as=3 pd=13 ps=13 mult=160 m=160
xsource_cas2 ELEC source_gate2 source_mid2 VHV sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=4 as=4 pd=17 ps=17 mult=160 m=160
xsource_on2 source_gate2 SRCHB2 vcp_main VHV sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xsource_off2 source_gate2 SRCH2 VHV VHV sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xsource_cancel_n2 source_cancel2 SRCHB2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84
xsource_cancel_p2 source_cancel2 SRCHB2 VHV VHV sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84
xsource_cancel2 source_cancel2 vbp sky130_fd_pr__cap_mim_m3_1 w=9.59 l=9.59
* source replica
xcopy_low2 copy_mid2 vbp VHV VHV sky130_fd_pr__pfet_g5v0d10v5 w=6 l=4.25 ad=3 as=3 pd=13 ps=13 mult=16 m=16
xcopy_cas2 copy_drop2 vcp copy_mid2 VHV sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=4 as=4 pd=17 ps=17 mult=16 m=16
xcopy_level2 chain_gate2 VDD copy_drop2 VHV sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=2 as=2 pd=9 ps=9 mult=16 m=16
xchain_low2 chain_mid2 chain_gate2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8.5 ad=2 as=2 pd=9 ps=9 mult=16 m=16
xchain_cas2 chain_gate2 vcn chain_mid2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=2 as=2 pd=9 ps=9 mult=16 m=16
xchain_ladder2 chain_top2 chain_gate2 VSS drocal_ladder units=4
xchain_ladder_cas2 mirror_cas2 vcn chain_top2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=12 ad=0.5 as=0.5 pd=3 ps=3 mult=4 m=4
xmirror_in_low2 mirror_in2 mirror_in2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 mult=4 m=4
xmirror_in_cas2 mirror_cas2 mirror_cas2 mirror_in2 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=4 m=4
xmirror_out_low2 mirror_mid2 mirror_in2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 mult=4 m=4
xmirror_out_cas2 source_steer2 mirror_cas2 mirror_mid2 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=4 m=4
xsource_to_sum2 source_steer2 SRC2 SUM VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.25 as=0.25 pd=2 ps=2
xsource_to_dump2 source_steer2 SRCB2 DUMP VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.25 as=0.25 pd=2 ps=2

* BIT 3
* sink leg
xsink_low3 sink_mid3 vbn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8.5 ad=2 as=2 pd=9 ps=9 mult=320 m=320
xsink_cas3 ELEC sink_gate3 sink_mid3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=2 as=2 pd=9 ps=9 mult=320 m=320
xsink_on_n3 sink_gate3 SNK3 vcn_main VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsink_on_p3 sink_gate3 SNKB3 vcn_main VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink_off3 sink_gate3 SNKB3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsink_hold3 sink_gate3 NOVDD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.126 as=0.126 pd=1.44 ps=1.44
xsink_lift3 sink_gate3 sink_mid3 sky130_fd_pr__cap_mim_m3_1 w=20 l=20 mult=4 m=4
xsink_cancel_n3 sink_cancel3 SNK3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsink_cancel_p3 sink_cancel3 SNK3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsink_cancel3 sink_cancel3 vbn sky130_fd_pr__cap_mim_m3_1 w=17.89 l=17.89 mult=4 m=4
* sink replica
xsink_ladder3 sink_top3 vbn VSS drocal_ladder units=8
xsink_ladder_cas3 sink_steer3 vcn sink_top3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=12 ad=0.5 as=0.5 pd=3 ps=3 mult=8 m=8
xsink_to_sum3 SUM SNK3 sink_steer3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.25 as=0.25 pd=2 ps=2
xsink_to_dump3 DUMP SNKB3 sink_steer3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.25 as=0.25 pd=2 ps=2
* source leg
xsource_low3 source_mid3 vbp VHV VHV sky130_fd_pr__pfet_g5v0d10v5 w=6 l=4.25 ad=3 as=3 pd=13 ps=13 mult=320 m=320
xsource_cas3 ELEC source_gate3 source_mid3 VHV sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=4 as=4 pd=17 ps=17 mult=320 m=320
xsource_on3 source_gate3 SRCHB3 vcp_main VHV sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
xsource_off3 source_gate3 SRCH3 VHV VHV sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
xsource_cancel_n3 source_cancel3 SRCHB3 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84
xsource_cancel_p3 source_cancel3 SRCHB3 VHV VHV sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84
xsource_cancel3 source_cancel3 vbp sky130_fd_pr__cap_mim_m3_1 w=13.65 l=13.65
* source replica
xcopy_low3 copy_mid3 vbp VHV VHV sky130_fd_pr__pfet_g5v0d10v5 w=6 l=4.25 ad=3 as=3 pd=13 ps=13 mult=32 m=32
xcopy_cas3 copy_drop3 vcp copy_mid3 VHV sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=4 as=4 pd=17 ps=17 mult=32 m=32
xcopy_level3 chain_gate3 VDD copy_drop3 VHV sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=2 as=2 pd=9 ps=9 mult=32 m=32
xchain_low3 chain_mid3 chain_gate3 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8.5 ad=2 as=2 pd=9 ps=9 mult=32 m=32
xchain_cas3 chain_gate3 vcn chain_mid3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=2 as=2 pd=9 ps=9 mult=32 m=32
xchain_ladder3 chain_top3 chain_gate3 VSS drocal_ladder units=8
xchain_ladder_cas3 mirror_cas3 vcn chain_top3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=12 ad=0.5 as=0.5 pd=3 ps=3 mult=8 m=8
xmirror_in_low3 mirror_in3 mirror_in3 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 mult=8 m=8
xmirror_in_cas3 mirror_cas3 mirror_cas3 mirror_in3 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=8 m=8
xmirror_out_low3 mirror_mid3 mirror_in3 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 mult=8 m=8
xmirror_out_cas3 source_steer3 mirror_cas3 mirror_mid3 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=8 m=8
xsource_to_sum3 source_steer3 SRC3 SUM VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.25 as=0.25 pd=2 ps=2
xsource_to_dump3 source_steer3 SRCB3 DUMP VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.25 as=0.25 pd=2 ps=2

* BIT 4
* sink leg
xsink_low4 sink_mid4 vbn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8.5 ad=2 as=2 pd=9 ps=9 mult=640 m=640
xsink_cas4 ELEC sink_gate4 sink_mid4 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=2 as=2 pd=9 ps=9 mult=640 m=640
xsink_on_n4 sink_gate4 SNK4 vcn_main VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xsink_on_p4 sink_gate4 SNKB4 vcn_main VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsink_off4 sink_gate4 SNKB4 VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xsink_hold4 sink_gate4 NOVDD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.126 as=0.126 pd=1.44 ps=1.44
xsink_lift4 sink_gate4 sink_mid4 sky130_fd_pr__cap_mim_m3_1 w=20 l=20 mult=8 m=8
xsink_cancel_n4 sink_cancel4 SNK4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsink_cancel_p4 sink_cancel4 SNK4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsink_cancel4 sink_cancel4 vbn sky130_fd_pr__cap_mim_m3_1 w=19.12 l=19.12 mult=7 m=7
* sink replica
xsink_ladder4 sink_top4 vbn VSS drocal_ladder units=16
xsink_ladder_cas4 sink_steer4 vcn sink_top4 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=12 ad=0.5 as=0.5 pd=3 ps=3 mult=16 m=16
xsink_to_sum4 SUM SNK4 sink_steer4 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.25 as=0.25 pd=2 ps=2
xsink_to_dump4 DUMP SNKB4 sink_steer4 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.25 as=0.25 pd=2 ps=2
* source leg
xsource_low4 source_mid4 vbp VHV VHV sky130_fd_pr__pfet_g5v0d10v5 w=6 l=4.25 ad=3 as=3 pd=13 ps=13 mult=640 m=640
xsource_cas4 ELEC source_gate4 source_mid4 VHV sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=4 as=4 pd=17 ps=17 mult=640 m=640
xsource_on4 source_gate4 SRCHB4 vcp_main VHV sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
xsource_off4 source_gate4 SRCH4 VHV VHV sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
xsource_cancel_n4 source_cancel4 SRCHB4 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84
xsource_cancel_p4 source_cancel4 SRCHB4 VHV VHV sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84
xsource_cancel4 source_cancel4 vbp sky130_fd_pr__cap_mim_m3_1 w=19.39 l=19.39
* source replica
xcopy_low4 copy_mid4 vbp VHV VHV sky130_fd_pr__pfet_g5v0d10v5 w=6 l=4.25 ad=3 as=3 pd=13 ps=13 mult=64 m=64
xcopy_cas4 copy_drop4 vcp copy_mid4 VHV sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=4 as=4 pd=17 ps=17 mult=64 m=64
xcopy_level4 chain_gate4 VDD copy_drop4 VHV sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=2 as=2 pd=9 ps=9 mult=64 m=64
xchain_low4 chain_mid4 chain_gate4 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8.5 ad=2 as=2 pd=9 ps=9 mult=64 m=64
xchain_cas4 chain_gate4 vcn chain_mid4 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=2 as=2 pd=9 ps=9 mult=64 m=64
xchain_ladder4 chain_top4 chain_gate4 VSS drocal_ladder units=16
xchain_ladder_cas4 mirror_cas4 vcn chain_top4 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=12 ad=0.5 as=0.5 pd=3 ps=3 mult=16 m=16
xmirror_in_low4 mirror_in4 mirror_in4 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 mult=16 m=16
xmirror_in_cas4 mirror_cas4 mirror_cas4 mirror_in4 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=16 m=16
xmirror_out_low4 mirror_mid4 mirror_in4 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 mult=16 m=16
xmirror_out_cas4 source_steer4 mirror_cas4 mirror_mid4 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=16 m=16
xsource_to_sum4 source_steer4 SRC4 SUM VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.25 as=0.25 pd=2 ps=2
xsource_to_dump4 source_steer4 SRCB4 DUMP VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.25 as=0.25 pd=2 ps=2

* BIT 5
* sink leg
xsink_low5 sink_mid5 vbn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8.5 ad=2 as=2 pd=9 ps=9 mult=1280 m=1280
xsink_cas5 ELEC sink_gate5 sink_mid5 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=2 as=2 pd=9 ps=9 mult=1280 m=1280
xsink_on_n5 sink_gate5 SNK5 vcn_main VSS sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xsink_on_p5 sink_gate5 SNKB5 vcn_main VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsink_off5 sink_gate5 SNKB5 VSS VSS sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xsink_hold5 sink_gate5 NOVDD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.126 as=0.126 pd=1.44 ps=1.44
xsink_lift5 sink_gate5 sink_mid5 sky130_fd_pr__cap_mim_m3_1 w=20 l=20 mult=16 m=16
xsink_cancel_n5 sink_cancel5 SNK5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsink_cancel_p5 sink_cancel5 SNK5 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsink_cancel5 sink_cancel5 vbn sky130_fd_pr__cap_mim_m3_1 w=19.6 l=19.6 mult=15 m=15
* sink replica
xsink_ladder5 sink_top5 vbn VSS drocal_ladder units=32
xsink_ladder_cas5 sink_steer5 vcn sink_top5 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=12 ad=0.5 as=0.5 pd=3 ps=3 mult=32 m=32
xsink_to_sum5 SUM SNK5 sink_steer5 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.25 as=0.25 pd=2 ps=2
xsink_to_dump5 DUMP SNKB5 sink_steer5 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.25 as=0.25 pd=2 ps=2
* source leg
xsource_low5 source_mid5 vbp VHV VHV sky130_fd_pr__pfet_g5v0d10v5 w=6 l=4.25 ad=3 as=3 pd=13 ps=13 mult=1280 m=1280
xsource_cas5 ELEC source_gate5 source_mid5 VHV sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=4 as=4 pd=17 ps=17 mult=1280 m=1280
xsource_on5 source_gate5 SRCHB5 vcp_main VHV sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=4 as=4 pd=17 ps=17
xsource_off5 source_gate5 SRCH5 VHV VHV sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=4 as=4 pd=17 ps=17
xsource_cancel_n5 source_cancel5 SRCHB5 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84
xsource_cancel_p5 source_cancel5 SRCHB5 VHV VHV sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84
xsource_cancel5 source_cancel5 vbp sky130_fd_pr__cap_mim_m3_1 w=19.45 l=19.45 mult=2 m=2
* source replica
xcopy_low5 copy_mid5 vbp VHV VHV sky130_fd_pr__pfet_g5v0d10v5 w=6 l=4.25 ad=3 as=3 pd=13 ps=13 mult=128 m=128
xcopy_cas5 copy_drop5 vcp copy_mid5 VHV sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=4 as=4 pd=17 ps=17 mult=128 m=128
xcopy_level5 chain_gate5 VDD copy_drop5 VHV sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=2 as=2 pd=9 ps=9 mult=128 m=128
xchain_low5 chain_mid5 chain_gate5 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8.5 ad=2 as=2 pd=9 ps=9 mult=128 m=128
xchain_cas5 chain_gate5 vcn chain_mid5 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=2 as=2 pd=9 ps=9 mult=128 m=128
xchain_ladder5 chain_top5 chain_gate5 VSS drocal_ladder units=32
xchain_ladder_cas5 mirror_cas5 vcn chain_top5 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=12 ad=0.5 as=0.5 pd=3 ps=3 mult=32 m=32
xmirror_in_low5 mirror_in5 mirror_in5 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 mult=32 m=32
xmirror_in_cas5 mirror_cas5 mirror_cas5 mirror_in5 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=32 m=32
xmirror_out_low5 mirror_mid5 mirror_in5 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 mult=32 m=32
xmirror_out_cas5 source_steer5 mirror_cas5 mirror_mid5 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=32 m=32
xsource_to_sum5 source_steer5 SRC5 SUM VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.25 as=0.25 pd=2 ps=2
xsource_to_dump5 source_steer5 SRCB5 DUMP VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.25 as=0.25 pd=2 ps=2

.ends drocal_outstage
