Pulse of known charge whose anodic part moves with the ripple step
.param ripple_phase=0 ripple_step=0 ripple_pp=0 base_pct=0 anod_edge=25u
.param w0=0.1 w1=-0.3 w2=0.2 w3=0.05 w4=0
.param shift_pct={(ripple_pp/0.1)*(w0*(ripple_step==0) + w1*(ripple_step==1) + w2*(ripple_step==2) + w3*(ripple_step==3) + w4*(ripple_step==4))}
.param anod_ma={1 + (base_pct + shift_pct)/100}

.subckt fake_channel ELEC
vanod anod_a 0 pwl(0 0 {anod_edge} 0 {anod_edge+10n} 1.8)
iout 0 ELEC pwl(0 0 3u 0 3.01u -1m 23u -1m 23.01u 0
+ 28u 0 28.01u {anod_ma*1m} 48u {anod_ma*1m} 48.01u 0)
.ends

xdut elec fake_channel
vamm elec e0 0
rload e0 0 1k
.tran 10n 55u
.include ../../benches/imbalance.ctl
.end
