[sample.ci]
cells = ["sg13g2_inv_1", "sg13g2_buf_1"]
without_noise = ["sg13g2_buf_1"]
