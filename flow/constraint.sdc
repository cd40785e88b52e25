# losctl in the 1.2 V core domain
source /opt/signoff/sdc.tcl

set clk_period 6.43
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [get_clocks clk]
}

# on-chip variation at every corner
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads
set register_inputs [get_ports {rst_n enable code[*] debounce[*]}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {clk rst_n enable code[*] debounce[*] flag}]
set_load 0.010 [all_outputs]

# register inputs and outputs, counted from the mean clock arrival at the registers
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max 2.0 $register_inputs
set_input_delay {*}$outside -min 0.1 $register_inputs
set_output_delay {*}$outside -max 2.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# The macro's flag is asynchronous and only feeds the first synchroniser flop, so it has no
# hold check. Its setup check becomes a 1 ns bound on the wire and buffer delay, which keeps
# the flop's settling time close to a full cycle. The input delay is there only so that the
# port counts as constrained.
set_input_delay 0.0 -clock clk [get_ports flag]
set_max_delay 1.0 -ignore_clock_latency -from [get_ports flag]
set_false_path -hold -from [get_ports flag]
