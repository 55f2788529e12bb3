[sample.ci]
cells = ["sg13g2_inv_1"]

[sample.ci.noise]
# immunity_width is misspelt
widths = [0.5, 1, 4]
immunity_width = [0.5, 1, 2, 4]
heights = [0.2, 0.4, 1.0]
