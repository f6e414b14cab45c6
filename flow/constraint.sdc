# ---------------------------------------------------------------------------
# constraint.sdc  -  sopra_ctrl clock, port delays and derate
# ---------------------------------------------------------------------------
current_design sopra_ctrl

# 8 MHz clock
set clock_period   125.0
set port_fraction  0.2
set port_delay     [expr {$clock_period * $port_fraction}]

create_clock -name clk -period $clock_period [get_ports clk]

# propagated once the tree is built
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# port drive and load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load         0.01 [all_outputs]

# Start, comp, step0 and step1 are asynchronous and synchronised inside.
# rst_n clears at once and is released through two flops on clk, whose
# reset_n drives every other flop's clear: its recovery and removal are
# timed as clocked paths. Each port still gets a delay here, so that no
# port is left unconstrained and the release at rst_n is timed too.
set data_inputs [all_inputs -no_clocks]

set_input_delay  -max $port_delay -clock clk $data_inputs
set_input_delay  -min $port_delay -clock clk $data_inputs
set_output_delay -max $port_delay -clock clk [all_outputs]
set_output_delay -min $port_delay -clock clk [all_outputs]

# 5% derate, early and late, cells and nets
set_timing_derate -early 0.95
set_timing_derate -late  1.05
