current_design groft_logic

# CLOCK
# 84 MHz. Every register of the logic takes the falling edge.
set clk_period 11.905
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVE AND LOAD
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# COMPARATOR DECISIONS
# q is strobed at a falling edge, settles within 3 ns and is read at the next
# falling edge. It holds until the following strobe, at least 4 clocks later,
# and no register loads it at the strobe edge itself, so the hold check moves
# back one clock.
set_input_delay -clock clk -clock_fall -max 3.0 [get_ports {q[*]}]
set_input_delay -clock clk -clock_fall -min 0.0 [get_ports {q[*]}]
set_multicycle_path -hold 1 -from [get_ports {q[*]}]

# ASYNCHRONOUS INPUTS
# xin toggles with the input and enters a two-flop synchroniser, and pd is an
# asynchronous reset whose release the logic synchronises itself. Neither has
# a clock. The bounds keep the wire into the synchroniser short and the reset
# tree under half a clock, and no hold check applies.
set_max_delay 2.0 -ignore_clock_latency -from [get_ports xin]
set_max_delay [expr {$clk_period / 2.0}] -ignore_clock_latency -from [get_ports pd]
set_false_path -hold -from [get_ports {xin pd}]

# OUTPUTS
# Every output is a level that the gating flip-flops, or the logic beyond the
# macro, take at the rising edge half a clock after it changes. 2 ns of that
# half clock are left for the wire and the receiving flip-flop, measured from
# the clock at the port, so the logic's own tree delay is counted against it.
set_output_delay -clock clk -max 2.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
