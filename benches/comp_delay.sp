Comparator delay, offset and enable, with offset storage on the real hold
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/drocal_th.spice
.include ../spice/drocal_comp.spice
.param vdd=1.8 vhv=5.0
.param vx0=0.6 fast=14e3 slow=220

* SUPPLY
VDD vdd 0 {vdd}
VMF vdd vddf 0
VMS vdd vdds 0
VME vdd vdde 0
VMD vdd vddd 0
VMI vdd vddi 0

* BIAS
* Ideal 2 uA sinks stand for drocal_bias
IBF ibf 0 2u
IBS ibs 0 2u
IBE ibe 0 2u
IBD ibd 0 2u
IBI ibi 0 2u

* SUM
* Held at VREF by the OTA. Each comparator has its own hold switch and capacitor on it.
VSUM sum 0 0.6

* PHASES
* Every copy tracks until 2 us, so its hold capacitor stores VX0 - Vos; the idle copy
* tracks throughout
VTRK trksrc 0 pwl(0 {vdd} 2u {vdd} 2.003u 0)
RTRK trksrc trk 1k
VTRKB trkbsrc 0 pwl(0 0 2u 0 2.003u {vdd})
RTRKB trkbsrc trkb 1k

* RAMPS
* VX sits at VX0 while the hold tracks and rises by 0.28 V after the hold opens. The
* fast ramp returns quickly to 28 mV above VX0 and falls through VX0 at 6 us at 14 mV/us.
* 28 mV overdrive saturates every stage, as the anodic phase's 0.9 V does.
* The slow ramp rises by 1.1 mV and falls through VX0 at 8 us at 220 V/s.
* The 1 kOhm stands for the OTA output.
VXF xfsrc 0 pwl(0 {vx0} 2.1u {vx0} 3u {vx0+0.28} 4u {vx0+2u*fast} 6u {vx0} 9u {vx0-3u*fast})
RXF xfsrc vxf 1k
VXS xssrc 0 pwl(0 {vx0} 2.1u {vx0} 3u {vx0+5u*slow} 8u {vx0} 9u {vx0-1u*slow})
RXS xssrc vxs 1k

* STATIC INPUTS
* VX 0.85 V above the stored level while EN rises, and VX below it with EN low
VXE xesrc 0 pwl(0 {vx0} 2.1u {vx0} 3u {vx0+0.85})
RXE xesrc vxe 1k
VXD xdsrc 0 pwl(0 {vx0} 2.1u {vx0} 3u {vx0-0.05})
RXD xdsrc vxd 1k
VXI xisrc 0 {vx0}
RXI xisrc vxi 1k

* ENABLE
VENH enhsrc 0 pwl(0 0 3.5u 0 3.503u {vdd})
RENH enhsrc enh 1k
VENE enesrc 0 pwl(0 0 4u 0 4.003u {vdd})
RENE enesrc ene 1k

* DEVICES
XTF vddf 0 azf vhf sum trk trkb drocal_th
XF vddf 0 vxf vhf azf ibf enh stopf drocal_comp
XTS vdds 0 azs vhs sum trk trkb drocal_th
XS vdds 0 vxs vhs azs ibs enh stops drocal_comp
XTE vdde 0 aze vhe sum trk trkb drocal_th
XE vdde 0 vxe vhe aze ibe ene stope drocal_comp
XTD vddd 0 azd vhd sum trk trkb drocal_th
XD vddd 0 vxd vhd azd ibd 0 stopd drocal_comp
XTI vddi 0 azi vhi sum vddi 0 drocal_th
XI vddi 0 vxi vhi azi ibi 0 stopi drocal_comp

* LOADS
* Logic gate input plus a wire estimate
CLF stopf 0 10f
CLS stops 0 10f
CLE stope 0 10f
CLD stopd 0 10f
CLI stopi 0 10f

* The stop edge is regenerative: a step of 1 ns moves it by up to 3 ns, 0.2 ns by 0.1 ns
.option method=gear
.tran 0.1n 9u 0 0.2n
.save v(vxf) v(stopf) v(vxs) v(vhs) v(stops) v(stope) v(stopd) v(stopi) i(vmf) i(vmd) i(vmi)

* FAST RAMP
.meas tran cross_fast when v(vxf)={vx0} fall=1 from=3u
.meas tran stop_fast when v(stopf)={vdd/2} rise=1
.meas tran delay_ns param='(stop_fast-cross_fast)*1e9'

* SLOW RAMP
* Offset is the VX level at the trip less the level stored while tracking
.meas tran cross_slow when v(vxs)={vx0} fall=1 from=3u
.meas tran stop_slow when v(stops)={vdd/2} rise=1
.meas tran delay_slow_ns param='(stop_slow-cross_slow)*1e9'
.meas tran vx_trip find v(vxs) when v(stops)={vdd/2} rise=1
.meas tran offset_mv param='(vx_trip-vx0)*1e3'
.meas tran vh_stored_mv find par('(v(vhs)-v(vxs))*1e3') at=2u
.meas tran rise_slow trig v(stops) val={0.1*vdd} rise=1 targ v(stops) val={0.9*vdd} rise=1
.meas tran rise_slow_ns param='rise_slow*1e9'

* ENABLE CHECKS
.meas tran stop_above_max_v max v(stope) from=4.1u to=9u
.meas tran stop_disabled_max_v max v(stopd) from=1u to=9u
.meas tran stop_idle_max_v max v(stopi) from=1u to=9u

* SUPPLY CURRENT
* Active: held, VX above the stored level, EN high. Disabled: held, EN low. Idle: tracking.
.meas tran iq_active avg i(vmf) from=4u to=5.5u
.meas tran iq_disabled avg i(vmd) from=4u to=9u
.meas tran iq_idle avg i(vmi) from=4u to=9u
.meas tran iq_cmp_ua param='max(max(iq_active,iq_disabled),iq_idle)*1e6'

.end
