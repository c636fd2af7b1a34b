Full-scale pulse aborted in the middle of its 20 us cathodic phase
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/drocal_bias.spice
.include ../spice/drocal_core.spice
.include ../spice/drocal_ctl.spice
.include ../spice/drocal_channel.spice
.param vdd=1.8 vhv=5.0
.param code=63 cw=20 ipd=5 tmo=4 t_start=21.2u ripple_pp=0 ripple_delay=0
.include channel_pins.inc
.include channel.inc

* ABORT
* The cathodic edge falls at t_start + 2.3 us. ABORT is high over the clock edge 10 us
* later, so the cathodic phase ends after 10 of its 20 clocks and the anodic phase must
* balance those 10.
.param t_abort={t_start + 12u}

.save i(vamm) v(xdut.cath_a) v(xdut.anod_a)
.tran 10n {t_abort + 0.3u + (ipd + 10 + 5)*1u} 0 100n

* An abort that did not shorten the cathodic phase prints no imbalance, so the row fails.
.control
run
meas tran t_cath_rise when v(xdut.cath_a)=0.9 rise=1
meas tran t_cath_fall when v(xdut.cath_a)=0.9 fall=1
meas tran t_anod when v(xdut.anod_a)=0.9 rise=1
meas tran q_cath integ i(vamm) from=0 to=$&t_anod
meas tran q_anod integ i(vamm) from=$&t_anod
let cathodic_width_us = (t_cath_fall - t_cath_rise)*1e6
print cathodic_width_us
if cathodic_width_us < 12
  let qc_nc = -q_cath*1e9
  let qa_nc = q_anod*1e9
  let imbalance_signed_pct = 100*(qa_nc - qc_nc)/qc_nc
  let imbalance_pct = abs(imbalance_signed_pct)
  let t_last = time[length(time)-1] - 1u
  meas tran q_last integ i(vamm) from=$&t_last
  let window_tail_pc = abs(q_last*1e12)
  print qc_nc qa_nc imbalance_signed_pct imbalance_pct window_tail_pc
end
quit
.endc
.end
