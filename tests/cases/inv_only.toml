# sg13g2_inv_1 alone at two steps of the CI sample, for command-line cases that need a short cell run.
cells = ["sg13g2_inv_1"]

[sample.ci]
supplies = [1.2, 0.25]
