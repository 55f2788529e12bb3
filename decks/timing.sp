* nadir-watch timing deck, {{CELL}} driving a capacitor
.include {{HEADER}}
.include {{NETLIST}}
vdd vdd 0 dc {{VDD}}
vss vss 0 dc 0
* Each input is two sources in series, so that each edge is altered in as a
* PWL of its own within the 1023 characters of a libngspice command.
*repeat v_{{PIN}} in_{{PIN}} fall_{{PIN}} dc 0 pwl(0 0 1 0)
*repeat vf_{{PIN}} fall_{{PIN}} 0 dc 0 pwl(0 0 1 0)
x1 {{PORTS}} {{CELL}}
cload out 0 1f
.end
