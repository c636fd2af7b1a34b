Hold pedestal and droop
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/drocal_integrator.spice
.include ../spice/drocal_th.spice
.include ../spice/drocal_comp.spice
.param vdd=1.8 vhv=5.0
.param irep=1.17u

* SUPPLY
VDD vdd 0 {vdd}

* BIAS
* Ideal sources stand for drocal_bias, VREF through its filter
IBOTA ibota 0 2u
IBCMP ibcmp 0 2u
VREFS vrefsrc 0 0.6
RREF vrefsrc vref 150k
CREF vref 0 20p

* REPLICA CURRENT
* Stands for the sink and source replicas, 1.17 uA for 50 us each way
IREP sum 0 pwl(0 0 5u 0 5.01u {irep} 55u {irep} 55.01u 0 65u 0 65.01u {-irep} 115u {-irep} 115.01u 0)
CSUM sum 0 1p

* PHASES
* Reset released at 2 us, hold at 3 us, EN held low
VRST rstsrc 0 pwl(0 {vdd} 2u {vdd} 2.003u 0)
RRST rstsrc rst 1k
VRSTB rstbsrc 0 pwl(0 0 2u 0 2.003u {vdd})
RRSTB rstbsrc rstb 1k
VTRK trksrc 0 pwl(0 {vdd} 3u {vdd} 3.003u 0)
RTRK trksrc trk 1k
VTRKB trkbsrc 0 pwl(0 0 3u 0 3.003u {vdd})
RTRKB trkbsrc trkb 1k

* DEVICES
XINT vdd 0 sum vx vref ibota rst rstb drocal_integrator
XTH vdd 0 vx vh sum trk trkb drocal_th
XCMP vdd 0 vx vh ibcmp 0 stop drocal_comp
CSTOP stop 0 10f

.tran 2n 116u 0 20n
.save v(vx) v(vh) v(sum)

* PEDESTAL
.meas tran held_before find par('v(vh)-v(vx)') at=2.99u
.meas tran held_after find par('v(vh)-v(vx)') at=3.5u
.meas tran pedestal_mv param='(held_after-held_before)*1e3'

* DROOP
.meas tran stored_start find par('v(vh)-v(sum)') at=3.5u
.meas tran stored_end find par('v(vh)-v(sum)') at=116u
.meas tran droop_mv param='(stored_end-stored_start)*1e3'
.meas tran vx_peak_v max v(vx) from=3u to=116u
.meas tran vx_end_v find v(vx) at=116u

.end
