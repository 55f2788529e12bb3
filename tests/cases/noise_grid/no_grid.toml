[sample.ci]
cells = ["sg13g2_inv_1"]
