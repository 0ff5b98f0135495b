# Timing constraints of the wake-up sequencer for the stock OpenROAD flow (ihp-sg13g2)
#
# One clock, 32 MHz, on clk. Every other port is timed against it:
#
# - count is static configuration from a register of the same 32 MHz domain and is held
#   while the amplifier is awake, so it gets the usual budget: it may arrive as late as 20%
#   of the period after the edge (max) and as early as the edge itself (min 0, the
#   conservative bound for hold).
# - wake is asynchronous and enters only the first flip-flop of the two-flop synchroniser,
#   so no input delay describes it truly. It gets the same budget as count: the max keeps the
#   route to the first flip-flop short, and the min of 0 is the conservative bound for hold.
#   A metastable first stage is the synchroniser's to resolve, not the timer's.
# - rst_n is asynchronous in assertion; its release is timed (recovery and removal) with the
#   same budget, as if it came from a reset synchroniser of the same clock. A release that
#   misses them is harmless in this RTL (on the first edge after it, every register but the
#   synchroniser's first stage loads its reset value again, and that stage is there to absorb
#   a metastable sample), but the timer still checks it.
# - pd and fc drive the amplifier's pins, which sample nothing; the budget of 20% of the
#   period covers the route to the macro. Their load is the macro's gate capacitance: the pd
#   pin drives the reference switch (40 um by 0.25 um) and the power-down switches, about
#   0.15 pF, so 0.2 pF is set on both outputs.
#
# Both library corners (slow 1.08 V 125 C, fast 1.32 V -40 C) are timed by the flow
# (CORNERS = slow fast); a 5% derate on top of them covers on-chip variation: late paths
# 5% slower, early paths 5% faster.

current_design wake_sequencer

set clk_name clk
set clk_port_name clk
set clk_period 31.25
set clk_io_pct 0.2

create_clock -name $clk_name -period $clk_period [get_ports $clk_port_name]

set non_clock_inputs [all_inputs -no_clocks]
set_input_delay -max [expr {$clk_period * $clk_io_pct}] -clock $clk_name $non_clock_inputs
set_input_delay -min 0 -clock $clk_name $non_clock_inputs
set_output_delay -max [expr {$clk_period * $clk_io_pct}] -clock $clk_name [all_outputs]
set_output_delay -min 0 -clock $clk_name [all_outputs]

# inputs driven by a small kit buffer, outputs loaded by the macro's pins
set_driving_cell -lib_cell sg13g2_buf_1 -pin X $non_clock_inputs
set_load 0.2 [all_outputs]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
