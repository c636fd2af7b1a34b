* IMBALANCE FROM THE ELECTRODE CURRENT
* Needs the ammeter vamm in series with ELEC (positive out of the channel) and the
* anodic phase signal xdut.anod_a. Every window opens at the anodic edge. The anodic
* window runs to the end of the run, and the charge of its last microsecond is printed,
* so a run that ends before ELEC has settled shows a large tail.
.control
run
meas tran t_anod when v(xdut.anod_a)=0.9 rise=1
meas tran q_cath integ i(vamm) from=0 to=$&t_anod
meas tran q_anod integ i(vamm) from=$&t_anod
let qc_nc = -q_cath*1e9
let qa_nc = q_anod*1e9
let imbalance_signed_pct = 100*(qa_nc - qc_nc)/qc_nc
let imbalance_pct = abs(imbalance_signed_pct)
let t_last = time[length(time)-1] - 1u
meas tran q_last integ i(vamm) from=$&t_last
let window_tail_pc = abs(q_last*1e12)
print qc_nc qa_nc imbalance_signed_pct imbalance_pct window_tail_pc
quit
.endc
