* nadir-watch direct glitch deck, {{CELL}} driving one {{LOAD}}, {{KEY}}
.include {{HEADER}}
.include {{NETLIST}}
vdd vdd 0 dc {{VDD}}
vss vss 0 dc 0
*repeat v_{{PIN}} in_{{PIN}} 0 dc {{LEVEL}} pulse({{PULSE}})
x1 {{PORTS}} {{CELL}}
xload load out vdd vss {{LOAD}}
.control
set num_threads=1
save v(out)
{{TRAN}}
meas tran out_start find v(out) at=0
let out_end = v(out)[length(v(out)) - 1]
let t_end = time[length(time) - 1]
print out_end t_end
meas tran out_min min v(out)
meas tran out_max max v(out)
* Width at half the peak, for an output resting high (down) and one resting
* low (up). The bench takes the pair of its own rest level, and a crossing
* that the other pair lacks is only reported out of interval.
let half_down = out_start - (out_start - out_min) / 2
let half_up = out_start + (out_max - out_start) / 2
meas tran down_first when v(out)=$&half_down fall=1
meas tran down_last when v(out)=$&half_down rise=last
meas tran up_first when v(out)=$&half_up rise=1
meas tran up_last when v(out)=$&half_up fall=last
echo direct_done
.endc
.end
