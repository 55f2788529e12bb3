[sample.ci]
cells = ["sg13g2_inv_1", "sg13g2_buf_1"]
