# ==============================================================================
# constraint.sdc : look-ahead filter at 320 MHz
# ==============================================================================
current_design lookahead_filter

# ------------------------------------------------------------------------------
# Clock
# ------------------------------------------------------------------------------
set clk_period 3.125
create_clock -name clk -period $clk_period [get_ports clk]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# ------------------------------------------------------------------------------
# Derates
# ------------------------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ------------------------------------------------------------------------------
# Drivers and loads
# ------------------------------------------------------------------------------
set_driving_cell -lib_cell sg13g2_buf_4 [all_inputs]
set_load 0.005 [all_outputs]
set_max_fanout 8 [current_design]

# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------
# x leaves the comparator's SR latch 0.2 to 0.4 ns after the rising edge and
# is captured on the falling edge.
set_input_delay -clock clk -max 0.4 [get_ports x]
set_input_delay -clock clk -min 0.2 [get_ports x]

set_input_delay -clock clk 0.0 [get_ports {fn2[*] fd2[*]}]
set_input_delay -clock clk 0.0 [get_ports rst_n]

# ------------------------------------------------------------------------------
# Exceptions
# ------------------------------------------------------------------------------
# FN2 and FD2 are pins of the macro tied to constants, and may change only
# while rst_n is low, so paths from them are not timed.
set_false_path -from [get_ports {fn2[*] fd2[*]}]

# Each recursion (even and odd samples) loads its state and x registers every
# second period, and the output bits take its result in the period that
# follows its load, so its paths have two periods (1.5 from the x registers,
# which load on the falling edge). Hold stays at the launch edge.
set recursion_state  {recursion*c_magnitude* recursion*c_positive* recursion*over_m* recursion*_nibble*}
set recursion_starts [get_cells [concat $recursion_state {recursion*x_state*}]]
set recursion_ends   [get_cells [concat $recursion_state {s_pos* s_neg*}]]
set_multicycle_path -setup 2 -from $recursion_starts -to $recursion_ends
set_multicycle_path -hold  1 -from $recursion_starts -to $recursion_ends

# ------------------------------------------------------------------------------
# Outputs
# ------------------------------------------------------------------------------
# s_pos and s_neg feed the mux2 ahead of the output flop, which samples on the
# falling edge. Setup covers the mux and the flop's setup. The flop's clock
# arrives up to 0.4 ns after the filter's, which the hold window absorbs.
set_output_delay -clock clk -clock_fall -max  0.40 [get_ports {s_pos s_neg}]
set_output_delay -clock clk -clock_fall -min -0.40 [get_ports {s_pos s_neg}]
