# ============================================================================
# constraint.sdc : sequencer clock, ports and derates at 1 MHz
# ============================================================================

current_design sequencer

set clk_period 1000.0
set io_budget  [expr {0.2 * $clk_period}]

# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2  [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# ----------------------------------------------------------------------------
# Derates
# ----------------------------------------------------------------------------
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late  1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late  1.05 -net_delay

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# CMP settles after the cmp_clk pulse and is read one cycle later
set_input_delay  -clock clk -max $io_budget [get_ports cmp]
set_input_delay  -clock clk -min 0.0        [get_ports cmp]
set_output_delay -clock clk -max $io_budget [all_outputs]
set_output_delay -clock clk -min 0.0        [all_outputs]

# EN is asynchronous and only clears the reset synchroniser, whose second
# stage times the release. Its path keeps a bound, and removal is not timed.
set_input_delay  -clock clk 0.0 [get_ports en]
set_max_delay    20.0 -ignore_clock_latency -from [get_ports en]
set_false_path   -hold -from [get_ports en]
