Output stage full-scale droop over 50 us into the electrode model
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/drocal_bias.spice
.include ../spice/drocal_core.spice
.param vdd=1.8 vhv=5.0

* SUPPLIES
vhv vhv 0 {vhv}
vdd vdd 0 {vdd}

* Each core drives one leg at full scale. Its integrator stays in reset with the hold
* tracking, so SUM sits at VREF through the OTA and the replica current returns there.

* SINKING CORE
xbias_sink vdd 0 vhv vref_sink dump_sink iref_n_sink icas_n_sink iref_p_sink icas_p_sink ib_ota_sink ib_cmp_sink drocal_bias
* electrode, discharged at the start
vpin_sink elec_pin_sink elec_sink 0
rt_sink elec_sink e1_sink 1k
re_sink e1_sink e2_sink 10k
ce_sink e1_sink e2_sink 100n
rb_sink e2_sink e3_sink 100
vmid_sink e3_sink 0 {vhv/2}
vsnk_sink snk_sink_d 0 pwl(0 0 1000n 0 1005n {vdd} 51000n {vdd} 51005n 0)
rsnk0_sink snk_sink_d snk0_sink 1k
rsnk1_sink snk_sink_d snk1_sink 1k
rsnk2_sink snk_sink_d snk2_sink 1k
rsnk3_sink snk_sink_d snk3_sink 1k
rsnk4_sink snk_sink_d snk4_sink 1k
rsnk5_sink snk_sink_d snk5_sink 1k
vsnkb_sink snkb_sink_d 0 pwl(0 {vdd} 1000n {vdd} 1005n 0 51000n 0 51005n {vdd})
rsnkb0_sink snkb_sink_d snkb0_sink 1k
rsnkb1_sink snkb_sink_d snkb1_sink 1k
rsnkb2_sink snkb_sink_d snkb2_sink 1k
rsnkb3_sink snkb_sink_d snkb3_sink 1k
rsnkb4_sink snkb_sink_d snkb4_sink 1k
rsnkb5_sink snkb_sink_d snkb5_sink 1k
vsrc_sink src_sink_d 0 0
rsrc0_sink src_sink_d src0_sink 1k
rsrc1_sink src_sink_d src1_sink 1k
rsrc2_sink src_sink_d src2_sink 1k
rsrc3_sink src_sink_d src3_sink 1k
rsrc4_sink src_sink_d src4_sink 1k
rsrc5_sink src_sink_d src5_sink 1k
vsrcb_sink srcb_sink_d 0 {vdd}
rsrcb0_sink srcb_sink_d srcb0_sink 1k
rsrcb1_sink srcb_sink_d srcb1_sink 1k
rsrcb2_sink srcb_sink_d srcb2_sink 1k
rsrcb3_sink srcb_sink_d srcb3_sink 1k
rsrcb4_sink srcb_sink_d srcb4_sink 1k
rsrcb5_sink srcb_sink_d srcb5_sink 1k
vsrch_sink srch_sink_d 0 0
rsrch0_sink srch_sink_d srch0_sink 1k
rsrch1_sink srch_sink_d srch1_sink 1k
rsrch2_sink srch_sink_d srch2_sink 1k
rsrch3_sink srch_sink_d srch3_sink 1k
rsrch4_sink srch_sink_d srch4_sink 1k
rsrch5_sink srch_sink_d srch5_sink 1k
vsrchb_sink srchb_sink_d 0 {vhv}
rsrchb0_sink srchb_sink_d srchb0_sink 1k
rsrchb1_sink srchb_sink_d srchb1_sink 1k
rsrchb2_sink srchb_sink_d srchb2_sink 1k
rsrchb3_sink srchb_sink_d srchb3_sink 1k
rsrchb4_sink srchb_sink_d srchb4_sink 1k
rsrchb5_sink srchb_sink_d srchb5_sink 1k
xsink vdd 0 vhv elec_pin_sink dump_sink vref_sink iref_n_sink icas_n_sink iref_p_sink icas_p_sink ib_ota_sink ib_cmp_sink
+ snk0_sink snk1_sink snk2_sink snk3_sink snk4_sink snk5_sink snkb0_sink snkb1_sink snkb2_sink snkb3_sink snkb4_sink snkb5_sink
+ src0_sink src1_sink src2_sink src3_sink src4_sink src5_sink srcb0_sink srcb1_sink srcb2_sink srcb3_sink srcb4_sink srcb5_sink
+ srch0_sink srch1_sink srch2_sink srch3_sink srch4_sink srch5_sink srchb0_sink srchb1_sink srchb2_sink srchb3_sink srchb4_sink srchb5_sink
+ vdd 0 vdd 0 0 stop_sink 0 drocal_core

