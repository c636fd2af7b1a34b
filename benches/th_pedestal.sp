Hold pedestal and droop
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/drocal_integrator.spice
.include ../spice/drocal_th.spice
.include ../spice/drocal_comp.spice
.param vdd=1.8 vhv=5.0
.param irep=1.17u

* SUPPLY
* The three blocks under test draw through VMB
VDD vdd 0 {vdd}
VMB vdd vddb 0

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
XINT vddb 0 sum vx vref ibota rst rstb drocal_integrator
XTH vddb 0 az vh sum trk trkb drocal_th
XCMP vddb 0 vx vh az ibcmp 0 stop drocal_comp
CSTOP stop 0 10f

* RESET FROM THE TOP OF THE SWING
* A second integrator starts with VX at VDD - 0.2 V, as after a timed-out pulse,
* and its reset closes at 1 us
IBOTA2 ibota2 0 2u
VRST2 rst2src 0 pwl(0 0 1u 0 1.003u {vdd})
RRST2 rst2src rst2 1k
VRSTB2 rstb2src 0 pwl(0 {vdd} 1u {vdd} 1.003u 0)
RRSTB2 rstb2src rstb2 1k
XINT2 vdd 0 sum2 vx2 vref ibota2 rst2 rstb2 drocal_integrator
CSUM2 sum2 0 1p
.ic v(vx2)={vdd-0.2} v(sum2)=0.6

.tran 2n 116u 0 20n
.save v(vx) v(vh) v(sum) v(vx2) v(sum2) i(vmb)

* PEDESTAL
.meas tran held_before find par('v(vh)-v(vx)') at=2.99u
.meas tran held_after find par('v(vh)-v(vx)') at=3.5u
.meas tran pedestal_mv param='(held_after-held_before)*1e3'

* OFFSET STORAGE
* VH - VX 0.8 us after the reset opens, against its level just before the hold opens
.meas tran track_08 find par('v(vh)-v(vx)') at=2.8u
.meas tran track_settle_mv param='(held_before-track_08)*1e3'

* SUPPLY
* The integrator, hold and comparator together, idle and while the sink current flows
.meas tran iq_idle avg i(vmb) from=0.5u to=2u
.meas tran iq_pulse avg i(vmb) from=10u to=50u
.meas tran iq_blocks_ua param='max(iq_idle,iq_pulse)*1e6'

* RESET
* Time from the reset closing until VX stays within 1 mV of SUM
.meas tran reset_done when par('v(vx2)-v(sum2)')=1m fall=last
.meas tran reset_settle_us param='(reset_done-1u)*1e6'
.meas tran reset_err_05_mv find par('(v(vx2)-v(sum2))*1e3') at=1.5u

* DROOP
.meas tran stored_start find par('v(vh)-v(sum)') at=3.5u
.meas tran stored_end find par('v(vh)-v(sum)') at=116u
.meas tran droop_mv param='(stored_end-stored_start)*1e3'
* DRIFT
* VH - SUM from the hold opening to the end of the anodic phase, where VX is back near
* its start and the source current still flows, as at the comparator's trip
.meas tran stored_trip find par('v(vh)-v(sum)') at=114.9u
.meas tran drift_mv param='(stored_trip-stored_start)*1e3'

.meas tran vx_peak_v max v(vx) from=3u to=116u
.meas tran vx_end_v find v(vx) at=116u

.end
