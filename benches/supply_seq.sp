Supply sequencing of the channel, both ramp orders and VDD absent
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/drocal_bias.spice
.include ../spice/drocal_core.spice
.include ../spice/drocal_ctl.spice
.include ../spice/drocal_channel.spice
.param vdd=1.8 vhv=5.0
.param code=63 cw=20 ipd=5 tmo=4
.options klu
.param supply_order=1
.param vdd_on={supply_order == 1 ? 40u : 5u} vhv_on={supply_order == 1 ? 5u : 40u}

* SUPPLIES
* Order 1: VHV at 5 us, VDD at 40 us, so VDD is absent from 15 to 40 us.
* Order 2: VDD first, then VHV.
vvdd vdd_src 0 pwl(0 0 {vdd_on} 0 {vdd_on+10u} {vdd})
rvdd vdd_src vdd 0.5
vvhv vhv_src 0 pwl(0 0 {vhv_on} 0 {vhv_on+10u} {vhv})
rvhv vhv_src vhv 0.5

* ELECTRODE MODEL
.include electrode.inc
vmid e_mid 0 pwl(0 0 {vhv_on} 0 {vhv_on+10u} {vhv/2})

* PIN DRIVERS
* RST_N is held low until both supplies are up, as a power-on reset does.
vclk clk_src 0 pulse(0 {vdd} 0.5u 5n 5n 495n 1u)
rclk clk_src clk 1k
vrstn rstn_src 0 pwl(0 0 58u 0 58.005u {vdd})
rrstn rstn_src rst_n 1k
vlow low 0 0
vhigh high 0 {vdd}

xdut vdd 0 vhv elec clk rst_n low low
+ high high high high high high
+ low low high low high low low low
+ high low high low low low low low
+ low low high low low low low low
+ busy stopped timeout refused aw0 aw1 aw2 aw3 aw4 aw5 aw6 aw7
+ drocal_channel

* ELECTRODE CURRENT
* The electrode returns to vhv/2, so while VHV ramps it charges the electrode node's
* capacitance. That current is judged apart, against less than one LSB, and the
* conduction limit holds everywhere else, the VDD ramp and VDD absent included.
belec_abs elec_abs 0 v=abs(i(vamm))

.save i(vamm) v(elec_abs) v(vdd) v(vhv) v(xdut.xcore.sum) v(xdut.dump) v(xdut.xcore.vx) v(xdut.xcore.vh) v(xdut.vref)
+ v(xdut.snk5) v(xdut.src5) v(xdut.srcb5) v(xdut.snkb5)
.tran 20n 62u

.meas tran i_before max v(elec_abs) from=0 to={vhv_on}
.meas tran i_ramp max v(elec_abs) from={vhv_on} to={vhv_on+11u}
.meas tran i_after max v(elec_abs) from={vhv_on+11u} to=62u
.meas tran elec_current_max_ua param='max(i_before, i_after)*1e6'
.meas tran elec_ramp_current_max_ua param='i_ramp*1e6'

* LOW-VOLTAGE NETS
* The nets that join the 1.8 V blocks to the output stage, and VDD. START stays low,
* so the output stage must stay off through both orders.
.meas tran sum_max max v(xdut.xcore.sum)
.meas tran dump_max max v(xdut.dump)
.meas tran vx_max max v(xdut.xcore.vx)
.meas tran vh_max max v(xdut.xcore.vh)
.meas tran vref_max max v(xdut.vref)
.meas tran snk_max max v(xdut.snk5)
.meas tran snkb_max max v(xdut.snkb5)
.meas tran src_max max v(xdut.src5)
.meas tran srcb_max max v(xdut.srcb5)
.meas tran vdd_max max v(vdd)
.meas tran lv_voltage_max_v param='max(max(max(sum_max, dump_max), max(vx_max, vh_max)), max(max(vref_max, snk_max), max(max(snkb_max, src_max), max(srcb_max, vdd_max))))'
.end
