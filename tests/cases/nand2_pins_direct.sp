* Second simulation of the pin study for sg13g2_nand2_2 at 1.2 V, written apart
* from decks/pins.sp: the leakage with A and B low as a plain DC supply current,
* and the charge drawn by a rising A with B high as a measured integral from the
* start of the edge until the output falls through half the supply.
.include {{HEADER}}
.include {{NETLIST}}
vsupply vdd 0 dc 1.2
vground vss 0 dc 0
vina a 0 dc 0 pwl(0 0 100p 0 120p 1.2)
vinb b 0 dc 0
xcell y a b vdd vss sg13g2_nand2_2
cy y 0 1f
.control
set num_threads=1
op
let leakage_both_low = -i(vsupply) * 1.2
print leakage_both_low
alter vinb dc=1.2
tran 0.5p 3n 0 0.5p
meas tran y_half when v(y)=0.6 fall=1
meas tran a_at_y_half find v(a) at=y_half
meas tran charge_a_rise integ i(vina) from=0 to=y_half
let capacitance_a_rise = -charge_a_rise / 1.2
print capacitance_a_rise
meas tran y_end find v(y) at=3n
echo direct_done
.endc
.end