* SOURCING CORE
xbias_source vdd 0 vhv vref_source dump_source iref_n_source icas_n_source iref_p_source icas_p_source ib_ota_source ib_cmp_source drocal_bias
* electrode, discharged at the start
vpin_source elec_pin_source elec_source 0
rt_source elec_source e1_source 1k
re_source e1_source e2_source 10k
ce_source e1_source e2_source 100n
rb_source e2_source e3_source 100
vmid_source e3_source 0 {vhv/2}
vsnk_source snk_source_d 0 0
rsnk0_source snk_source_d snk0_source 1k
rsnk1_source snk_source_d snk1_source 1k
rsnk2_source snk_source_d snk2_source 1k
rsnk3_source snk_source_d snk3_source 1k
rsnk4_source snk_source_d snk4_source 1k
rsnk5_source snk_source_d snk5_source 1k
vsnkb_source snkb_source_d 0 {vdd}
rsnkb0_source snkb_source_d snkb0_source 1k
rsnkb1_source snkb_source_d snkb1_source 1k
rsnkb2_source snkb_source_d snkb2_source 1k
rsnkb3_source snkb_source_d snkb3_source 1k
rsnkb4_source snkb_source_d snkb4_source 1k
rsnkb5_source snkb_source_d snkb5_source 1k
vsrc_source src_source_d 0 pwl(0 0 1000n 0 1005n {vdd} 51000n {vdd} 51005n 0)
rsrc0_source src_source_d src0_source 1k
rsrc1_source src_source_d src1_source 1k
rsrc2_source src_source_d src2_source 1k
rsrc3_source src_source_d src3_source 1k
rsrc4_source src_source_d src4_source 1k
rsrc5_source src_source_d src5_source 1k
vsrcb_source srcb_source_d 0 pwl(0 {vdd} 1000n {vdd} 1005n 0 51000n 0 51005n {vdd})
rsrcb0_source srcb_source_d srcb0_source 1k
rsrcb1_source srcb_source_d srcb1_source 1k
rsrcb2_source srcb_source_d srcb2_source 1k
rsrcb3_source srcb_source_d srcb3_source 1k
rsrcb4_source srcb_source_d srcb4_source 1k
rsrcb5_source srcb_source_d srcb5_source 1k
vsrch_source srch_source_d 0 pwl(0 0 1005n 0 1010n {vhv} 51005n {vhv} 51010n 0)
rsrch0_source srch_source_d srch0_source 1k
rsrch1_source srch_source_d srch1_source 1k
rsrch2_source srch_source_d srch2_source 1k
rsrch3_source srch_source_d srch3_source 1k
rsrch4_source srch_source_d srch4_source 1k
rsrch5_source srch_source_d srch5_source 1k
vsrchb_source srchb_source_d 0 pwl(0 {vhv} 1005n {vhv} 1010n 0 51005n 0 51010n {vhv})
rsrchb0_source srchb_source_d srchb0_source 1k
rsrchb1_source srchb_source_d srchb1_source 1k
rsrchb2_source srchb_source_d srchb2_source 1k
rsrchb3_source srchb_source_d srchb3_source 1k
rsrchb4_source srchb_source_d srchb4_source 1k
rsrchb5_source srchb_source_d srchb5_source 1k
xsource vdd 0 vhv elec_pin_source dump_source vref_source iref_n_source icas_n_source iref_p_source icas_p_source ib_ota_source ib_cmp_source
+ snk0_source snk1_source snk2_source snk3_source snk4_source snk5_source snkb0_source snkb1_source snkb2_source snkb3_source snkb4_source snkb5_source
+ src0_source src1_source src2_source src3_source src4_source src5_source srcb0_source srcb1_source srcb2_source srcb3_source srcb4_source srcb5_source
+ srch0_source srch1_source srch2_source srch3_source srch4_source srch5_source srchb0_source srchb1_source srchb2_source srchb3_source srchb4_source srchb5_source
+ vdd 0 vdd 0 0 stop_source 0 drocal_core

