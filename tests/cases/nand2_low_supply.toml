# sg13g2_nand2_2 at 0.12 V, where input A crosses unity gain once and is still steep at the supply.
cells = ["sg13g2_nand2_2"]

[sample.low]
supplies = [0.12]
