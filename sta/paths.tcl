# Reports the longest paths of the mapped adder at one corner in order of
# delay. The caller sets liberty, netlist, transition (library time unit,
# the slew between the library's thresholds), load (library capacitance
# unit), path_count and endpoint_path_count and then sources this script:
#   sta -no_splash -no_init -exit RUN.tcl
foreach name {liberty netlist transition load path_count endpoint_path_count} {
  if {![info exists $name]} {
    error "paths.tcl needs $name set"
  }
}

read_liberty $liberty
read_verilog $netlist
link_design adder4
report_units

# An ideal ramp on every input and a capacitor on every output, as in ngspice
set_input_transition $transition [all_inputs]
set_load $load [all_outputs]

# Enough paths that the three longest true ones, each to its own endpoint, lie
# among them when some of the longer ones are false
report_checks -path_delay max -unconstrained -group_path_count $path_count \
  -endpoint_path_count $endpoint_path_count -fields {input_pin slew cap} -digits 6
