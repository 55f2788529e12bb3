# Times one sensitising side vector of a path of the mapped adder at one
# corner, as ngspice runs it: every other input held, and no arc from a pin the
# vector holds constant. The caller sets liberty, netlist, transition and load
# as for paths.tcl; design, the netlist's top module; start and end, the path's ports; start_edge and end_edge,
# rise or fall; held, a list of input port and level pairs; and disabled, a
# list of instance, from pin and to pin triples. Then it sources this script:
#   sta -no_splash -no_init -exit RUN.tcl
foreach name {liberty netlist design transition load start start_edge end end_edge held disabled} {
  if {![info exists $name]} {
    error "path_vector.tcl needs $name set"
  }
}
foreach name {start_edge end_edge} {
  if {[set $name] ne "rise" && [set $name] ne "fall"} {
    error "path_vector.tcl: $name is [set $name], not rise or fall"
  }
}

source [file join [file dirname [info script]] adder_design.tcl]
foreach {port level} $held {
  set_case_analysis $level [get_ports $port]
}
# The arcs from the pins the vector holds constant. set_case_analysis alone
# leaves their slews merged into the pins they drive in OpenSTA 3.1.0.
foreach {instance from to} $disabled {
  set_disable_timing -from $from -to $to [get_cells $instance]
}

report_checks -path_delay max -unconstrained -${start_edge}_from [get_ports $start] \
  -${end_edge}_to [get_ports $end] -fields {input_pin slew cap} -digits 6
