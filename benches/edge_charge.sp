Output stage charge into SUM at one steering edge
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/drocal_outstage.spice
.param vdd=1.8 vhv=5.0

* SUPPLIES, BIAS AND HELD NODES
vhv vhv 0 {vhv}
vdd vdd 0 {vdd}
irefn vhv iref_n 3.968u
icasn vhv icas_n 2u
irefp iref_p 0 3.968u
icasp icas_p 0 2u
vsum sum 0 0.6
vdump dump 0 0.6

* ELECTRODE
rt elec e1 1k
re e1 e2 10k
ce e1 e2 100n
rb e2 e3 100
vmid e3 0 {vhv/2}

* CONTROLS
* bit 5 alone at 2 us (sink) and 18 us (source), the whole code at 10 us and 26 us;
* SRCH follows SRC by 5 ns
vsnk5 snk5_d 0 pwl(0 0 2000n 0 2005n {vdd} 6000n {vdd} 6005n 0 10000n 0 10005n {vdd} 14000n {vdd} 14005n 0)
vsnkb5 snkb5_d 0 pwl(0 {vdd} 2000n {vdd} 2005n 0 6000n 0 6005n {vdd} 10000n {vdd} 10005n 0 14000n 0 14005n {vdd})
vsnk snk_d 0 pwl(0 0 10000n 0 10005n {vdd} 14000n {vdd} 14005n 0)
vsnkb snkb_d 0 pwl(0 {vdd} 10000n {vdd} 10005n 0 14000n 0 14005n {vdd})
vsrc5 src5_d 0 pwl(0 0 18000n 0 18005n {vdd} 22000n {vdd} 22005n 0 26000n 0 26005n {vdd} 30000n {vdd} 30005n 0)
vsrcb5 srcb5_d 0 pwl(0 {vdd} 18000n {vdd} 18005n 0 22000n 0 22005n {vdd} 26000n {vdd} 26005n 0 30000n 0 30005n {vdd})
vsrc src_d 0 pwl(0 0 26000n 0 26005n {vdd} 30000n {vdd} 30005n 0)
vsrcb srcb_d 0 pwl(0 {vdd} 26000n {vdd} 26005n 0 30000n 0 30005n {vdd})
vsrch5 srch5_d 0 pwl(0 0 18005n 0 18010n {vhv} 22005n {vhv} 22010n 0 26005n 0 26010n {vhv} 30005n {vhv} 30010n 0)
vsrchb5 srchb5_d 0 pwl(0 {vhv} 18005n {vhv} 18010n 0 22005n 0 22010n {vhv} 26005n {vhv} 26010n 0 30005n 0 30010n {vhv})
vsrch srch_d 0 pwl(0 0 26005n 0 26010n {vhv} 30005n {vhv} 30010n 0)
vsrchb srchb_d 0 pwl(0 {vhv} 26005n {vhv} 26010n 0 30005n 0 30010n {vhv})
rsnk0 snk_d snk0 1k
rsnk1 snk_d snk1 1k
rsnk2 snk_d snk2 1k
rsnk3 snk_d snk3 1k
rsnk4 snk_d snk4 1k
rsnk5 snk5_d snk5 1k
rsnkb0 snkb_d snkb0 1k
rsnkb1 snkb_d snkb1 1k
rsnkb2 snkb_d snkb2 1k
rsnkb3 snkb_d snkb3 1k
rsnkb4 snkb_d snkb4 1k
rsnkb5 snkb5_d snkb5 1k
rsrc0 src_d src0 1k
rsrc1 src_d src1 1k
rsrc2 src_d src2 1k
rsrc3 src_d src3 1k
rsrc4 src_d src4 1k
rsrc5 src5_d src5 1k
rsrcb0 srcb_d srcb0 1k
rsrcb1 srcb_d srcb1 1k
rsrcb2 srcb_d srcb2 1k
rsrcb3 srcb_d srcb3 1k
rsrcb4 srcb_d srcb4 1k
rsrcb5 srcb5_d srcb5 1k
rsrch0 srch_d srch0 1k
rsrch1 srch_d srch1 1k
rsrch2 srch_d srch2 1k
rsrch3 srch_d srch3 1k
rsrch4 srch_d srch4 1k
rsrch5 srch5_d srch5 1k
rsrchb0 srchb_d srchb0 1k
rsrchb1 srchb_d srchb1 1k
rsrchb2 srchb_d srchb2 1k
rsrchb3 srchb_d srchb3 1k
rsrchb4 srchb_d srchb4 1k
rsrchb5 srchb5_d srchb5 1k

