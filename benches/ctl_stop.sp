Stop path of the control block from STOP to the source switches
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/drocal_ctl.spice
.param vdd=1.8 vhv=5.0

vvdd vdd 0 {vdd}
vvhv vhv 0 {vhv}

* DRIVERS
vanod anod_src 0 pwl(0 0 1u 0 1.005u {vdd} 6u {vdd} 6.005u 0)
ranod anod_src anod 1k
vstop stop_src 0 pwl(0 0 3u 0 3.005u {vdd} 6.2u {vdd} 6.205u 0)
rstop stop_src stop 1k
vlow low 0 0
vhigh high 0 {vdd}

xctl vdd 0 vhv low anod low low high high high high high high stop
+ snk0 snk1 snk2 snk3 snk4 snk5 snkb0 snkb1 snkb2 snkb3 snkb4 snkb5
+ src0 src1 src2 src3 src4 src5 srcb0 srcb1 srcb2 srcb3 srcb4 srcb5
+ srch0 srch1 srch2 srch3 srch4 srch5 srchb0 srchb1 srchb2 srchb3 srchb4 srchb5
+ rst rstb trk trkb en stopped novdd drocal_ctl

* LOADS
* Gate loads of the output stage's switches, estimated
c_src0 src0 0 20f
c_srcb0 srcb0 0 20f
c_src5 src5 0 20f
c_srcb5 srcb5 0 20f
c_srch0 srch0 0 50f
c_srchb0 srchb0 0 50f
c_srch5 srch5 0 50f
c_srchb5 srchb5 0 50f
c_stopped stopped 0 10f

.tran 0.1n 8u 0 0.25n
.meas tran stop_to_src trig v(stop) val={vdd/2} rise=1 targ v(src5) val={vdd/2} fall=1
.meas tran stop_to_src_ns param='stop_to_src*1e9'
.meas tran stop_to_srch trig v(stop) val={vdd/2} rise=1 targ v(srch5) val={vhv/2} fall=1
.meas tran stop_to_srch_ns param='stop_to_srch*1e9'
.meas tran srch_on trig v(anod) val={vdd/2} rise=1 targ v(srch5) val={vhv/2} rise=1
.meas tran srch_on_ns param='srch_on*1e9'
.meas tran stopped_early_max max v(stopped) from=0 to=2.9u
.meas tran stopped_late_v find v(stopped) at=5.9u
.meas tran stopped_after_v find v(stopped) at=7.5u
.end
