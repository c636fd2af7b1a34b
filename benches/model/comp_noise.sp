Comparator preamplifier noise at balance
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../spice/drocal_comp.spice
.param vdd=1.8 vhv=5.0

* VX and VH at the stored level, EN low, the storage output held at VH
VDD vdd 0 {vdd}
IBC ibc 0 2u
VX vx 0 dc 0.6 ac 1
VH vh 0 0.6
VAZ az 0 0.6
XC vdd 0 vx vh az ibc 0 stop drocal_comp
CL stop 0 10f

.noise v(xc.a2p,xc.a2n) vx dec 10 1k 1g
.control
run
setplot noise1
print frequency inoise_spectrum
quit
.endc
.end
