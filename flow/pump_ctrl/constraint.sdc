#-----------------------------------------------------------------------
# constraint.sdc
# Timing constraints of pump_ctrl
#-----------------------------------------------------------------------

# ------------------------------------------------------------ clocks
create_clock -name clk -period 50 [get_ports clk]

# The run gate's output is named as a clock of its own so that the skip
# flops' paths report against the gated clock. The gate is found by its
# RTL net, because the instance names follow synthesis.
set gate_pin [get_pins -of_objects [get_nets gated_clk] -filter "direction == output"]
if {[llength $gate_pin] != 1} {
    error "constraint.sdc: gated_clk has no single driver"
}
create_generated_clock -name gated_clk -combinational \
    -source [get_ports clk] $gate_pin

# want clocks the ready flop on its falling edge, so it is a clock once the
# tree is built. Before that it stays data, because the tree builder would
# buffer its fanout to the skip gate as a clock net. The period is nominal,
# since the ready output is the only path it launches.
set tree_built [expr {[info exists ::clock_tree_built] && $::clock_tree_built}]
if {$tree_built} {
    create_clock -name want -period 50 [get_ports want]
    set_propagated_clock [all_clocks]
}

set_clock_uncertainty -setup 0.2  [all_clocks]
set_clock_uncertainty -hold  0.05 [all_clocks]

# ------------------------------------------------------------ asynchronous inputs
# en, dis and want have no phase relation to clk. Each keeps a bound from
# its port of a tenth of the clock period, with no hold check. en and dis
# reach the flop clears, the clock gate, park and run; want reaches the
# skip gate, where a late resolve only delays a pclk edge.
set_max_delay 5 -ignore_clock_latency -from [get_ports {en dis want}]
set_false_path -hold -from [get_ports {en dis want}]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs]

# ------------------------------------------------------------ outputs
# Estimated loads: the clock_gen input pair on pclk, the 8 um long gates of
# the discharge (about 30 fF each) on park and run, and routing.
set_load 0.02 [get_ports {pclk ready}]
set_load 0.05 [get_ports {park run}]

# pclk changes at both edges of clk, so it is held to both. park and run
# follow en and dis only, and the bound above covers them.
set_output_delay -clock clk -max 10 [get_ports pclk]
set_output_delay -clock clk -min 0  [get_ports pclk]
set_output_delay -clock clk -clock_fall -max 10 -add_delay [get_ports pclk]
set_output_delay -clock clk -clock_fall -min 0  -add_delay [get_ports pclk]

if {$tree_built} {
    set_output_delay -clock want -clock_fall -max 10 [get_ports ready]
    set_output_delay -clock want -clock_fall -min 0  [get_ports ready]
}

# ------------------------------------------------------------ derates
set_timing_derate -early 0.95
set_timing_derate -late  1.05
