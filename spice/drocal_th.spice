.subckt drocal_th VDD VSS AZ VH SUM TRK TRKB

* OFFSET-STORAGE PATH
* During TRK the comparator's feedback transconductor (AZ) drives VH, through two
* transmission gates in series. In hold the middle node MID is tied to SUM, so the
* switch on VH sees only the stored few millivolts and leaks nothing, whatever AZ does.
XMAN AZ TRK MID VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMAP AZ TRKB MID VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMTN MID TRKB SUM VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* HOLD SWITCH
XMSN MID TRK VH VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSP MID TRKB VH VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* DUMMIES
* Half width, both ends on VH, so each takes back the half of the channel
* charge that its switch releases into VH
XMDN VH TRKB VH VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMDP VH TRK VH VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* HOLD CAPACITOR
* 5 x 30 um x 30 um, 9.1 pF nominal. VH's drawn capacitance to fixed nets (about 40 fF)
* turns SUM's movement into VH - SUM drift, and the hold edge's charge into a fixed
* charge at the comparator, both in proportion to 1/CH. The met3 plate goes on SUM, so
* that its substrate capacitance does not pull VH away from SUM.
XCH VH SUM sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mult=5 m=5

.ends drocal_th
