Each amplitude bit alone, main current and balance
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/drocal_bias.spice
.include ../spice/drocal_core.spice
.include ../spice/drocal_ctl.spice
.include ../spice/drocal_channel.spice
.param vdd=1.8 vhv=5.0
.param ripple_pp=0 ripple_delay=0
.include channel.inc

* CODE PER PULSE
* Pulse k starts at 21.2 + 16 k us with bit k alone, so a bit wired to the wrong weight
* in a replica shows as a large imbalance and in a main leg as a wrong current. Bit k's
* code window begins at t_code + 16 k us, 7.2 us ahead of its START.
.param period=16u t_code=14u
vstart start_src 0 pulse(0 {vdd} {t_code+7.2u} 5n 5n 1u {period})
rstart start_src start 1k
vabort abort_src 0 0
rabort abort_src abort 1k
vcode0 code0_src 0 pwl(0 {vdd} {t_code+1*period-5n} {vdd} {t_code+1*period} 0)
rcode0 code0_src code0 1k
vcode1 code1_src 0 pwl(0 0 {t_code+1*period} 0 {t_code+1*period+5n} {vdd} {t_code+2*period-5n} {vdd} {t_code+2*period} 0)
rcode1 code1_src code1 1k
vcode2 code2_src 0 pwl(0 0 {t_code+2*period} 0 {t_code+2*period+5n} {vdd} {t_code+3*period-5n} {vdd} {t_code+3*period} 0)
rcode2 code2_src code2 1k
vcode3 code3_src 0 pwl(0 0 {t_code+3*period} 0 {t_code+3*period+5n} {vdd} {t_code+4*period-5n} {vdd} {t_code+4*period} 0)
rcode3 code3_src code3 1k
vcode4 code4_src 0 pwl(0 0 {t_code+4*period} 0 {t_code+4*period+5n} {vdd} {t_code+5*period-5n} {vdd} {t_code+5*period} 0)
rcode4 code4_src code4 1k
vcode5 code5_src 0 pwl(0 0 {t_code+5*period} 0 {t_code+5*period+5n} {vdd} {t_code+6*period-5n} {vdd} {t_code+6*period} 0)
rcode5 code5_src code5 1k

vcw0 cw0_src 0 {vdd*0}
rcw0 cw0_src cw0 1k
vcw1 cw1_src 0 {vdd*0}
rcw1 cw1_src cw1 1k
vcw2 cw2_src 0 {vdd*1}
rcw2 cw2_src cw2 1k
vcw3 cw3_src 0 {vdd*0}
rcw3 cw3_src cw3 1k
vcw4 cw4_src 0 {vdd*0}
rcw4 cw4_src cw4 1k
vcw5 cw5_src 0 {vdd*0}
rcw5 cw5_src cw5 1k
vcw6 cw6_src 0 {vdd*0}
rcw6 cw6_src cw6 1k
vcw7 cw7_src 0 {vdd*0}
rcw7 cw7_src cw7 1k
vipd0 ipd0_src 0 {vdd*1}
ripd0 ipd0_src ipd0 1k
vipd1 ipd1_src 0 {vdd*0}
ripd1 ipd1_src ipd1 1k
vipd2 ipd2_src 0 {vdd*0}
ripd2 ipd2_src ipd2 1k
vipd3 ipd3_src 0 {vdd*0}
ripd3 ipd3_src ipd3 1k
vipd4 ipd4_src 0 {vdd*0}
ripd4 ipd4_src ipd4 1k
vipd5 ipd5_src 0 {vdd*0}
ripd5 ipd5_src ipd5 1k
vipd6 ipd6_src 0 {vdd*0}
ripd6 ipd6_src ipd6 1k
vipd7 ipd7_src 0 {vdd*0}
ripd7 ipd7_src ipd7 1k
vtmo0 tmo0_src 0 {vdd*0}
rtmo0 tmo0_src tmo0 1k
vtmo1 tmo1_src 0 {vdd*0}
rtmo1 tmo1_src tmo1 1k
vtmo2 tmo2_src 0 {vdd*1}
rtmo2 tmo2_src tmo2 1k
vtmo3 tmo3_src 0 {vdd*1}
rtmo3 tmo3_src tmo3 1k
vtmo4 tmo4_src 0 {vdd*0}
rtmo4 tmo4_src tmo4 1k
vtmo5 tmo5_src 0 {vdd*0}
rtmo5 tmo5_src tmo5 1k
vtmo6 tmo6_src 0 {vdd*0}
rtmo6 tmo6_src tmo6 1k
vtmo7 tmo7_src 0 {vdd*0}
rtmo7 tmo7_src tmo7 1k

.save i(vamm) v(xdut.cath_a) v(xdut.anod_a)
.tran 10n 120u 0 100n
.control
run
set worst_imbalance = 0
set worst_weight = 0
set bits_done = 0
meas tran i_lsb avg i(vamm) from=24.8u to=26.8u
foreach k 1 2 3 4 5 6
  meas tran t_cath when v(xdut.cath_a)=0.9 rise=$k
  meas tran t_anod when v(xdut.anod_a)=0.9 rise=$k
  let t_next = t_cath + 14u
  meas tran q_cath integ i(vamm) from=$&t_cath to=$&t_anod
  meas tran q_anod integ i(vamm) from=$&t_anod to=$&t_next
  let t_mid0 = t_cath + 1u
  let t_mid1 = t_cath + 3u
  meas tran i_main avg i(vamm) from=$&t_mid0 to=$&t_mid1
  let imbalance = abs(100*(q_anod + q_cath)/(-q_cath))
  let weight = 2^($k - 1)
  let weight_error = abs(100*(i_main/(weight*i_lsb) - 1))
  print imbalance weight_error
  if imbalance > $worst_imbalance
    set worst_imbalance = "$&imbalance"
  end
  if weight_error > $worst_weight
    set worst_weight = "$&weight_error"
  end
  let count = $bits_done + 1 + 0*imbalance + 0*weight_error
  set bits_done = "$&count"
end
if $bits_done = 6
  let bit_imbalance_max_pct = $worst_imbalance
  let bit_weight_error_max_pct = $worst_weight
  print bit_imbalance_max_pct bit_weight_error_max_pct
end
quit
.endc
.end
