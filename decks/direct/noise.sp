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
let half = {{HALF}}
meas tran t_away1 when v(out)=$&half {{AWAY}}=1
meas tran t_back1 when v(out)=$&half {{BACK}}=1
meas tran t_away2 when v(out)=$&half {{AWAY}}=2
meas tran t_back2 when v(out)=$&half {{BACK}}=2
meas tran t_away3 when v(out)=$&half {{AWAY}}=3
meas tran t_back3 when v(out)=$&half {{BACK}}=3
meas tran t_away4 when v(out)=$&half {{AWAY}}=4
meas tran t_back4 when v(out)=$&half {{BACK}}=4
meas tran t_away5 when v(out)=$&half {{AWAY}}=5
echo direct_done
.endc
.end
