Full-scale biphasic pulse of 50 us a phase
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/drocal_bias.spice
.include ../spice/drocal_outstage.spice
.include ../spice/drocal_integrator.spice
.include ../spice/drocal_th.spice
.include ../spice/drocal_comp.spice
.include ../spice/drocal_ctl.spice
.include ../spice/drocal_channel.spice
.param vdd=1.8 vhv=5.0
.param code=63 cw=50 ipd=5 tmo=4 t_start=1.2u ripple_pp=0 ripple_delay=0
.include channel_pins.inc
.include channel.inc

.save i(vamm) v(xdut.cath_a) v(xdut.anod_a) v(xdut.vx) v(xdut.stop_latch)
.tran 10n {3.5u + (2*cw + ipd + 4)*1u}

.meas tran t_stop when v(xdut.stop_latch)=0.9 rise=1
* VX starts from a free operating point and is reset within nanoseconds, so its peak
* is taken after 1 us.
.meas tran vx_peak_v max v(xdut.vx) from=1u
.include imbalance.ctl
.end