* COMPLIANCE CORES
* Both legs on from the operating point, ELEC ramped 20 mV/us from 1.05 V to 0.1 V of
* headroom, slowly enough that the leg's drain capacitance draws under a nanoampere.

* sink
xbias_sink_ramp vdd 0 vhv vref_sink_ramp dump_sink_ramp iref_n_sink_ramp icas_n_sink_ramp iref_p_sink_ramp icas_p_sink_ramp ib_ota_sink_ramp ib_cmp_sink_ramp drocal_bias
vforce_sink_ramp elec_sink_ramp 0 pwl(0 1.05 3u 1.05 51u 0.1)
vpin_sink_ramp elec_pin_sink_ramp elec_sink_ramp 0
vsnk_sink_ramp snk_sink_ramp_d 0 {vdd}
rsnk0_sink_ramp snk_sink_ramp_d snk0_sink_ramp 1k
rsnk1_sink_ramp snk_sink_ramp_d snk1_sink_ramp 1k
rsnk2_sink_ramp snk_sink_ramp_d snk2_sink_ramp 1k
rsnk3_sink_ramp snk_sink_ramp_d snk3_sink_ramp 1k
rsnk4_sink_ramp snk_sink_ramp_d snk4_sink_ramp 1k
rsnk5_sink_ramp snk_sink_ramp_d snk5_sink_ramp 1k
vsnkb_sink_ramp snkb_sink_ramp_d 0 0
rsnkb0_sink_ramp snkb_sink_ramp_d snkb0_sink_ramp 1k
rsnkb1_sink_ramp snkb_sink_ramp_d snkb1_sink_ramp 1k
rsnkb2_sink_ramp snkb_sink_ramp_d snkb2_sink_ramp 1k
rsnkb3_sink_ramp snkb_sink_ramp_d snkb3_sink_ramp 1k
rsnkb4_sink_ramp snkb_sink_ramp_d snkb4_sink_ramp 1k
rsnkb5_sink_ramp snkb_sink_ramp_d snkb5_sink_ramp 1k
vsrc_sink_ramp src_sink_ramp_d 0 0
rsrc0_sink_ramp src_sink_ramp_d src0_sink_ramp 1k
rsrc1_sink_ramp src_sink_ramp_d src1_sink_ramp 1k
rsrc2_sink_ramp src_sink_ramp_d src2_sink_ramp 1k
rsrc3_sink_ramp src_sink_ramp_d src3_sink_ramp 1k
rsrc4_sink_ramp src_sink_ramp_d src4_sink_ramp 1k
rsrc5_sink_ramp src_sink_ramp_d src5_sink_ramp 1k
vsrcb_sink_ramp srcb_sink_ramp_d 0 {vdd}
rsrcb0_sink_ramp srcb_sink_ramp_d srcb0_sink_ramp 1k
rsrcb1_sink_ramp srcb_sink_ramp_d srcb1_sink_ramp 1k
rsrcb2_sink_ramp srcb_sink_ramp_d srcb2_sink_ramp 1k
rsrcb3_sink_ramp srcb_sink_ramp_d srcb3_sink_ramp 1k
rsrcb4_sink_ramp srcb_sink_ramp_d srcb4_sink_ramp 1k
rsrcb5_sink_ramp srcb_sink_ramp_d srcb5_sink_ramp 1k
vsrch_sink_ramp srch_sink_ramp_d 0 0
rsrch0_sink_ramp srch_sink_ramp_d srch0_sink_ramp 1k
rsrch1_sink_ramp srch_sink_ramp_d srch1_sink_ramp 1k
rsrch2_sink_ramp srch_sink_ramp_d srch2_sink_ramp 1k
rsrch3_sink_ramp srch_sink_ramp_d srch3_sink_ramp 1k
rsrch4_sink_ramp srch_sink_ramp_d srch4_sink_ramp 1k
rsrch5_sink_ramp srch_sink_ramp_d srch5_sink_ramp 1k
vsrchb_sink_ramp srchb_sink_ramp_d 0 {vhv}
rsrchb0_sink_ramp srchb_sink_ramp_d srchb0_sink_ramp 1k
rsrchb1_sink_ramp srchb_sink_ramp_d srchb1_sink_ramp 1k
rsrchb2_sink_ramp srchb_sink_ramp_d srchb2_sink_ramp 1k
rsrchb3_sink_ramp srchb_sink_ramp_d srchb3_sink_ramp 1k
rsrchb4_sink_ramp srchb_sink_ramp_d srchb4_sink_ramp 1k
rsrchb5_sink_ramp srchb_sink_ramp_d srchb5_sink_ramp 1k
xsink_ramp vdd 0 vhv elec_pin_sink_ramp dump_sink_ramp vref_sink_ramp iref_n_sink_ramp icas_n_sink_ramp iref_p_sink_ramp icas_p_sink_ramp ib_ota_sink_ramp ib_cmp_sink_ramp
+ snk0_sink_ramp snk1_sink_ramp snk2_sink_ramp snk3_sink_ramp snk4_sink_ramp snk5_sink_ramp snkb0_sink_ramp snkb1_sink_ramp snkb2_sink_ramp snkb3_sink_ramp snkb4_sink_ramp snkb5_sink_ramp
+ src0_sink_ramp src1_sink_ramp src2_sink_ramp src3_sink_ramp src4_sink_ramp src5_sink_ramp srcb0_sink_ramp srcb1_sink_ramp srcb2_sink_ramp srcb3_sink_ramp srcb4_sink_ramp srcb5_sink_ramp
+ srch0_sink_ramp srch1_sink_ramp srch2_sink_ramp srch3_sink_ramp srch4_sink_ramp srch5_sink_ramp srchb0_sink_ramp srchb1_sink_ramp srchb2_sink_ramp srchb3_sink_ramp srchb4_sink_ramp srchb5_sink_ramp
+ vdd 0 vdd 0 0 stop_sink_ramp 0 drocal_core

