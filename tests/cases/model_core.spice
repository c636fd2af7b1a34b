* Hand-written core for the capacitance reader: 40 integrating units, 5 hold units,
* wiring on SUM, and a MIM of another size away from SUM
.subckt drocal_core VDD VSS VX VH SUM
X1 SUM VX sky130_fd_pr__cap_mim_m3_1 l=30 w=30 m=38
X2 SUM VX sky130_fd_pr__cap_mim_m3_1 l=30 w=30
X3 VX SUM sky130_fd_pr__cap_mim_m3_1 l=30 w=30
X4 VH SUM sky130_fd_pr__cap_mim_m3_1 l=30 w=30 mult=5
X5 VDD VSS sky130_fd_pr__cap_mim_m3_1 l=20 w=20
C1 SUM VX 3.2p
C2 SUM VH 0.4p
C3 SUM VSS 1.8p
C4 a_1_2# SUM 50f
C5 VX VSS 9p
XM1 VX SUM VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1
.ends
