# ISSRA sequencer constraints

current_design issra_sequencer

# define the read clock
set clk_period 50.0
create_clock -name CLKB -period $clk_period [get_ports CLKB]

# derate for on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# constrain the controller inputs
# SLEEP is synchronous to CLKB and comes from a flop of the radio's controller on the same
# clock, so it arrives at most 10 ns (a fifth of the period) and at least 0 ns after the
# edge. RST_N is asserted at any time, but its release comes from the same controller and
# is timed the same way, so the flow checks recovery and removal at the sequencer's flops.
# The zero early bound makes the flow repair hold and removal as for a launch on the same edge.
set controller_max [expr {0.2 * $clk_period}]
set controller_min 0.0
set_input_delay -max $controller_max -clock CLKB [get_ports {SLEEP RST_N}]
set_input_delay -min $controller_min -clock CLKB [get_ports {SLEEP RST_N}]
set_driving_cell -lib_cell sg13g2_buf_4 [get_ports {SLEEP RST_N}]

# constrain the outputs to the sleep block and periphery
# The outputs drive the header gate drivers and the periphery's isolation gates
# across the macro, so they carry 20 fF of wire and gate load and keep a fifth of
# the period for those paths.
set_output_delay -max [expr {0.2 * $clk_period}] -clock CLKB [all_outputs]
set_output_delay -min 0.0 -clock CLKB [all_outputs]
set_load 0.02 [all_outputs]
