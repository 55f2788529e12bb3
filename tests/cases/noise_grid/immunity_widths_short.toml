[sample.ci]
cells = ["sg13g2_inv_1"]

[sample.ci.noise]
# leaves out the width 1
widths = [0.5, 1, 4]
immunity_widths = [0.5, 2, 4]
heights = [0.2, 0.4, 1.0]
