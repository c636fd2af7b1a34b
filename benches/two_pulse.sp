Two consecutive full-scale pulses of 20 us a phase
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/drocal_bias.spice
.include ../spice/drocal_core.spice
.include ../spice/drocal_ctl.spice
.include ../spice/drocal_channel.spice
.param vdd=1.8 vhv=5.0
.param code=63 cw=20 ipd=5 tmo=4 t_start=21.2u ripple_pp=0 ripple_delay=0
.include channel_pins.inc
.include channel.inc
.param t_start2=74.2u

* The second pulse must run its own anodic phase to its own stop, not end on the
* first pulse's stop.
.save i(vamm) v(xdut.cath_a) v(xdut.anod_a)
.tran 10n 127u 0 100n
.control
run
meas tran t_anod1 when v(xdut.anod_a)=0.9 rise=1
meas tran t_cath2 when v(xdut.cath_a)=0.9 rise=2
meas tran t_anod2 when v(xdut.anod_a)=0.9 rise=2
meas tran t_end2 when v(xdut.anod_a)=0.9 fall=2
meas tran q_cath1 integ i(vamm) from=0 to=$&t_anod1
meas tran q_anod1 integ i(vamm) from=$&t_anod1 to=$&t_cath2
meas tran q_cath2 integ i(vamm) from=$&t_cath2 to=$&t_anod2
meas tran q_anod2 integ i(vamm) from=$&t_anod2
let imbalance1_signed_pct = 100*(q_anod1 + q_cath1)/(-q_cath1)
let imbalance2_signed_pct = 100*(q_anod2 + q_cath2)/(-q_cath2)
let imbalance2_pct = abs(imbalance2_signed_pct)
let anodic2_us = (t_end2 - t_anod2)*1e6
print imbalance1_signed_pct imbalance2_signed_pct imbalance2_pct anodic2_us
quit
.endc
.end
