Full-scale biphasic pulse of 20 us a phase
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/drocal_bias.spice
.include ../spice/drocal_core.spice
.include ../spice/drocal_ctl.spice
.include ../spice/drocal_channel.spice
.param vdd=1.8 vhv=5.0
.param code=63 cw=20 ipd=5 tmo=4 t_start=21.2u ripple_pp=0 ripple_delay=0
.include channel_pins.inc
.include channel.inc

.save i(vamm) v(xdut.cath_a) v(xdut.anod_a) v(xdut.xcore.vx) v(xdut.xcore.vh) v(xdut.xcore.sum) v(xdut.stop_latch)
.tran 10n {t_start + 2.3u + (2*cw + ipd + 4)*1u} 0 100n

.meas tran t_stop when v(xdut.stop_latch)=0.9 rise=1

.include hold_drift.inc
.include imbalance.ctl
.end
