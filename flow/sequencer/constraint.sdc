# ==============================================================================
# constraint.sdc          Sequencer clock, ports and derate
# ==============================================================================

current_design sequencer

# ------------------------------------------------------------------------------
# Clock
# ------------------------------------------------------------------------------
set period 40.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.20 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]
set_clock_transition 0.15 [get_clocks clk]

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------
set inputs  [get_ports {rst_n sleep}]
set outputs [all_outputs]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports clk]
# Every output gets the 69 fF of CLAMP across 128 rows, the largest of them.
set_load 0.070 $outputs

# The host changes SLEEP just after a rising edge of CLK.
set_input_delay  -clock clk -max 4.0 [get_ports sleep]
set_input_delay  -clock clk -min 0.2 [get_ports sleep]
set_output_delay -clock clk -max 8.0 $outputs
set_output_delay -clock clk -min 0.0 $outputs

# SLEEP also sets the power flip-flop and gates its clear. Its set arc to
# HDR_EN and FTR_EN is timed port to port with the delays above, and its
# release meets recovery and removal at that flip-flop.

# RST_N is asynchronous and only reaches the reset synchroniser. Its release
# keeps a one-period bound and has no hold check.
set_input_delay -clock clk 0.0 [get_ports rst_n]
set_max_delay $period -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# ------------------------------------------------------------------------------
# Limits and derate
# ------------------------------------------------------------------------------
set_max_transition 1.5 [current_design]
set_max_fanout 10 [current_design]
set_timing_derate -early 0.95
set_timing_derate -late  1.05
