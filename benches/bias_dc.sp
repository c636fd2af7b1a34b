Bias block operating point and DUMP step
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/drocal_bias.spice
.param vdd=1.8 vhv=5.0

* SUPPLIES
* VDD ramps from zero so that the start-up path sets the operating point.
vdd vdd 0 pwl(0 0 10u {vdd})
vhv vhv 0 {vhv}
viq vdd vdd_bias 0

xdut vdd_bias 0 vhv vref dump iref_n icas_n iref_p icas_p ib_ota ib_cmp drocal_bias

* OUTPUT STAGE REFERENCE DIODES
vm_iref_n iref_n diode_n 0
xload_iref_n diode_n diode_n 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
vm_icas_n icas_n diode_cn 0
xload_icas_n diode_cn diode_cn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
vm_iref_p diode_p iref_p 0
xload_iref_p diode_p diode_p vhv vhv sky130_fd_pr__pfet_g5v0d10v5 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
vm_icas_p diode_cp icas_p 0
xload_icas_p diode_cp diode_cp vhv vhv sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* INTEGRATOR AND COMPARATOR BIAS DIODES
vm_ib_ota diode_ota ib_ota 0
xload_ib_ota diode_ota diode_ota vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vm_ib_cmp diode_cmp ib_cmp 0
xload_ib_cmp diode_cmp diode_cmp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* VREF AND DUMP LOADS
cwire_vref vref 0 3p
xload_vref 0 vref 0 0 sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
cload_dump dump 0 2p

* DUMP STEPS
* +1.2 uA into DUMP, back to zero, then -1.2 uA, with 10 ns edges.
idump 0 dump pwl(0 0 50u 0 50.01u 1.2u 60u 1.2u 60.01u 0 70u 0 70.01u -1.2u 80u -1.2u 80.01u 0)

.tran 20n 90u

* OPERATING POINT
.meas tran iref_n_ua avg par('i(vm_iref_n)*1e6') from=40u to=49u
.meas tran iref_p_ua avg par('i(vm_iref_p)*1e6') from=40u to=49u
.meas tran icas_n_ua avg par('i(vm_icas_n)*1e6') from=40u to=49u
.meas tran icas_p_ua avg par('i(vm_icas_p)*1e6') from=40u to=49u
.meas tran ib_ota_ua avg par('i(vm_ib_ota)*1e6') from=40u to=49u
.meas tran ib_cmp_ua avg par('i(vm_ib_cmp)*1e6') from=40u to=49u
.meas tran vref_v avg v(vref) from=40u to=49u
.meas tran iq_vdd_ua avg par('i(viq)*1e6') from=40u to=49u
.meas tran fullscale_ma param='0.252*iref_n_ua'

* DUMP MOVEMENT
.meas tran dump_rest_v avg v(dump) from=40u to=49u
.meas tran dump_high_v max v(dump) from=49u to=90u
.meas tran dump_low_v min v(dump) from=49u to=90u
.meas tran dump_step_mv param='1000*max(dump_high_v-dump_rest_v, dump_rest_v-dump_low_v)'

.end
