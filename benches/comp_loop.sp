Comparator offset-storage loop gain and phase margin
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/drocal_comp.spice
.param vdd=1.8 vhv=5.0

* SUPPLY AND BIAS
VDD vdd 0 {vdd}
IBS ibs 0 2u

* LOOP
* The loop is cut at AZ: a source holds AZ, and its current would charge the hold
* capacitor (3.9 pF and 40 fF of VH) through the closed hold switch, whose resistance
* (about 20 kOhm) adds no pole to a current into a capacitor. VH carries the ac drive,
* set at the DC level where AZ carries no current.
VX vx 0 0.6
VH vh 0 dc 0.6 ac 1
VAZ az 0 0.6
XCMP vdd 0 vx vh az ibs 0 stop drocal_comp
CSTOP stop 0 10f

.control
dc vh 0.58 0.62 0.00002
meas dc vbal when i(vaz)=0
alter vh dc=$&vbal
ac dec 40 1k 1g
let loop = -i(vaz)/j(2*pi*frequency*3.94e-12)
let loop_db = db(loop)
let loop_ph = 180+cph(loop)*180/pi
meas ac ugf when loop_db=0 fall=1
meas ac pm find loop_ph at=ugf
let loop_pm_deg = pm
let gmag = mag(i(vaz))
meas ac gm_loop find gmag at=1k
let loop_ugf_mhz = ugf/1e6
let loop_gm_us = gm_loop*1e6
echo "loop_ugf_mhz = $&loop_ugf_mhz"
echo "loop_gm_us = $&loop_gm_us"
echo "loop_pm_deg = $&loop_pm_deg"
.endc

.end
