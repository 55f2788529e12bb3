# Hand-made timing shard of one nand2 arc at 0.6 V
[[group]]
related_pin = "A"
inverting = true
miss = ""
side = { B = 1 }
cell_rise = { transitions = [2e-11, 5e-10], loads = [1e-15, 1e-13], values = [[1.2e-11, 3e-10], [4e-11, 3.45e-10]] }
cell_fall = { transitions = [2e-11, 5e-10], loads = [1e-15, 1e-13], values = [[1e-11, 2.5e-10], [3.5e-11, 2.9e-10]] }
rise_transition = { transitions = [2e-11, 5e-10], loads = [1e-15, 1e-13], values = [[1.5e-11, 5.2e-10], [6e-11, 5.4e-10]] }
fall_transition = { transitions = [2e-11, 5e-10], loads = [1e-15, 1e-13], values = [[1.1e-11, 4.1e-10], [5e-11, 4.3e-10]] }
