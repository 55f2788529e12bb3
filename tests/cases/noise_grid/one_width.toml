[sample.ci.noise]
widths = [1]
heights = [0.2, 0.4, 1.0]
