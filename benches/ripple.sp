Full-scale pulse of 20 us a phase with a square ripple on VDD
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/drocal_bias.spice
.include ../spice/drocal_core.spice
.include ../spice/drocal_ctl.spice
.include ../spice/drocal_channel.spice
.param vdd=1.8 vhv=5.0
.param code=63 cw=20 ipd=5 tmo=4 t_start=21.2u
.param ripple_phase=0 ripple_step=0 ripple_pp=0
.param ripple_delay={ripple_phase*1u + ripple_step*25n}
.include channel_pins.inc
.include channel.inc

.save i(vamm) v(xdut.anod_a)
.tran 10n {t_start + 2.3u + (2*cw + ipd + 4)*1u} 0 100n
.include imbalance.ctl
.end
