.subckt drocal_bias VDD VSS VHV VREF DUMP IREF_N ICAS_N IREF_P ICAS_P IB_OTA IB_CMP

* START-UP
* The pull-up is a stack of three long PMOS so that it costs about 0.2 uA once the
* core runs and the sense device holds node start near VSS.
xstart_pull1 pull1 VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xstart_pull2 pull2 VSS pull1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xstart_pull3 start VSS pull2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xstart_sense start nbeta VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ same density as the core diode
xstart_kick pbeta start VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* BETA MULTIPLIER
* Weak inversion, K = 8, so the core current is n VT ln(8) / R, about 1 uA.
xbeta_n1 nbeta nbeta VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xbeta_n8 pbeta nbeta rbeta VSS sky130_fd_pr__nfet_01v8 w=20 l=1 mult=8 m=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
* The three resistors are n-diffusion (sheet within 10 %) rather than high-po poly,
* whose sheet and width corners together move the LSB by up to 21 % at ss with low R.
xbeta_r rbeta VSS VSS sky130_fd_pr__res_generic_nd w=1 l=455 $ 1 um holds the active CD term to about 4 %
xbeta_p1 pbeta pbeta VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ LVT for headroom at 1.71 V
xbeta_p2 nbeta pbeta VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
cwire_pbeta pbeta VSS 30f $ wire estimate

* CTAT BRANCH
* The LVT follower pair copies the PNP emitter voltage onto the CTAT resistor. Both
* followers run near 1 uA with their sources near 0.7 V, so their Vgs cancel.
xvbe_p nvbe pbeta VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xvbe_n nvbe nvbe emitter VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xvbe_q VSS VSS emitter sky130_fd_pr__pnp_05v5_W3p40L3p40
xctat_n pctat nvbe rctat VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xctat_r rctat VSS VSS sky130_fd_pr__res_generic_nd w=1 l=9600 $ larger PTAT share against the diffusion TC
xctat_p pctat pctat VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
cwire_pctat pctat VSS 30f $ wire estimate

* FLAT SUM INTO 5 V DIODE
* One PTAT and one CTAT unit make 1.984 uA, flat from 0 to 70 C.
xsum_ptat nref pbeta VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 mult=2 m=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsum_ctat nref pctat VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 mult=2 m=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xref_diode nref nref VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=8 mult=2 m=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
cwire_nref nref VSS 50f $ wire estimate

* SINKS FROM 5 V DOMAIN
* Cascode gates sit on VDD. That holds the lower drains near the diode voltage, and
* with VDD absent it turns every current into the 5 V domain off.
xirefp_n irefp_c nref VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=8 mult=2 m=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xirefp_c IREF_P VDD irefp_c VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4 mult=2 m=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xicasp_n icasp_c nref VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=8 ad=1.45 as=1.45 pd=10.58 ps=10.58
xicasp_c ICAS_P VDD icasp_c VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xhv_n hv_c nref VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=8 mult=2 m=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xhv_c phv_c VDD hv_c VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4 mult=2 m=2 ad=1.45 as=1.45 pd=10.58 ps=10.58

* SOURCES FROM VHV
* Stacked diodes bias the IREF_N cascode. ICAS_N has no cascode because its node
* reaches 3 V, and its 30 % tolerance covers the channel-length error.
xhv_p phv phv VHV VHV sky130_fd_pr__pfet_g5v0d10v5 w=5 l=8 mult=2 m=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xhv_pc phv_c phv_c phv VHV sky130_fd_pr__pfet_g5v0d10v5 w=5 l=8 mult=2 m=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xirefn_p irefn_c phv VHV VHV sky130_fd_pr__pfet_g5v0d10v5 w=5 l=8 mult=2 m=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xirefn_c IREF_N phv_c irefn_c VHV sky130_fd_pr__pfet_g5v0d10v5 w=5 l=8 mult=2 m=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xicasn_p ICAS_N phv VHV VHV sky130_fd_pr__pfet_g5v0d10v5 w=5 l=8 ad=1.45 as=1.45 pd=10.58 ps=10.58
cwire_phv phv VSS 30f $ wire estimate

* CORE BLOCK BIAS
xibota IB_OTA nref VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=8 ad=1.45 as=1.45 pd=10.58 ps=10.58
xibcmp IB_CMP nref VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=8 ad=1.45 as=1.45 pd=10.58 ps=10.58

* VREF
* The flat current runs into the same diffusion as the core resistors, so the sheet
* corner cancels and VDD does not enter. VREF follows the diffusion TC, 0.58 V at 0 C
* and 0.63 V at 70 C.
xvref_ptat VREF pbeta VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xvref_ctat VREF pctat VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xvref_r VREF VSS VSS sky130_fd_pr__res_generic_nd w=1 l=2500
xvref_c VREF VSS sky130_fd_pr__cap_mim_m3_1 w=40 l=40 $ 3.2 pF, 1 us filter

* DUMP FOLLOWER
xdump_tail tail pbeta VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 mult=6 m=6 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 6 uA, so a 1.2 uA step is a small imbalance
xdump_inp mirror VREF tail tail sky130_fd_pr__pfet_01v8_lvt w=48 l=1 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ weak inversion for gm
xdump_inn DUMP DUMP tail tail sky130_fd_pr__pfet_01v8_lvt w=48 l=1 ad=13.92 as=13.92 pd=96.58 ps=96.58
xdump_md mirror mirror VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdump_mo DUMP mirror VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdump_c DUMP VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ holds DUMP through steering edges

.ends drocal_bias
