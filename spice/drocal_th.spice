.subckt drocal_th VDD VSS AZ VH SUM TRK TRKB

* OFFSET-STORAGE PATH
* During TRK the comparator's feedback transconductor (AZ) drives VH, through two
* transmission gates in series. In hold the middle node MID is tied to SUM, so the
* switch on VH sees only the stored few millivolts and leaks nothing, whatever AZ does.
* The tie is a PMOS on TRK, so it closes at the end of TRK's fall, after the VH switch
* has opened. TRKB leads TRK by 50 to 70 ps from the control block's drivers, and an
* NMOS tie on TRKB closed first and drew its channel charge from VH (VX - VH -33 uV).
* The PMOS halves are needed only for a VH above 1.1 V at power-up. XMAP is at minimum
* width and XMSP at twice it, because any TRKB charge that reaches MID before TRK falls
* ends on VH.
XMAN AZ TRK MID VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMAP AZ TRKB MID VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMTP MID TRK SUM VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42

* HOLD SWITCH
* NMOS at minimum width: the share of its channel charge that lands on VH goes from half
* (fast edges) to nearly all (the 3 ns edges of the block benches), and that spread
* scales with the width
XMSN MID TRK VH VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMSP MID TRKB VH VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* DUMMIES
* Both ends on VH. The NMOS dummy cannot be half of a minimum switch, so it matches the
* switch, and the PMOS dummy is half of its switch.
XMDN VH TRKB VH VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMDP VH TRK VH VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* HOLD CAPACITOR
* 5 x 30 um x 30 um, 9.1 pF nominal. VH's drawn capacitance to fixed nets (about 40 fF)
* turns SUM's movement into VH - SUM drift, and the hold edge's charge into a fixed
* charge at the comparator, both in proportion to 1/CH. The met3 plate goes on SUM, so
* that its substrate capacitance does not pull VH away from SUM.
XCH VH SUM sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mult=5 m=5

.ends drocal_th
