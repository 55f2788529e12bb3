* nadir-watch transfer curves, {{CELL}}
.include {{HEADER}}
.include {{NETLIST}}
vdd vdd 0 dc {{VDD}}
vss vss 0 dc 0
*repeat v_{{PIN}} in_{{PIN}} 0 dc 0
x1 {{PORTS}} {{CELL}}
.end
