# sg13g2_nand2_2 is not a cell of the sample
[sample.ci]
cells = ["sg13g2_inv_1", "sg13g2_buf_1"]
without_noise = ["sg13g2_nand2_2"]
