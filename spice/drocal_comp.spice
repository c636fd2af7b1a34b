.subckt drocal_comp VDD VSS VX VH IB_CMP EN STOP

* BIAS
* 2 uA in, sunk by the bias block, and 2 uA a unit out
XMPB IB_CMP IB_CMP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT1 T1 IB_CMP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 mult=2 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT2 T2 IB_CMP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT3 T3 IB_CMP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT4 T4 IB_CMP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 mult=2 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* FIRST STAGE
* Large area for offset
XM1 A1P VX T1 T1 sky130_fd_pr__pfet_01v8_lvt w=10 l=1 mult=2 m=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM2 A1N VH T1 T1 sky130_fd_pr__pfet_01v8_lvt w=10 l=1 mult=2 m=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XML1 A1P A1P VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XML2 A1N A1N VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* SECOND STAGE
XM3 A2P A1N T2 T2 sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM4 A2N A1P T2 T2 sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XML3 A2P A2P VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XML4 A2N A2N VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58

* THIRD STAGE
XM5 A3P A2N T3 T3 sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM6 A3N A2P T3 T3 sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XML5 A3P A3P VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XML6 A3N A3N VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58

* OUTPUT STAGE
XM7 A4P A3N T4 T4 sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM8 A4N A3P T4 T4 sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XML7 A4P A4P VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XML8 A4N A4N VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMN9 M9 A4N VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 mult=2 m=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMP9 M9 M9 VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 mult=4 m=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMP10 ABOVE M9 VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 mult=4 m=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMN10 ABOVE A4P VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 mult=2 m=2 ad=0.145 as=0.145 pd=1.58 ps=1.58

* DECISION STAGE
* Half copies of MP9 and MN9, so BELOW switches where ABOVE meets M9, which is the
* balance point of the output stage at every corner. A logic threshold would not track it.
XMQP BELOW ABOVE VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 mult=2 m=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMQN BELOW A4N VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* REGENERATION
* Once STOP starts to rise, BELOW is pulled up, so a slow ramp still gives a sharp edge.
* EN low turns it off.
XMRG BELOW GATED VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ENABLE GATE
* The EN device is in series with BELOW's, so no current flows while BELOW rests mid-rail
XMGP1 GATED BELOW VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMGP2 GATED EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMGN1 GATED BELOW NAND VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMGN2 NAND EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* OUTPUT INVERTER
XMOP STOP GATED VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XMON STOP GATED VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

.ends drocal_comp
