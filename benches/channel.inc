.include solver.inc

* SUPPLIES
* VDD carries an optional square ripple of ripple_pp at 1 MHz, delayed by ripple_delay.
vvdd vdd_src 0 pulse({vdd-ripple_pp/2} {vdd+ripple_pp/2} {ripple_delay} 5n 5n 495n 1u)
rvdd vdd_src vdd 0.5
vvhv vhv_src 0 {vhv}
rvhv vhv_src vhv 0.5

* ELECTRODE MODEL
.include electrode.inc
vmid e_mid 0 {vhv/2}

* CLOCK AND RESET
* Every logic input comes through 1 kOhm with 5 ns edges. Clock rising edges fall at k + 0.5 us.
vclk clk_src 0 pulse(0 {vdd} 0.5u 5n 5n 495n 1u)
rclk clk_src clk 1k
vrstn rstn_src 0 pwl(0 0 0.7u 0 0.705u {vdd})
rrstn rstn_src rst_n 1k

* FIRST START
* The sequencer holds BUSY high for 20 clocks after RST_N, while the comparator's
* storage loop pulls VH to its stored level from wherever power-up left it. The first
* START it takes is the one high at the 21st rising edge, 21.5 us, so the benches raise
* START at 21.2 us.

.include channel_dut.inc
