.subckt drocal_ctl VDD VSS VHV CATH ANOD IRST ITRK CQ0 CQ1 CQ2 CQ3 CQ4 CQ5 STOP
+ SNK0 SNK1 SNK2 SNK3 SNK4 SNK5 SNKB0 SNKB1 SNKB2 SNKB3 SNKB4 SNKB5
+ SRC0 SRC1 SRC2 SRC3 SRC4 SRC5 SRCB0 SRCB1 SRCB2 SRCB3 SRCB4 SRCB5
+ SRCH0 SRCH1 SRCH2 SRCH3 SRCH4 SRCH5 SRCHB0 SRCHB1 SRCHB2 SRCHB3 SRCHB4 SRCHB5
+ RST RSTB TRK TRKB EN STOPPED NOVDD

* INPUT BUFFERS
xbuf_cath CATH VSS VSS VDD VDD cath_b sky130_fd_sc_hd__buf_2
xbuf_anod ANOD VSS VSS VDD VDD anod_b sky130_fd_sc_hd__buf_2
xbuf_irst IRST VSS VSS VDD VDD irst_b sky130_fd_sc_hd__buf_2
xbuf_itrk ITRK VSS VSS VDD VDD itrk_b sky130_fd_sc_hd__buf_2
xbuf_code0 CQ0 VSS VSS VDD VDD code0 sky130_fd_sc_hd__buf_2
xbuf_code1 CQ1 VSS VSS VDD VDD code1 sky130_fd_sc_hd__buf_2
xbuf_code2 CQ2 VSS VSS VDD VDD code2 sky130_fd_sc_hd__buf_2
xbuf_code3 CQ3 VSS VSS VDD VDD code3 sky130_fd_sc_hd__buf_2
xbuf_code4 CQ4 VSS VSS VDD VDD code4 sky130_fd_sc_hd__buf_2
xbuf_code5 CQ5 VSS VSS VDD VDD code5 sky130_fd_sc_hd__buf_2

* STOP LATCH
* Held clear while ANOD is low, set by STOP during the anodic phase. STOPPED is low
* outside the anodic phase, so the sequencer never sees the previous pulse's stop.
xanodn anod_b VSS VSS VDD VDD anod_n sky130_fd_sc_hd__inv_1
xset STOP anod_b VSS VSS VDD VDD set sky130_fd_sc_hd__and2_1
xlatch_q anod_n run VSS VSS VDD VDD latched sky130_fd_sc_hd__nor2_1
xlatch_qn set latched VSS VSS VDD VDD run sky130_fd_sc_hd__nor2_1
xstopped anod_b latched VSS VSS VDD VDD STOPPED sky130_fd_sc_hd__and2_1
cw_stop STOP VSS 5f $ wire estimate

* SINK GATING
* True and complement come from gates with the same inputs, so the main cascode
* switch and the replica steering of a bit move on the same edge.
xsnk0 cath_b code0 VSS VSS VDD VDD SNK0 sky130_fd_sc_hd__and2_2
xsnkb0 cath_b code0 VSS VSS VDD VDD SNKB0 sky130_fd_sc_hd__nand2_2
xsnk1 cath_b code1 VSS VSS VDD VDD SNK1 sky130_fd_sc_hd__and2_2
xsnkb1 cath_b code1 VSS VSS VDD VDD SNKB1 sky130_fd_sc_hd__nand2_2
xsnk2 cath_b code2 VSS VSS VDD VDD SNK2 sky130_fd_sc_hd__and2_2
xsnkb2 cath_b code2 VSS VSS VDD VDD SNKB2 sky130_fd_sc_hd__nand2_2
xsnk3 cath_b code3 VSS VSS VDD VDD SNK3 sky130_fd_sc_hd__and2_2
xsnkb3 cath_b code3 VSS VSS VDD VDD SNKB3 sky130_fd_sc_hd__nand2_2
xsnk4 cath_b code4 VSS VSS VDD VDD SNK4 sky130_fd_sc_hd__and2_2
xsnkb4 cath_b code4 VSS VSS VDD VDD SNKB4 sky130_fd_sc_hd__nand2_2
xsnk5 cath_b code5 VSS VSS VDD VDD SNK5 sky130_fd_sc_hd__and2_2
xsnkb5 cath_b code5 VSS VSS VDD VDD SNKB5 sky130_fd_sc_hd__nand2_2

