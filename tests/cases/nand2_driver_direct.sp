* nadir-watch second deck: sg13g2_nand2_2 with A high and B driven by one PWL of the driver's rise and fall
.include {{HEADER}}
.include {{NETLIST}}
vdd vdd 0 dc {{VDD}}
vss vss 0 dc 0
va a 0 dc {{VDD}}
vb b 0 pwl({{PWL}})
x1 y a b vdd vss sg13g2_nand2_2
cload y 0 {{LOAD}}
.control
set num_threads=1
tran {{STEP}} {{STOP}} 0 {{STEP}}
meas tran b_rise when v(b)={{HALF}} rise=1
meas tran y_fall when v(y)={{HALF}} fall=1
meas tran b_fall when v(b)={{HALF}} fall=1
meas tran y_rise when v(y)={{HALF}} rise=1
let cell_fall = y_fall - b_rise
let cell_rise = y_rise - b_fall
print cell_fall cell_rise
echo direct_done
.endc
.end
