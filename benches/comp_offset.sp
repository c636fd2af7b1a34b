Comparator offset after storage, real track and hold sequence
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/drocal_th.spice
.include ../spice/drocal_comp.spice
.param vdd=1.8 vhv=5.0
.param vx0=0.6 slope=14e3 vstep=0.005 vup=0.021

* SUPPLY
VDD vdd 0 {vdd}
VMS vdd vdds 0

* BIAS AND SUM
* Ideal 2 uA sink for drocal_bias. SUM is held at VREF by the OTA, and the OTA output
* is a 1 kOhm source on VX. The hold capacitor is the real one, in drocal_th.
IBS ibs 0 2u
VSUM sum 0 0.6

* VX
* The storage loop tracks from the start. At 1 us VX steps by 5 mV, standing for the
* integrator reset opening (a real opening moves it by well under 1 mV); the hold opens
* 1 us later, at 2 us. From 2.5 us VX rises by 21 mV at 14 mV/us, which saturates every
* stage, and falls back through its stored level at 5.5 us at 14 mV/us.
VXS xsrc 0 pwl(0 {vx0} 1u {vx0} 1.003u {vx0+vstep} 2.5u {vx0+vstep} {2.5u+vup/slope} {vx0+vstep+vup} {2.5u+2*vup/slope+0.5u} {vx0+vstep-0.5u*slope})
RXS xsrc vx 1k

* PHASES
VTRK trksrc 0 pwl(0 {vdd} 2u {vdd} 2.003u 0)
RTRK trksrc trk 1k
VTRKB trkbsrc 0 pwl(0 0 2u 0 2.003u {vdd})
RTRKB trkbsrc trkb 1k
VEN ensrc 0 pwl(0 0 4u 0 4.003u {vdd})
REN ensrc en 1k

* DEVICES
XTH vdds 0 az vh sum trk trkb drocal_th
XCMP vdds 0 vx vh az ibs en stop drocal_comp
CSTOP stop 0 10f

.option method=gear
.save v(vdd) v(vx) v(vh) v(stop) i(vms)

* The stop edge is regenerative: steps above 0.2 ns move it by up to 3 ns (0.04 mV)
.control
tran 0.2n 6u 0 0.2n
* STORAGE LOOP
* VH 0.8 us after the step against VH as the hold opens: the loop has settled when
* nothing is left to move
meas tran vh_at_05 find v(vh) at=1.5u
meas tran vh_at_08 find v(vh) at=1.8u
meas tran vh_at_099 find v(vh) at=1.99u
let settle_mv = (vh_at_099-vh_at_08)*1e3
let settle05_mv = (vh_at_099-vh_at_05)*1e3
meas tran stored_vx find v(vx) at=2u
meas tran stored_vh find v(vh) at=2u
let vos_stored_mv = (stored_vx-stored_vh)*1e3
* TRIP
* Offset is the VX level at which STOP rises less the level stored while tracking
meas tran vddv find v(vdd) at=1u
let vhalf = vddv/2
meas tran t_cross when v(vx)=$&stored_vx fall=1 from=4u
meas tran t_stop when v(stop)=$&vhalf rise=1
meas tran vx_trip find v(vx) when v(stop)=$&vhalf rise=1
meas tran stop_before_max_v max v(stop) from=2u to=4.5u
meas tran iq avg i(vms) from=3u to=4u
let offset_mv = (vx_trip-stored_vx)*1e3
let delay_ns = (t_stop-t_cross)*1e9
let iq_cmp_ua = iq*1e6
echo "settle_mv = $&settle_mv"
echo "settle05_mv = $&settle05_mv"
echo "vos_stored_mv = $&vos_stored_mv"
echo "offset_mv = $&offset_mv"
echo "delay_ns = $&delay_ns"
echo "stop_before_max_v = $&stop_before_max_v"
echo "iq_cmp_ua = $&iq_cmp_ua"
.endc
.end
