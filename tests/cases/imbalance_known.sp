Imbalance measurement on a pulse of known charge
.param cath_ma=1 anod_ma=1.01 anod_edge=25u tail_ua=0

.subckt fake_channel ELEC
vanod anod_a 0 pwl(0 0 {anod_edge} 0 {anod_edge+10n} 1.8)
iout 0 ELEC pwl(0 0 3u 0 3.01u {-cath_ma*1m} 23u {-cath_ma*1m} 23.01u 0
+ 28u 0 28.01u {anod_ma*1m} 48u {anod_ma*1m} 48.01u 0
+ 54.2u 0 54.21u {tail_ua*1u} 54.7u {tail_ua*1u} 54.71u 0)
.ends

xdut elec fake_channel
vamm elec e0 0
rload e0 0 1k
.tran 10n 55u
.include ../../benches/imbalance.ctl
.end
