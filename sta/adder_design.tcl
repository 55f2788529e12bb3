# Reads the library and the netlist, links the top module and sets one ideal
# input ramp on every input and one load on every output, as the ngspice decks
# of the adder and the chain do. Sourced by path_vector.tcl and changes.tcl
# once their caller has set liberty, netlist, design, transition and load.
read_liberty $liberty
read_verilog $netlist
link_design $design
report_units

set_input_transition $transition [all_inputs]
set_load $load [all_outputs]