* source
xbias_source_ramp vdd 0 vhv vref_source_ramp dump_source_ramp iref_n_source_ramp icas_n_source_ramp iref_p_source_ramp icas_p_source_ramp ib_ota_source_ramp ib_cmp_source_ramp drocal_bias
vforce_source_ramp elec_source_ramp 0 pwl(0 {vhv-1.05} 3u {vhv-1.05} 51u {vhv-0.1})
vpin_source_ramp elec_pin_source_ramp elec_source_ramp 0
vsnk_source_ramp snk_source_ramp_d 0 0
rsnk0_source_ramp snk_source_ramp_d snk0_source_ramp 1k
rsnk1_source_ramp snk_source_ramp_d snk1_source_ramp 1k
rsnk2_source_ramp snk_source_ramp_d snk2_source_ramp 1k
rsnk3_source_ramp snk_source_ramp_d snk3_source_ramp 1k
rsnk4_source_ramp snk_source_ramp_d snk4_source_ramp 1k
rsnk5_source_ramp snk_source_ramp_d snk5_source_ramp 1k
vsnkb_source_ramp snkb_source_ramp_d 0 {vdd}
rsnkb0_source_ramp snkb_source_ramp_d snkb0_source_ramp 1k
rsnkb1_source_ramp snkb_source_ramp_d snkb1_source_ramp 1k
rsnkb2_source_ramp snkb_source_ramp_d snkb2_source_ramp 1k
rsnkb3_source_ramp snkb_source_ramp_d snkb3_source_ramp 1k
rsnkb4_source_ramp snkb_source_ramp_d snkb4_source_ramp 1k
rsnkb5_source_ramp snkb_source_ramp_d snkb5_source_ramp 1k
vsrc_source_ramp src_source_ramp_d 0 {vdd}
rsrc0_source_ramp src_source_ramp_d src0_source_ramp 1k
rsrc1_source_ramp src_source_ramp_d src1_source_ramp 1k
rsrc2_source_ramp src_source_ramp_d src2_source_ramp 1k
rsrc3_source_ramp src_source_ramp_d src3_source_ramp 1k
rsrc4_source_ramp src_source_ramp_d src4_source_ramp 1k
rsrc5_source_ramp src_source_ramp_d src5_source_ramp 1k
vsrcb_source_ramp srcb_source_ramp_d 0 0
rsrcb0_source_ramp srcb_source_ramp_d srcb0_source_ramp 1k
rsrcb1_source_ramp srcb_source_ramp_d srcb1_source_ramp 1k
rsrcb2_source_ramp srcb_source_ramp_d srcb2_source_ramp 1k
rsrcb3_source_ramp srcb_source_ramp_d srcb3_source_ramp 1k
rsrcb4_source_ramp srcb_source_ramp_d srcb4_source_ramp 1k
rsrcb5_source_ramp srcb_source_ramp_d srcb5_source_ramp 1k
vsrch_source_ramp srch_source_ramp_d 0 {vhv}
rsrch0_source_ramp srch_source_ramp_d srch0_source_ramp 1k
rsrch1_source_ramp srch_source_ramp_d srch1_source_ramp 1k
rsrch2_source_ramp srch_source_ramp_d srch2_source_ramp 1k
rsrch3_source_ramp srch_source_ramp_d srch3_source_ramp 1k
rsrch4_source_ramp srch_source_ramp_d srch4_source_ramp 1k
rsrch5_source_ramp srch_source_ramp_d srch5_source_ramp 1k
vsrchb_source_ramp srchb_source_ramp_d 0 0
rsrchb0_source_ramp srchb_source_ramp_d srchb0_source_ramp 1k
rsrchb1_source_ramp srchb_source_ramp_d srchb1_source_ramp 1k
rsrchb2_source_ramp srchb_source_ramp_d srchb2_source_ramp 1k
rsrchb3_source_ramp srchb_source_ramp_d srchb3_source_ramp 1k
rsrchb4_source_ramp srchb_source_ramp_d srchb4_source_ramp 1k
rsrchb5_source_ramp srchb_source_ramp_d srchb5_source_ramp 1k
xsource_ramp vdd 0 vhv elec_pin_source_ramp dump_source_ramp vref_source_ramp iref_n_source_ramp icas_n_source_ramp iref_p_source_ramp icas_p_source_ramp ib_ota_source_ramp ib_cmp_source_ramp
+ snk0_source_ramp snk1_source_ramp snk2_source_ramp snk3_source_ramp snk4_source_ramp snk5_source_ramp snkb0_source_ramp snkb1_source_ramp snkb2_source_ramp snkb3_source_ramp snkb4_source_ramp snkb5_source_ramp
+ src0_source_ramp src1_source_ramp src2_source_ramp src3_source_ramp src4_source_ramp src5_source_ramp srcb0_source_ramp srcb1_source_ramp srcb2_source_ramp srcb3_source_ramp srcb4_source_ramp srcb5_source_ramp
+ srch0_source_ramp srch1_source_ramp srch2_source_ramp srch3_source_ramp srch4_source_ramp srch5_source_ramp srchb0_source_ramp srchb1_source_ramp srchb2_source_ramp srchb3_source_ramp srchb4_source_ramp srchb5_source_ramp
+ vdd 0 vdd 0 0 stop_source_ramp 0 drocal_core

