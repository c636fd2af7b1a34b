Comparator offset left after storage, slow ramp on the real hold
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../spice/drocal_th.spice
.include ../../spice/drocal_comp.spice
.param vdd=1.8 vhv=5.0
.param vx0=0.6 slow=220

VDD vdd 0 {vdd}
IBC ibc 0 2u
VSUM sum 0 0.6

* PHASES
* Tracks until 2 us, then holds with EN high
VTRK trksrc 0 pwl(0 {vdd} 2u {vdd} 2.003u 0)
RTRK trksrc trk 1k
VTRKB trkbsrc 0 pwl(0 0 2u 0 2.003u {vdd})
RTRKB trkbsrc trkb 1k
VEN en 0 pwl(0 0 2.5u 0 2.503u {vdd})

* SLOW RAMP
* Rises by 1.1 mV after the hold and falls back through VX0 at 8 us, at 220 V/s
VXS xsrc 0 pwl(0 {vx0} 2.1u {vx0} 3u {vx0+5u*slow} 8u {vx0} 9u {vx0-1u*slow})
RXS xsrc vx 1k

XT vdd 0 az vh sum trk trkb drocal_th
XC vdd 0 vx vh az ibc en stop drocal_comp
CL stop 0 10f

.option method=gear
.tran 1n 9u 0 1n
.save v(vx) v(vh) v(stop)
.meas tran stored_mv find par('(v(vh)-v(vx))*1e3') at=1.99u
.meas tran trip_mv find par('(v(vx)-v(vh))*1e3') when v(stop)={vdd/2} rise=1 from=3u
.end