xstage vhv vdd 0 elec sum dump iref_n icas_n iref_p icas_p
+ snk0 snk1 snk2 snk3 snk4 snk5 snkb0 snkb1 snkb2 snkb3 snkb4 snkb5
+ src0 src1 src2 src3 src4 src5 srcb0 srcb1 srcb2 srcb3 srcb4 srcb5
+ srch0 srch1 srch2 srch3 srch4 srch5 srchb0 srchb1 srchb2 srchb3 srchb4 srchb5 0 drocal_outstage

.save i(vsum)
.tran 10n 34u

* For each edge: the charge from 0.1 us before it to 2 us after it, less the
* replica current held before and after.
.meas tran pre_sink5_on avg i(vsum) from=1.4u to=1.9u
.meas tran post_sink5_on avg i(vsum) from=4u to=4.5u
.meas tran total_sink5_on integ i(vsum) from=1.9u to=4u
.meas tran q_sink5_on_fc param='1e15*(total_sink5_on-pre_sink5_on*0.1u-post_sink5_on*2u)'
.meas tran pre_sink5_off avg i(vsum) from=5.4u to=5.9u
.meas tran post_sink5_off avg i(vsum) from=8u to=8.5u
.meas tran total_sink5_off integ i(vsum) from=5.9u to=8u
.meas tran q_sink5_off_fc param='1e15*(total_sink5_off-pre_sink5_off*0.1u-post_sink5_off*2u)'
.meas tran pre_sink_all_on avg i(vsum) from=9.4u to=9.9u
.meas tran post_sink_all_on avg i(vsum) from=12u to=12.5u
.meas tran total_sink_all_on integ i(vsum) from=9.9u to=12u
.meas tran q_sink_all_on_fc param='1e15*(total_sink_all_on-pre_sink_all_on*0.1u-post_sink_all_on*2u)'
.meas tran pre_sink_all_off avg i(vsum) from=13.4u to=13.9u
.meas tran post_sink_all_off avg i(vsum) from=16u to=16.5u
.meas tran total_sink_all_off integ i(vsum) from=13.9u to=16u
.meas tran q_sink_all_off_fc param='1e15*(total_sink_all_off-pre_sink_all_off*0.1u-post_sink_all_off*2u)'
.meas tran pre_src5_on avg i(vsum) from=17.4u to=17.9u
.meas tran post_src5_on avg i(vsum) from=20u to=20.5u
.meas tran total_src5_on integ i(vsum) from=17.9u to=20u
.meas tran q_src5_on_fc param='1e15*(total_src5_on-pre_src5_on*0.1u-post_src5_on*2u)'
.meas tran pre_src5_off avg i(vsum) from=21.4u to=21.9u
.meas tran post_src5_off avg i(vsum) from=24u to=24.5u
.meas tran total_src5_off integ i(vsum) from=21.9u to=24u
.meas tran q_src5_off_fc param='1e15*(total_src5_off-pre_src5_off*0.1u-post_src5_off*2u)'
.meas tran pre_src_all_on avg i(vsum) from=25.4u to=25.9u
.meas tran post_src_all_on avg i(vsum) from=28u to=28.5u
.meas tran total_src_all_on integ i(vsum) from=25.9u to=28u
.meas tran q_src_all_on_fc param='1e15*(total_src_all_on-pre_src_all_on*0.1u-post_src_all_on*2u)'
.meas tran pre_src_all_off avg i(vsum) from=29.4u to=29.9u
.meas tran post_src_all_off avg i(vsum) from=32u to=32.5u
.meas tran total_src_all_off integ i(vsum) from=29.9u to=32u
.meas tran q_src_all_off_fc param='1e15*(total_src_all_off-pre_src_all_off*0.1u-post_src_all_off*2u)'

.meas tran q_most param='max(q_sink5_on_fc,max(q_sink5_off_fc,max(q_sink_all_on_fc,max(q_sink_all_off_fc,max(q_src5_on_fc,max(q_src5_off_fc,max(q_src_all_on_fc,q_src_all_off_fc)))))))'
.meas tran q_least param='min(q_sink5_on_fc,min(q_sink5_off_fc,min(q_sink_all_on_fc,min(q_sink_all_off_fc,min(q_src5_on_fc,min(q_src5_off_fc,min(q_src_all_on_fc,q_src_all_off_fc)))))))'
.meas tran edge_charge_fc param='q_most+q_least > 0 ? q_most : q_least'
.meas tran edge_charge_abs_fc param='abs(edge_charge_fc)'
.end