.save i(vpin_sink) i(vpin_source) v(elec_sink) v(elec_source) i(vpin_sink_ramp) i(vpin_source_ramp) v(elec_sink_ramp) v(elec_source_ramp) v(vhv)
.tran 20n 53u

.control
run
let isink = -i(vpin_sink)
let isrc = i(vpin_source)

* DROOP, times from the phase start at 1 us
meas tran isink_2u find isink at=3u
meas tran isink_50u find isink at=51u
meas tran isrc_2u find isrc at=3u
meas tran isrc_50u find isrc at=51u
let droop_sink_pct = 100*abs(isink_2u-isink_50u)/isink_2u
let droop_src_pct = 100*abs(isrc_2u-isrc_50u)/isrc_2u
let droop_pct = max(droop_sink_pct,droop_src_pct)

* ELECTRODE HEADROOM
meas tran compliance_sink_v min v(elec_sink) from=1u to=51u
meas tran elec_src_max max v(elec_source) from=1u to=51u
meas tran vhv_level find v(vhv) at=1u
let compliance_src_v = vhv_level-elec_src_max
let compliance_v = min(compliance_sink_v,compliance_src_v)

* TURN-ON OVERSHOOT
* Peak over the first 2 us after each edge against the current at 2 us
meas tran isink_peak max isink from=1u to=3u
meas tran isrc_peak max isrc from=1u to=3u
let overshoot_sink_pct = 100*(isink_peak-isink_2u)/isink_2u
let overshoot_src_pct = 100*(isrc_peak-isrc_2u)/isrc_2u
let overshoot_pct = max(overshoot_sink_pct,overshoot_src_pct)

