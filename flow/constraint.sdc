current_design drocal_seq

# CLOCK
create_clock -name clk -period 1000 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORT GROUPS
set clock_port [get_ports clk]
set stop_port  [get_ports stopped_in]
set core_inputs [get_ports {rst_n start abort code[*] cw[*] ipd[*] tmo[*]}]
set analog_outputs [get_ports {cath anod int_rst th_trk code_q[*]}]
set core_outputs [get_ports {busy stopped timeout refused aw[*]}]

# DRIVERS AND LOADS
# Every input comes from a core register or the stop latch over a few hundred
# microns of top-level wire, and every output drives one kit buffer in the
# control block or in the core at a similar distance.
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_4 -pin X $clock_port
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs -no_clocks]
set_load 0.05 [all_outputs]

# CORE INTERFACE
# The core launches and captures on the same 1 MHz clock. A fifth of the
# period is left to it at each side, and the minimum of 0 assumes no skew
# between its registers and this clock pin.
set_input_delay -clock clk -max 200 $core_inputs
set_input_delay -clock clk -min 0 $core_inputs
set_output_delay -clock clk -max 200 $core_outputs
set_output_delay -clock clk -min 0 $core_outputs

# The control block samples nothing on this clock, so these outputs are only
# bounded to reach it well inside the 1 us phase.
set_output_delay -clock clk -max 200 $analog_outputs
set_output_delay -clock clk -min 0 $analog_outputs

# STOP LATCH
# The latch state is asynchronous and enters through a two-register
# synchronizer, so its hold check is removed and its delay bounded instead.
set_max_delay 20 -ignore_clock_latency -from $stop_port
set_false_path -hold -from $stop_port
