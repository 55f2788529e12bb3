# Times every end of single-input changes of the mapped adder, or of the
# fan-out-of-four chain, at one corner, as ngspice runs them: the other inputs
# held, and no arc from a pin that the change leaves constant. The caller sets
# liberty, netlist, design, transition and load as for paths.tcl, and cases, a
# list with one entry an end: {start start_edge end end_edge held disabled},
# held being input port and level pairs and disabled instance, from pin and to
# pin triples. Then it sources this script:
#   sta -no_splash -no_init -exit RUN.tcl
# Each case's report follows a line "nadir case N", N counting from 0.
foreach name {liberty netlist design transition load cases} {
  if {![info exists $name]} {
    error "changes.tcl needs $name set"
  }
}

source [file join [file dirname [info script]] adder_design.tcl]

set number 0
foreach case $cases {
  lassign $case start start_edge end end_edge held disabled
  foreach name {start_edge end_edge} {
    if {[set $name] ne "rise" && [set $name] ne "fall"} {
      error "changes.tcl: case $number has $name [set $name], not rise or fall"
    }
  }
  foreach {port level} $held {
    set_case_analysis $level [get_ports $port]
  }
  # set_case_analysis alone leaves a held pin's slew merged into the pin its
  # arc drives in OpenSTA 3.1.0, so the arcs from constant pins are disabled.
  foreach {instance from to} $disabled {
    set_disable_timing -from $from -to $to [get_cells $instance]
  }
  puts "nadir case $number"
  report_checks -path_delay max -unconstrained -${start_edge}_from [get_ports $start] \
    -${end_edge}_to [get_ports $end] -fields {input_pin slew cap} -digits 6
  foreach {instance from to} $disabled {
    unset_disable_timing -from $from -to $to [get_cells $instance]
  }
  foreach {port level} $held {
    unset_case_analysis [get_ports $port]
  }
  incr number
}
