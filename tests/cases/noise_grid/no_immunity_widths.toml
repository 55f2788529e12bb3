[sample.ci]
cells = ["sg13g2_inv_1"]

[sample.ci.noise]
widths = [0.5, 1, 4]
heights = [0.2, 0.4, 1.0]