* COMPLIANCE POINT
* Headroom at which the static current is 1 % below its value at 1 V of headroom
let hsink = v(elec_sink_ramp)
let hsrc = v(vhv)-v(elec_source_ramp)
let iramp_sink = -i(vpin_sink_ramp)
let iramp_src = i(vpin_source_ramp)
meas tran isink_1v find iramp_sink when hsink=1.0
meas tran isrc_1v find iramp_src when hsrc=1.0
let ratio_sink = iramp_sink/isink_1v
let ratio_src = iramp_src/isrc_1v
meas tran hc_sink_v find hsink when ratio_sink=0.99 cross=last
meas tran hc_src_v find hsrc when ratio_src=0.99 cross=last

* Closest approach of the pulse to each rail, less the compliance point
let margin_sink_v = compliance_sink_v-hc_sink_v
let margin_src_v = compliance_src_v-hc_src_v
let compliance_margin_v = min(margin_sink_v,margin_src_v)

echo "droop_sink_pct = $&droop_sink_pct"
echo "droop_src_pct = $&droop_src_pct"
echo "droop_pct = $&droop_pct"
echo "compliance_src_v = $&compliance_src_v"
echo "compliance_v = $&compliance_v"
echo "overshoot_sink_pct = $&overshoot_sink_pct"
echo "overshoot_src_pct = $&overshoot_src_pct"
echo "overshoot_pct = $&overshoot_pct"
echo "margin_sink_v = $&margin_sink_v"
echo "margin_src_v = $&margin_src_v"
echo "compliance_margin_v = $&compliance_margin_v"
quit
.endc
.end
