Bias block start-up from slow and fast VDD ramps
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/drocal_bias.spice
.param vdd=1.8 vhv=5.0

* SUPPLIES
* VDD stays absent for 5 us with VHV up, then ramps in 1 us on one copy and in
* 100 us on the other.
vhv vhv 0 {vhv}
vdd_fast vdd_fast 0 pwl(0 0 5u 0 6u {vdd})
vdd_slow vdd_slow 0 pwl(0 0 5u 0 105u {vdd})

* FAST RAMP
xfast vdd_fast 0 vhv vref_fast dump_fast iref_n_fast icas_n_fast iref_p_fast icas_p_fast ib_ota_fast ib_cmp_fast drocal_bias
vm_iref_n_fast iref_n_fast diode_n_fast 0
xload_iref_n_fast diode_n_fast diode_n_fast 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
vm_icas_n_fast icas_n_fast diode_cn_fast 0
xload_icas_n_fast diode_cn_fast diode_cn_fast 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
vm_iref_p_fast diode_p_fast iref_p_fast 0
xload_iref_p_fast diode_p_fast diode_p_fast vhv vhv sky130_fd_pr__pfet_g5v0d10v5 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
vm_icas_p_fast diode_cp_fast icas_p_fast 0
xload_icas_p_fast diode_cp_fast diode_cp_fast vhv vhv sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_ota_fast ib_ota_fast ib_ota_fast vdd_fast vdd_fast sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_cmp_fast ib_cmp_fast ib_cmp_fast vdd_fast vdd_fast sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
cwire_vref_fast vref_fast 0 3p
cload_dump_fast dump_fast 0 2p

* SLOW RAMP
xslow vdd_slow 0 vhv vref_slow dump_slow iref_n_slow icas_n_slow iref_p_slow icas_p_slow ib_ota_slow ib_cmp_slow drocal_bias
vm_iref_n_slow iref_n_slow diode_n_slow 0
xload_iref_n_slow diode_n_slow diode_n_slow 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
xload_icas_n_slow icas_n_slow icas_n_slow 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_iref_p_slow iref_p_slow iref_p_slow vhv vhv sky130_fd_pr__pfet_g5v0d10v5 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
xload_icas_p_slow icas_p_slow icas_p_slow vhv vhv sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_ota_slow ib_ota_slow ib_ota_slow vdd_slow vdd_slow sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_cmp_slow ib_cmp_slow ib_cmp_slow vdd_slow vdd_slow sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
cwire_vref_slow vref_slow 0 3p
cload_dump_slow dump_slow 0 2p

.tran 50n 126u

* VHV UP, VDD ABSENT
.meas tran hv_off_na max par('1e9*(abs(i(vm_iref_n_fast))+abs(i(vm_icas_n_fast))+abs(i(vm_iref_p_fast))+abs(i(vm_icas_p_fast)))') from=1u to=5u

* REFERENCE 20 US AFTER EACH RAMP
* Averaged over 1 us because trapezoidal integration leaves a small point-to-point
* ringing on the ammeter currents.
.meas tran iref_n_1us_ua avg par('i(vm_iref_n_fast)*1e6') from=25u to=26u
.meas tran iref_n_100us_ua avg par('i(vm_iref_n_slow)*1e6') from=124u to=125u
.meas tran started param='min(iref_n_1us_ua, iref_n_100us_ua) >= 0.5*3.968 ? 1 : 0'

.end
