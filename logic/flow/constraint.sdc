# ------------------------------------------------------------------------------
# constraint.sdc    Timing constraints of the vernier logic
# ------------------------------------------------------------------------------

set clk_period 0.990

# ==============================================================================
# Clock
# ==============================================================================
create_clock -name CLK -period $clk_period [get_ports CLK]

# The flow sources this file again once the tree is built, and the clock
# must then stay propagated.
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# ==============================================================================
# Derates
# ==============================================================================
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ==============================================================================
# Drivers and loads
# ==============================================================================
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs -no_clocks]
set_load 0.010 [all_outputs]

# ==============================================================================
# Beat inputs
# ==============================================================================
# D1 and D2 change between 0.587 and 0.629 of the period after the rising
# edge of CLK at the pins, the window of the whole-circuit bench with the
# extracted detectors over all four corners (d_edge_min_frac, d_edge_max_frac).
set_input_delay -clock CLK -max [expr {0.629 * $clk_period}] [get_ports {D1 D2}]
set_input_delay -clock CLK -min [expr {0.587 * $clk_period}] [get_ports {D1 D2}]

# ==============================================================================
# Asynchronous inputs
# ==============================================================================
# D3 and START enter two-flip-flop synchronisers and RST_N clears the reset
# synchroniser, so no edge of theirs is related to CLK. Each keeps a bound of
# one period to its first register and has no hold or removal check.
set async_inputs [get_ports {D3 START RST_N}]
set_input_delay -clock CLK 0 $async_inputs
set_max_delay $clk_period -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs

# ==============================================================================
# Outputs
# ==============================================================================
# The reader takes N, POL and ERR on the rising edge of DONE, one period after
# they are loaded. DONE leaves the same clock tree, so the tree's latency drops
# out, and every output is held to one period from its register's clock pin.
set_output_delay -clock CLK 0 [all_outputs]
set_max_delay $clk_period -ignore_clock_latency -to [all_outputs]
