# Hand-made noise shard of one nand2 arc at 0.6 V (tau 2.6334e-10 s): widths
# of 0.5, 1 and 4 tau, heights as shares 0.3 to 0.5 of the supply.
[[group]]
related_pin = "A"
inverting = true
miss = ""
side = { B = 1 }
noise_immunity_low = { widths = [1.3167e-10, 2.6334e-10, 1.05336e-09], load = 0.0, heights = [0.41, 0.33, 0.29] }
noise_immunity_high = { widths = [1.3167e-10, 2.6334e-10, 1.05336e-09], load = 0.0, heights = [0.43, 0.35, 0.31] }

[group.propagated_noise_height_low]
widths = [1.3167e-10, 2.6334e-10, 1.05336e-09]
heights = [0.18, 0.21, 0.24, 0.27, 0.3]
values = [[0.004, 0.006, 0.009, 0.013, 0.018], [0.007, 0.011, 0.017, 0.026, 0.04], [0.012, 0.02, 0.034, 0.06, 0.11]]

[group.propagated_noise_height_high]
widths = [1.3167e-10, 2.6334e-10, 1.05336e-09]
heights = [0.18, 0.21, 0.24, 0.27, 0.3]
values = [[0.003, 0.005, 0.008, 0.012, 0.017], [0.006, 0.01, 0.016, 0.025, 0.038], [0.011, 0.019, 0.033, 0.058, 0.105]]

[group.propagated_noise_width_low]
widths = [1.3167e-10, 2.6334e-10, 1.05336e-09]
heights = [0.18, 0.21, 0.24, 0.27, 0.3]
values = [[1.1e-10, 1.2e-10, 1.3e-10, 1.4e-10, 1.5e-10], [2.2e-10, 2.4e-10, 2.6e-10, 2.8e-10, 3e-10], [9e-10, 9.5e-10, 1e-09, 1.05e-09, 1.1e-09]]

[group.propagated_noise_width_high]
widths = [1.3167e-10, 2.6334e-10, 1.05336e-09]
heights = [0.18, 0.21, 0.24, 0.27, 0.3]
values = [[1e-10, 1.1e-10, 1.2e-10, 1.3e-10, 1.4e-10], [2.1e-10, 2.3e-10, 2.5e-10, 2.7e-10, 2.9e-10], [8.8e-10, 9.3e-10, 9.8e-10, 1.03e-09, 1.08e-09]]