* SOURCE GATING
xsrc0 anod_b run code0 VSS VSS VDD VDD SRC0 sky130_fd_sc_hd__and3_1
xsrcb0 anod_b run code0 VSS VSS VDD VDD SRCB0 sky130_fd_sc_hd__nand3_1
xsrc1 anod_b run code1 VSS VSS VDD VDD SRC1 sky130_fd_sc_hd__and3_1
xsrcb1 anod_b run code1 VSS VSS VDD VDD SRCB1 sky130_fd_sc_hd__nand3_1
xsrc2 anod_b run code2 VSS VSS VDD VDD SRC2 sky130_fd_sc_hd__and3_1
xsrcb2 anod_b run code2 VSS VSS VDD VDD SRCB2 sky130_fd_sc_hd__nand3_1
xsrc3 anod_b run code3 VSS VSS VDD VDD SRC3 sky130_fd_sc_hd__and3_1
xsrcb3 anod_b run code3 VSS VSS VDD VDD SRCB3 sky130_fd_sc_hd__nand3_1
xsrc4 anod_b run code4 VSS VSS VDD VDD SRC4 sky130_fd_sc_hd__and3_1
xsrcb4 anod_b run code4 VSS VSS VDD VDD SRCB4 sky130_fd_sc_hd__nand3_1
xsrc5 anod_b run code5 VSS VSS VDD VDD SRC5 sky130_fd_sc_hd__and3_1
xsrcb5 anod_b run code5 VSS VSS VDD VDD SRCB5 sky130_fd_sc_hd__nand3_1

* LEVEL SHIFTERS
xshift0 VHV VSS SRC0 SRCB0 NOVDD SRCH0 SRCHB0 drocal_ctl_shift
xshift1 VHV VSS SRC1 SRCB1 NOVDD SRCH1 SRCHB1 drocal_ctl_shift
xshift2 VHV VSS SRC2 SRCB2 NOVDD SRCH2 SRCHB2 drocal_ctl_shift
xshift3 VHV VSS SRC3 SRCB3 NOVDD SRCH3 SRCHB3 drocal_ctl_shift
xshift4 VHV VSS SRC4 SRCB4 NOVDD SRCH4 SRCHB4 drocal_ctl_shift
xshift5 VHV VSS SRC5 SRCB5 NOVDD SRCH5 SRCHB5 drocal_ctl_shift

* VDD ABSENT
* With VDD down, NOVDD rises to VHV and forces every shifter to its off state.
xmdet_p NOVDD VSS VHV VHV sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.126 as=0.126 pd=1.44 ps=1.44 $ weak pull-up, under 0.2 uA
xmdet_n NOVDD VDD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.3 as=0.3 pd=2.6 ps=2.6 $ wins at VDD above 1 V

* SWITCH DRIVERS
xrst irst_b VSS VSS VDD VDD RST sky130_fd_sc_hd__buf_2
xrstb irst_b VSS VSS VDD VDD RSTB sky130_fd_sc_hd__inv_2
xtrk itrk_b VSS VSS VDD VDD TRK sky130_fd_sc_hd__buf_2
xtrkb itrk_b VSS VSS VDD VDD TRKB sky130_fd_sc_hd__inv_2
xen anod_b VSS VSS VDD VDD EN sky130_fd_sc_hd__buf_2
.ends drocal_ctl

.subckt drocal_ctl_shift VHV VSS IN INB NOVDD OUT OUTB
xmn_outb OUTB IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.2 as=1.2 pd=8.6 ps=8.6 $ overpowers pull-up at 1.71 V gate
xmn_out OUT INB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.2 as=1.2 pd=8.6 ps=8.6
xmp_outb OUTB OUT VHV VHV sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.126 as=0.126 pd=1.44 ps=1.44 $ weak cross pair
xmp_out OUT OUTB VHV VHV sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.126 as=0.126 pd=1.44 ps=1.44
xmn_off OUT NOVDD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.126 as=0.126 pd=1.44 ps=1.44 $ off state without VDD
.ends drocal_ctl_shift
