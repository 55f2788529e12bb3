* Ports of the cells of tests/cases/paths/hand.v in the kit's order
.subckt sg13g2_inv_1 Y A VDD VSS
.ends
.subckt sg13g2_nand2_2 Y A B VDD VSS
.ends
