Integrator phase margin, reset and integrating loops
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/drocal_integrator.spice
.include ../spice/drocal_th.spice
.include ../spice/drocal_comp.spice
.param vdd=1.8 vhv=5.0

* SUPPLY
VDD vdd 0 {vdd}

* BIAS
* Ideal 2 uA sinks stand for drocal_bias
IBR ibr 0 2u
IBS ibs 0 2u
IBT ibt 0 2u
ICR icr 0 2u
ICS ics 0 2u
ICT ict 0 2u

* LOOP GAIN
* The ac source sits on VREF, and the loop gain is taken as v(SUM) / (v(VREF) - v(SUM)),
* the fed-back signal over the error. Both loops close inside the cell, so no wire
* can be cut. A copy with the inverting gate cut agreed within 1 degree at tt.
VREFR refr 0 dc 0.6 ac 1
VREFS refs 0 dc 0.6 ac 1
VREFT reft 0 dc 0.6 ac 1

* RESET LOOP
* Reset closed, hold tracking
XINTR vdd 0 sumr vxr refr ibr vdd 0 drocal_integrator
XTHR vdd 0 azr vhr sumr vdd 0 drocal_th
XCMPR vdd 0 vxr vhr azr icr 0 stopr drocal_comp
CSUMR sumr 0 1p
CSTOPR stopr 0 10f

* INTEGRATING LOOP AT THE START
* Reset open, hold still tracking. The inductor and source hold VX at DC only.
XINTS vdd 0 sums vxs refs ibs 0 vdd drocal_integrator
XTHS vdd 0 azs vhs sums vdd 0 drocal_th
XCMPS vdd 0 vxs vhs azs ics 0 stops drocal_comp
CSUMS sums 0 1p
CSTOPS stops 0 10f
LDCS vxs dcs 1e9
VDCS dcs sums 0

* INTEGRATING LOOP AT THE TOP OF THE SWING
* VX at VDD - 0.2 V, hold open
XINTT vdd 0 sumt vxt reft ibt 0 vdd drocal_integrator
XTHT vdd 0 azt vht sumt 0 vdd drocal_th
XCMPT vdd 0 vxt vht azt ict 0 stopt drocal_comp
CSUMT sumt 0 1p
CSTOPT stopt 0 10f
LDCT vxt dct 1e9
VDCT dct sumt {vdd-0.8}
* Stands for the charge on the hold capacitor, so VH has a DC level
RVHT vht reft 1e12

.control
op
echo "op_vx_reset_v = $&v(vxr)"
echo "op_sum_reset_v = $&v(sumr)"
echo "op_vx_start_v = $&v(vxs)"
echo "op_sum_start_v = $&v(sums)"
echo "op_vx_top_v = $&v(vxt)"
echo "op_sum_top_v = $&v(sumt)"

ac dec 50 1k 1g
let loop_reset = v(sumr)/(v(refr)-v(sumr))
let loop_start = v(sums)/(v(refs)-v(sums))
let loop_top = v(sumt)/(v(reft)-v(sumt))
let gain_reset = db(loop_reset)
let gain_start = db(loop_start)
let gain_top = db(loop_top)
let margin_reset = 180+cph(loop_reset)*180/pi
let margin_start = 180+cph(loop_start)*180/pi
let margin_top = 180+cph(loop_top)*180/pi

meas ac ugf_reset when gain_reset=0 fall=1
meas ac ugf_start when gain_start=0 fall=1
meas ac ugf_top when gain_top=0 fall=1
meas ac pm_reset find margin_reset at=ugf_reset
meas ac pm_start find margin_start at=ugf_start
meas ac pm_top find margin_top at=ugf_top
meas ac dc_gain_top_db find gain_top at=1k

let pm_int = min(pm_start, pm_top)
let ugf_int = ugf_start
if pm_top < pm_start
  let ugf_int = ugf_top
end
let phase_margin = min(pm_reset, pm_int)
let ugf_reset_mhz = ugf_reset/1e6
let ugf_int_mhz = ugf_int/1e6
echo "pm_reset_deg = $&pm_reset"
echo "pm_int_deg = $&pm_int"
echo "ugf_reset_mhz = $&ugf_reset_mhz"
echo "ugf_int_mhz = $&ugf_int_mhz"
echo "phase_margin_deg = $&phase_margin"
.endc

.end
