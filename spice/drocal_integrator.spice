.subckt drocal_integrator VDD VSS SUM VX VREF IB_OTA RST RSTB

* BIAS
* 2 uA in, sunk by the bias block
XMPB IB_OTA IB_OTA VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPT TAIL IB_OTA VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 mult=2 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* INPUT PAIR
* LVT for the 0.6 V common mode, bulk on the tail for headroom at 1.71 V
XM1 D1 SUM TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=10 l=1 mult=2 m=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM2 D2 VREF TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=10 l=1 mult=2 m=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

* NMOS LOADS AND MIRRORS
* Long loads keep their noise and offset below the input pair's
XMN1 D1 D1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN3 D3 D1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN2 D2 D2 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Two units on the output side, so the OTA's Gm is twice its input pair's and SUM moves
* half as far while the replica current flows (VH - SUM drift)
XMN4 VX D2 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 mult=2 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PMOS MIRROR
* Wide for a 0.1 V saturation voltage, so VX reaches VDD - 0.2 V with gain
XMP3 D3 D3 VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMP4 VX D3 VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 mult=2 m=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* INTEGRATING CAPACITOR
* 40 x 30 um x 30 um, 72.7 pF nominal, 64.7 pF on the low corner
* The met3 plate goes on VX, so that its substrate capacitance loads the driven node
XCINT SUM VX sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mult=40 m=40

* RESET SWITCH
* Wide, so that the 72.7 pF from VDD - 0.2 V discharges within 0.5 us: the NMOS saturates
* near 0.3 mA at ss while VX is high. The NMOS gate is at least 0.6 V below its source
* when off, so its short channel leaks little; the PMOS, which sees only 0.2 V, keeps
* half-micron channels for the off-state leakage at 70 C
XMRN VX RST SUM VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMRP VX RSTB SUM VDD sky130_fd_pr__pfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58

.ends drocal_integrator
