* nadir-watch driver waveform, four sg13g2_inv_1 in a chain, each loaded by {{LOAD}} F
.include {{HEADER}}
.include {{NETLIST}}
vdd vdd 0 dc {{VDD}}
vss vss 0 dc 0
vin n0 0 dc 0 pulse(0 0 0 1n 1n 1n 1)
xa na n0 vdd vss sg13g2_inv_1
x1 n1 na vdd vss sg13g2_inv_1
x2 n2 n1 vdd vss sg13g2_inv_1
x3 n3 n2 vdd vss sg13g2_inv_1
ca na 0 {{LOAD}}
c1 n1 0 {{LOAD}}
c2 n2 0 {{LOAD}}
c3 n3 0 {{LOAD}}
.end
