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
