# Wake-up sequencer timing constraints

current_design wake_sequencer

# one 32 MHz clock
set clk_name clk
set clk_port_name clk
set clk_period 31.25
set clk_io_pct 0.2

create_clock -name $clk_name -period $clk_period [get_ports $clk_port_name]

# inputs at 20% of the period, min 0 as the safe bound for hold
# wake is asynchronous and enters only the synchroniser's first flip-flop, so its delay just
# keeps that route short, and a metastable sample is the synchroniser's to resolve. The release
# of rst_n is timed as if it came from a reset synchroniser on clk. A late release is harmless
# in this RTL, because every register but the first synchroniser stage loads its reset value
# again on the next edge, but recovery and removal are still checked.
set non_clock_inputs [all_inputs -no_clocks]
set_input_delay -max [expr {$clk_period * $clk_io_pct}] -clock $clk_name $non_clock_inputs
set_input_delay -min 0 -clock $clk_name $non_clock_inputs

# outputs at 20% of the period, which covers the route to the macro's pins
set_output_delay -max [expr {$clk_period * $clk_io_pct}] -clock $clk_name [all_outputs]
set_output_delay -min 0 -clock $clk_name [all_outputs]

# inputs driven by a small kit buffer, outputs loaded by the macro's pins
# The pd pin drives the reference switch (40 um by 0.25 um) and the power-down switches,
# about 0.15 pF, so both outputs carry 0.2 pF.
set_driving_cell -lib_cell sg13g2_buf_1 -pin X $non_clock_inputs
set_load 0.2 [all_outputs]

# on-chip variation, 5% on top of both library corners
set_timing_derate -early 0.95
set_timing_derate -late 1.05
