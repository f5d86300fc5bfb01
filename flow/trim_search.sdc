# =============================================================================
# trim_search.sdc  --  timing constraints of the trim search logic
# =============================================================================

current_design trim_search

set clk_period 100000
set half_period [expr {$clk_period / 2}]

# Clock
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# Drivers and loads
# cmp leaves the channel through an sg13g2_buf_1, and every output drives one
# kit cell input (about 3 fF) plus its wire.
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
set_load 0.005 [all_outputs]

# Inputs
# cmp changes half a period before the rising edge that samples it.
set_input_delay $half_period -clock clk [get_ports cmp]

# The reset is released at any time. A release near an edge only delays the
# search by one period, because only the started flop can change on the first
# edge, so recovery and removal are not timed.
set_false_path -from [get_ports rst_n]

# Outputs
# cmp_en gates the comparator clock and must settle while clk is high.
set_output_delay -max $half_period -clock clk [all_outputs]
set_output_delay -min 0 -clock clk [all_outputs]

# Derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05
