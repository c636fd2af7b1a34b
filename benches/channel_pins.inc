* PIN DRIVERS
.param t_start2=1
vstart start_src 0 pwl(0 0 {t_start} 0 {t_start+5n} {vdd} {t_start+1u} {vdd} {t_start+1.005u} 0
+ {t_start2} 0 {t_start2+5n} {vdd} {t_start2+1u} {vdd} {t_start2+1.005u} 0)
rstart start_src start 1k
.param t_abort=1
vabort abort_src 0 pwl(0 0 {t_abort} 0 {t_abort+5n} {vdd} {t_abort+1u} {vdd} {t_abort+1.005u} 0)
rabort abort_src abort 1k
vcode0 code0_src 0 {vdd*(floor(code/1) - 2*floor(code/2))}
rcode0 code0_src code0 1k
vcode1 code1_src 0 {vdd*(floor(code/2) - 2*floor(code/4))}
rcode1 code1_src code1 1k
vcode2 code2_src 0 {vdd*(floor(code/4) - 2*floor(code/8))}
rcode2 code2_src code2 1k
vcode3 code3_src 0 {vdd*(floor(code/8) - 2*floor(code/16))}
rcode3 code3_src code3 1k
vcode4 code4_src 0 {vdd*(floor(code/16) - 2*floor(code/32))}
rcode4 code4_src code4 1k
vcode5 code5_src 0 {vdd*(floor(code/32) - 2*floor(code/64))}
rcode5 code5_src code5 1k
vcw0 cw0_src 0 {vdd*(floor(cw/1) - 2*floor(cw/2))}
rcw0 cw0_src cw0 1k
vcw1 cw1_src 0 {vdd*(floor(cw/2) - 2*floor(cw/4))}
rcw1 cw1_src cw1 1k
vcw2 cw2_src 0 {vdd*(floor(cw/4) - 2*floor(cw/8))}
rcw2 cw2_src cw2 1k
vcw3 cw3_src 0 {vdd*(floor(cw/8) - 2*floor(cw/16))}
rcw3 cw3_src cw3 1k
vcw4 cw4_src 0 {vdd*(floor(cw/16) - 2*floor(cw/32))}
rcw4 cw4_src cw4 1k
vcw5 cw5_src 0 {vdd*(floor(cw/32) - 2*floor(cw/64))}
rcw5 cw5_src cw5 1k
vcw6 cw6_src 0 {vdd*(floor(cw/64) - 2*floor(cw/128))}
rcw6 cw6_src cw6 1k
vcw7 cw7_src 0 {vdd*(floor(cw/128) - 2*floor(cw/256))}
rcw7 cw7_src cw7 1k
vipd0 ipd0_src 0 {vdd*(floor(ipd/1) - 2*floor(ipd/2))}
ripd0 ipd0_src ipd0 1k
vipd1 ipd1_src 0 {vdd*(floor(ipd/2) - 2*floor(ipd/4))}
ripd1 ipd1_src ipd1 1k
vipd2 ipd2_src 0 {vdd*(floor(ipd/4) - 2*floor(ipd/8))}
ripd2 ipd2_src ipd2 1k
vipd3 ipd3_src 0 {vdd*(floor(ipd/8) - 2*floor(ipd/16))}
ripd3 ipd3_src ipd3 1k
vipd4 ipd4_src 0 {vdd*(floor(ipd/16) - 2*floor(ipd/32))}
ripd4 ipd4_src ipd4 1k
vipd5 ipd5_src 0 {vdd*(floor(ipd/32) - 2*floor(ipd/64))}
ripd5 ipd5_src ipd5 1k
vipd6 ipd6_src 0 {vdd*(floor(ipd/64) - 2*floor(ipd/128))}
ripd6 ipd6_src ipd6 1k
vipd7 ipd7_src 0 {vdd*(floor(ipd/128) - 2*floor(ipd/256))}
ripd7 ipd7_src ipd7 1k
vtmo0 tmo0_src 0 {vdd*(floor(tmo/1) - 2*floor(tmo/2))}
rtmo0 tmo0_src tmo0 1k
vtmo1 tmo1_src 0 {vdd*(floor(tmo/2) - 2*floor(tmo/4))}
rtmo1 tmo1_src tmo1 1k
vtmo2 tmo2_src 0 {vdd*(floor(tmo/4) - 2*floor(tmo/8))}
rtmo2 tmo2_src tmo2 1k
vtmo3 tmo3_src 0 {vdd*(floor(tmo/8) - 2*floor(tmo/16))}
rtmo3 tmo3_src tmo3 1k
vtmo4 tmo4_src 0 {vdd*(floor(tmo/16) - 2*floor(tmo/32))}
rtmo4 tmo4_src tmo4 1k
vtmo5 tmo5_src 0 {vdd*(floor(tmo/32) - 2*floor(tmo/64))}
rtmo5 tmo5_src tmo5 1k
vtmo6 tmo6_src 0 {vdd*(floor(tmo/64) - 2*floor(tmo/128))}
rtmo6 tmo6_src tmo6 1k
vtmo7 tmo7_src 0 {vdd*(floor(tmo/128) - 2*floor(tmo/256))}
rtmo7 tmo7_src tmo7 1k
