# Controller constraints, for the stock flow and the sign-off timing in flow/ctrl_sta.tcl
set clk_period 312.5
create_clock -name clk -period $clk_period [get_ports clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Port drive and load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# The comparator decides on the strobe, the clock's high phase, and its output is settled 40 ns
# after the rising edge at the slowest corner. It may move right after the edge.
set_input_delay -clock clk -max 40 [get_ports comp]
set_input_delay -clock clk -min 0 [get_ports comp]

# rst_n, cal_en and selfcal are quasi-static, and each passes a two-flop synchronizer
set_input_delay -clock clk -max [expr {0.2 * $clk_period}] [get_ports {rst_n cal_en selfcal}]
set_input_delay -clock clk -min 0 [get_ports {rst_n cal_en selfcal}]

# Outputs leave 50 ns before the rising edge for the DAC drivers and the plates to settle
set_output_delay -clock clk -max 50 [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]
