# Reports the three longest paths of the mapped adder at one corner. The
# caller sets liberty, netlist, transition (library time unit, 20 % to 80 %)
# and load (library capacitance unit) and then sources this script:
#   sta -no_splash -no_init -exit RUN.tcl
foreach name {liberty netlist transition load} {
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

# One path an endpoint, so that the three paths are distinct
report_checks -path_delay max -unconstrained -group_path_count 3 -endpoint_path_count 1 \
  -fields {input_pin slew cap} -digits 6
