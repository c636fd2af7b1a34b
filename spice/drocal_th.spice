.subckt drocal_th VDD VSS VX VH SUM TRK TRKB

* HOLD SWITCH
XMSN VX TRK VH VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSP VX TRKB VH VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* DUMMIES
* Half width, both ends on VH, so each takes back the half of the channel
* charge that its switch releases into VH
XMDN VH TRKB VH VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMDP VH TRK VH VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* HOLD CAPACITOR
* 2 x 22 um x 22 um, 1.96 pF nominal. The met3 plate goes on SUM, so that its
* substrate capacitance does not pull VH away from SUM.
XCH VH SUM sky130_fd_pr__cap_mim_m3_1 w=22 l=22 mult=2 m=2

* WIRE ESTIMATES
CWVH VH VSS 10f

.ends drocal_th
