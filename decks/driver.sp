* nadir-watch driver waveform, a chain of sg13g2_inv_1 at a fan-out of four, each receiver driving one more
.include {{HEADER}}
.include {{NETLIST}}
vdd vdd 0 dc {{VDD}}
vss vss 0 dc 0
vin n0 0 dc 0 pulse(0 0 0 1n 1n 1n 1)
xa na n0 vdd vss sg13g2_inv_1
x1 n1 na vdd vss sg13g2_inv_1
x2 n2 n1 vdd vss sg13g2_inv_1
x3 n3 n2 vdd vss sg13g2_inv_1
x4 n4 n3 vdd vss sg13g2_inv_1
* three more receivers on na
xrna1 rna1 na vdd vss sg13g2_inv_1
xsna1 sna1 rna1 vdd vss sg13g2_inv_1
xrna2 rna2 na vdd vss sg13g2_inv_1
xsna2 sna2 rna2 vdd vss sg13g2_inv_1
xrna3 rna3 na vdd vss sg13g2_inv_1
xsna3 sna3 rna3 vdd vss sg13g2_inv_1
* three more receivers on n1
xrn11 rn11 n1 vdd vss sg13g2_inv_1
xsn11 sn11 rn11 vdd vss sg13g2_inv_1
xrn12 rn12 n1 vdd vss sg13g2_inv_1
xsn12 sn12 rn12 vdd vss sg13g2_inv_1
xrn13 rn13 n1 vdd vss sg13g2_inv_1
xsn13 sn13 rn13 vdd vss sg13g2_inv_1
* three more receivers on n2
xrn21 rn21 n2 vdd vss sg13g2_inv_1
xsn21 sn21 rn21 vdd vss sg13g2_inv_1
xrn22 rn22 n2 vdd vss sg13g2_inv_1
xsn22 sn22 rn22 vdd vss sg13g2_inv_1
xrn23 rn23 n2 vdd vss sg13g2_inv_1
xsn23 sn23 rn23 vdd vss sg13g2_inv_1
* three more receivers on n3
xrn31 rn31 n3 vdd vss sg13g2_inv_1
xsn31 sn31 rn31 vdd vss sg13g2_inv_1
xrn32 rn32 n3 vdd vss sg13g2_inv_1
xsn32 sn32 rn32 vdd vss sg13g2_inv_1
xrn33 rn33 n3 vdd vss sg13g2_inv_1
xsn33 sn33 rn33 vdd vss sg13g2_inv_1
* four receivers on n4
xrn41 rn41 n4 vdd vss sg13g2_inv_1
xsn41 sn41 rn41 vdd vss sg13g2_inv_1
xrn42 rn42 n4 vdd vss sg13g2_inv_1
xsn42 sn42 rn42 vdd vss sg13g2_inv_1
xrn43 rn43 n4 vdd vss sg13g2_inv_1
xsn43 sn43 rn43 vdd vss sg13g2_inv_1
xrn44 rn44 n4 vdd vss sg13g2_inv_1
xsn44 sn44 rn44 vdd vss sg13g2_inv_1
.end
