Full-scale pulse of 20 us a phase from power-up, START on the first clock taken
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/drocal_bias.spice
.include ../spice/drocal_core.spice
.include ../spice/drocal_ctl.spice
.include ../spice/drocal_channel.spice
.param vdd=1.8 vhv=5.0
.param code=63 cw=20 ipd=5 tmo=4
.param t_rstn=301.7u t_start={t_rstn + 20.5u}
.include channel_pins.inc
.include solver.inc

* SUPPLIES
* Both ramp from zero in 1 us. Nothing is preset: VH starts wherever the ramp leaves it.
vvdd vdd_src 0 pwl(0 0 1u {vdd})
rvdd vdd_src vdd 0.5
vvhv vhv_src 0 pwl(0 0 1u {vhv})
rvhv vhv_src vhv 0.5

* ELECTRODE MODEL
* The return follows VHV, as the electrode's counter electrode would.
.include electrode.inc
vmid e_mid 0 pwl(0 0 1u {vhv/2})

* CLOCK AND RESET
* The power-on reset holds RST_N low for 300 us after the ramp, while the output stage's
* bias and replicas settle; the clock starts two cycles before RST_N rises. Rising edges
* fall at k + 0.5 us, so the 21st after RST_N, the first at which the sequencer takes
* START, is 20.8 us after it.
vclk clk_src 0 pulse(0 {vdd} {t_rstn - 2.2u} 5n 5n 495n 1u)
rclk clk_src clk 1k
vrstn rstn_src 0 pwl(0 0 {t_rstn} 0 {t_rstn + 5n} {vdd})
rrstn rstn_src rst_n 1k

.include channel_dut.inc

.save i(vamm) v(xdut.cath_a) v(xdut.anod_a) v(xdut.xcore.vh) v(xdut.xcore.sum) v(busy) v(refused) v(rst_n)
.tran 10n {t_start + 2.3u + (2*cw + ipd + 4)*1u} 0 100n

* START ON THE FIRST CLOCK TAKEN
* BUSY falls after the 20th edge; the cathodic edge follows three clocks after it when
* START is taken at the next edge. REFUSED stays low, so no START came too early.
.meas tran t_ready when v(busy)=0.9 fall=1 td={t_rstn}
.meas tran ready_us param='(t_ready - t_rstn)*1e6'
.meas tran t_cath when v(xdut.cath_a)=0.9 rise=1
.meas tran cath_after_ready_us param='(t_cath - t_ready)*1e6'
.meas tran refused_max_v max v(refused) from={t_rstn} to={t_start + 2u}
.meas tran vh_cath find v(xdut.xcore.vh) when v(xdut.cath_a)=0.9 rise=1
.meas tran sum_cath find v(xdut.xcore.sum) when v(xdut.cath_a)=0.9 rise=1
.meas tran vh_sum_cath_mv param='(vh_cath - sum_cath)*1e3'

* IMBALANCE
* Charge counts from RST_N, after the supplies' ramp has charged the electrode node.
.control
run
meas tran t_release when v(rst_n)=0.9 rise=1
meas tran t_anod when v(xdut.anod_a)=0.9 rise=1
meas tran q_cath integ i(vamm) from=$&t_release to=$&t_anod
meas tran q_anod integ i(vamm) from=$&t_anod
let qc_nc = -q_cath*1e9
let qa_nc = q_anod*1e9
let imbalance_signed_pct = 100*(qa_nc - qc_nc)/qc_nc
let imbalance_pct = abs(imbalance_signed_pct)
print qc_nc qa_nc imbalance_signed_pct imbalance_pct
quit
.endc
.end
