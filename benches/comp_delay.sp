Comparator delay, offset and enable
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/drocal_comp.spice
.param vdd=1.8 vhv=5.0
.param vhold=0.65 fast=14e3 slow=220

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

* HELD VOLTAGE
* The 2 pF stands for the hold capacitor, so kickback reaches VH as it would
VHOLD hsrc 0 {vhold}
RHF hsrc vhf 100k
CHF vhf 0 2p
RHS hsrc vhs 100k
CHS vhs 0 2p
RHE hsrc vhe 100k
CHE vhe 0 2p
RHD hsrc vhd 100k
CHD vhd 0 2p
RHI hsrc vhi 100k
CHI vhi 0 2p

* RAMPS
* Both cross VH at 21 us. The 1 kOhm stands for the OTA output.
VXF xfsrc 0 pwl(0 {vhold+0.28} 1u {vhold+0.28} 29u {vhold+0.28-fast*28u})
RXF xfsrc vxf 1k
VXS xssrc 0 pwl(0 {vhold+0.0044} 1u {vhold+0.0044} 29u {vhold+0.0044-slow*28u})
RXS xssrc vxs 1k

* STATIC INPUTS
* VX 0.85 V above VH while EN rises, and VX below VH with EN low
VXE xesrc 0 {vhold+0.85}
RXE xesrc vxe 1k
VXD xdsrc 0 {vhold-0.05}
RXD xdsrc vxd 1k
RXI hsrc vxi 100k
CXI vxi 0 2p

* ENABLE
VENH enhsrc 0 pwl(0 0 0.5u 0 0.503u {vdd})
RENH enhsrc enh 1k
VENE enesrc 0 pwl(0 0 10u 0 10.003u {vdd})
RENE enesrc ene 1k

* DEVICES
XF vddf 0 vxf vhf ibf enh stopf drocal_comp
XS vdds 0 vxs vhs ibs enh stops drocal_comp
XE vdde 0 vxe vhe ibe ene stope drocal_comp
XD vddd 0 vxd vhd ibd 0 stopd drocal_comp
XI vddi 0 vxi vhi ibi 0 stopi drocal_comp

* LOADS
* Logic gate input plus a wire estimate
CLF stopf 0 10f
CLS stops 0 10f
CLE stope 0 10f
CLD stopd 0 10f
CLI stopi 0 10f

.option method=gear
.tran 1n 30u 0 4n
.save v(vxf) v(vhf) v(stopf) v(vxs) v(vhs) v(stops) v(stope) v(stopd) v(stopi) i(vmf) i(vmd) i(vmi)

* FAST RAMP
.meas tran cross_fast when v(vxf)=v(vhf) fall=1
.meas tran stop_fast when v(stopf)={vdd/2} rise=1
.meas tran delay_ns param='(stop_fast-cross_fast)*1e9'

* SLOW RAMP
.meas tran cross_slow when v(vxs)=v(vhs) fall=1
.meas tran stop_slow when v(stops)={vdd/2} rise=1
.meas tran delay_slow_ns param='(stop_slow-cross_slow)*1e9'
.meas tran vx_trip find v(vxs) when v(stops)={vdd/2} rise=1
.meas tran vh_trip find v(vhs) when v(stops)={vdd/2} rise=1
.meas tran offset_mv param='(vx_trip-vh_trip)*1e3'
.meas tran rise_slow trig v(stops) val={0.1*vdd} rise=1 targ v(stops) val={0.9*vdd} rise=1
.meas tran rise_slow_ns param='rise_slow*1e9'

* ENABLE CHECKS
.meas tran stop_above_max_v max v(stope) from=9u to=30u
.meas tran stop_disabled_max_v max v(stopd) from=1u to=30u
.meas tran stop_idle_max_v max v(stopi) from=1u to=30u

* SUPPLY CURRENT
.meas tran iq_active avg i(vmf) from=10u to=20u
.meas tran iq_disabled avg i(vmd) from=10u to=30u
.meas tran iq_idle avg i(vmi) from=10u to=30u
.meas tran iq_cmp_ua param='max(max(iq_active,iq_disabled),iq_idle)*1e6'

.end
