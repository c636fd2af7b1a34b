* WORST IMBALANCE SHIFT OVER RIPPLE STEPS
* The phase grid is 125 ns, coarser than the 100 ns that 0.5 pp is at 20 us, so each
* point also runs four steps of 25 ns after its phase. Shifts come from signed imbalance.
.control
run
meas tran t_anod when v(xdut.anod_a)=0.9 rise=1
meas tran q_cath integ i(vamm) from=0 to=$&t_anod
meas tran q_anod integ i(vamm) from=$&t_anod
let base_signed_pct = 100*(q_anod + q_cath)/(-q_cath)
print base_signed_pct
set base = "$&base_signed_pct"
set worst = 0
let runs = 1 + 0*base_signed_pct
set runs_done = "$&runs"
alterparam ripple_pp=0.1
foreach step 0 1 2 3 4
  alterparam ripple_step=$step
  reset
  run
  meas tran t_anod when v(xdut.anod_a)=0.9 rise=1
  meas tran q_cath integ i(vamm) from=0 to=$&t_anod
  meas tran q_anod integ i(vamm) from=$&t_anod
  let rippled_signed_pct = 100*(q_anod + q_cath)/(-q_cath)
  print rippled_signed_pct
  let shift = abs(rippled_signed_pct - $base)
  let runs = $runs_done + 1 + 0*shift
  set runs_done = "$&runs"
  if shift > $worst
    set worst = "$&shift"
  end
end
* A run whose measures failed leaves the count short, and then no figure is printed.
if $runs_done = 6
  let imbalance_shift_pp = $worst
  print imbalance_shift_pp
end
.endc
