* nadir-watch inverter delay, sg13g2_inv_1 driven by one and driving one
.include {{HEADER}}
.include {{NETLIST}}
vdd vdd 0 dc {{VDD}}
vss vss 0 dc 0
vin in 0 dc 0 pulse(0 {{VDD}} 1n 10p 10p 1n 4n)
xdrive a in vdd vss sg13g2_inv_1
xdut b a vdd vss sg13g2_inv_1
xload c b vdd vss sg13g2_inv_1
.end
