.subckt drocal_comp VDD VSS VX VH AZ IB_CMP EN STOP

* BIAS
* 2 uA in, sunk by the bias block, and 2 uA a unit out
* Three units in each gain stage: their poles set most of the delay
XMPB IB_CMP IB_CMP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT1 T1 IB_CMP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 mult=3 m=3 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT2 T2 IB_CMP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 mult=3 m=3 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT4 T4 IB_CMP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 mult=2 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* A 1.3/4 copy, about 0.65 uA, keeps the feedback transconductor's Gm low
XMTF TF IB_CMP VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=2 ad=0.377 as=0.377 pd=3.2 ps=3.2

* FIRST STAGE (PREAMPLIFIER)
* Modest input pair: its offset is stored on the hold capacitor, and its gate
* capacitance on VH turns SUM's movement into VH - SUM drift. Three-quarter-micron
* channels: at half a micron the pair's own output conductance, near 0.3 V of Vsd,
* halved the stage's gain at ff
XM1 A1P VX T1 T1 sky130_fd_pr__pfet_01v8_lvt w=8 l=0.75 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM2 A1N VH T1 T1 sky130_fd_pr__pfet_01v8_lvt w=8 l=0.75 ad=2.32 as=2.32 pd=16.58 ps=16.58
* Diode loads with cross-coupled loads of 3/4 their width (same length, so the ratio
* holds at every corner) raise the differential gain to about 7, so the stages after
* the loop's tap count for little. Small loads keep the node fast.
XML1 A1P A1P VSS VSS sky130_fd_pr__nfet_01v8 w=0.56 l=2 ad=0.162 as=0.162 pd=1.7 ps=1.7
XML2 A1N A1N VSS VSS sky130_fd_pr__nfet_01v8 w=0.56 l=2 ad=0.162 as=0.162 pd=1.7 ps=1.7
XMX1 A1P A1N VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMX2 A1N A1P VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42

* SECOND STAGE
* Small pair: its offset is stored as well. Gain about 6, 33 to 41 to A2 over corners.
XM3 A2P A1N T2 T2 sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.75 ad=0.725 as=0.725 pd=5.58 ps=5.58
XM4 A2N A1P T2 T2 sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.75 ad=0.725 as=0.725 pd=5.58 ps=5.58
* Diode and cross-coupled loads as in the first stage
XML3 A2P A2P VSS VSS sky130_fd_pr__nfet_01v8 w=0.56 l=2 ad=0.162 as=0.162 pd=1.7 ps=1.7
XML4 A2N A2N VSS VSS sky130_fd_pr__nfet_01v8 w=0.56 l=2 ad=0.162 as=0.162 pd=1.7 ps=1.7
XMX3 A2P A2N VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMX4 A2N A2P VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42

* OFFSET-STORAGE TRANSCONDUCTOR
* Tapped after the two gain stages. During tracking its current (AZ) reaches VH through
* the hold switch and settles VH where this pair balances, so VH = VX0 - Vos. What is
* left is its own offset and the output stage's, over the gain to A2.
* Long input devices at 0.65 uA for a low Gm: the loop crosses over at 3.6 to 4.9 MHz
* with 67 degrees or more. The two halves are equal, so STOP has no lead. At 0.5/2 the
* pair keeps the W/L of 1/4 with a quarter of the gate area on A2, 3.6 ns less delay.
* The mirror sets F1, and F1 against AZ (at VH, near 0.6 V) is a systematic offset of
* about 0.5 uV/mV. At 1.4/2 F1 is 0.64, 0.62 and 0.57 V at ss, tt and ff, and the stored
* level is 22 uV low at ss and 23 uV high at ff. At 2/2 it was right at tt and 38 uV high
* at ff, which added 2.7 ns to the delay there.
XMF1 F1 A2N TF TF sky130_fd_pr__pfet_01v8_lvt w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMF2 AZ A2P TF TF sky130_fd_pr__pfet_01v8_lvt w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMFL1 F1 F1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.4 l=2 ad=0.406 as=0.406 pd=3.38 ps=3.38
XMFL2 AZ F1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.4 l=2 ad=0.406 as=0.406 pd=3.38 ps=3.38

* OUTPUT STAGE
* Its offset is not stored and counts over the gain ahead: long loads for matching
XM7 A4P A2N T4 T4 sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM8 A4N A2P T4 T4 sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XML7 A4P A4P VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XML8 A4N A4N VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN9 M9 A4N VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 mult=2 m=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMP9 M9 M9 VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 mult=4 m=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMP10 ABOVE M9 VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 mult=4 m=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMN10 ABOVE A4P VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 mult=2 m=2 ad=0.145 as=0.145 pd=1.58 ps=1.58

* CLAMP
* Holds ABOVE within a threshold of M9 while VX is far above VH, so that near the trip
* it swings 0.4 V rather than 0.8 V. Off at the balance point, where ABOVE = M9. Its
* current returns into M9, so it takes from MP9 and costs no supply current.
XMCL M9 M9 ABOVE VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* DECISION STAGE
* Half copies of MP9 and MN9, so BELOW switches where ABOVE meets M9, which is the
* balance point of the output stage at every corner. A logic threshold would not track it.
XMQP BELOW ABOVE VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 mult=2 m=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMQN BELOW A4N VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* REGENERATION
* Once STOP starts to rise, BELOW is pulled up, so a slow ramp still gives a sharp edge.
* EN low turns it off. Half a micron long, and BELOW drives minimum-width gate devices,
* which takes 0.75 ns off the delay at ff.
XMRG BELOW GATED VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ENABLE GATE
* The EN device is in series with BELOW's, so no current flows while BELOW rests mid-rail
XMGP1 GATED BELOW VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMGP2 GATED EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMGN1 GATED BELOW NAND VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMGN2 NAND EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* OUTPUT INVERTER
XMOP STOP GATED VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XMON STOP GATED VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

.ends drocal_comp
