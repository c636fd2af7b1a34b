Full-scale biphasic pulse of 50 us a phase
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/drocal_bias.spice
.include ../spice/drocal_core.spice
.include ../spice/drocal_ctl.spice
.include ../spice/drocal_channel.spice
.param vdd=1.8 vhv=5.0
.param code=63 cw=50 ipd=5 tmo=4 t_start=4.2u ripple_pp=0 ripple_delay=0
.include channel_pins.inc
.include channel.inc

.save i(vamm) v(xdut.cath_a) v(xdut.anod_a) v(xdut.xcore.vx) v(xdut.xcore.vh) v(xdut.xcore.sum) v(xdut.stop_latch)
.tran 10n {t_start + 2.3u + (2*cw + ipd + 4)*1u}

.meas tran t_stop when v(xdut.stop_latch)=0.9 rise=1

* INTEGRATOR START AND HOLD DRIFT
* The hold opened one clock before the cathodic edge. VH must follow SUM from there to the
* trip. Both are read 0.5 us before the anodic phase's nominal end, short of every trip,
* because SUM steps once the source turns off and the stop latch edge would catch it
* halfway. A crossing of VX and VH is no event to read at, since with mismatch VX can
* stop short of VH.
.meas tran vx_cath_start_v find v(xdut.xcore.vx) when v(xdut.cath_a)=0.9 rise=1
.meas tran vh_start find v(xdut.xcore.vh) when v(xdut.cath_a)=0.9 rise=1
.meas tran sum_start find v(xdut.xcore.sum) when v(xdut.cath_a)=0.9 rise=1
.meas tran vh_trip find v(xdut.xcore.vh) at={t_start + 2.3u + (2*cw + ipd)*1u - 0.5u}
.meas tran sum_trip find v(xdut.xcore.sum) at={t_start + 2.3u + (2*cw + ipd)*1u - 0.5u}
.meas tran vh_sum_drift_mv param='(vh_trip-sum_trip-vh_start+sum_start)*1e3'
* VX starts from a free operating point, so its peak is taken from the cathodic edge.
.meas tran vx_peak_v max v(xdut.xcore.vx) from={t_start+2.3u}
.include imbalance.ctl
.end
