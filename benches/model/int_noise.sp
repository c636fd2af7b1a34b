Integrator OTA noise at SUM with the reset closed, and one integrating MIM unit
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../spice/drocal_integrator.spice
.param vdd=1.8 vhv=5.0

VDD vdd 0 {vdd}
IBO ibo 0 2u
VREF vref 0 dc 0.6 ac 1
VRST rst 0 {vdd}
VRSTB rstb 0 0
CSUM sum 0 2p
XI vdd 0 sum vx vref ibo rst rstb drocal_integrator

* One 30 um x 30 um unit of the integrating capacitor, read at 1 MHz
VUNIT unit 0 dc 0.6 ac 1
XUNIT unit 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30

.noise v(sum) vref dec 10 1k 1g
.control
run
setplot noise1
print frequency onoise_spectrum
ac lin 1 1meg 1meg
let mim_unit_pf = -imag(i(vunit))/(2*pi*1e6)*1e12
print mim_unit_pf
quit
.endc
.end
