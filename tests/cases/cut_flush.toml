cell = "sable8t_cut_flush"
schematic = "cut_flush.spice"

[[transistor]]
name = "MN0"
type = "nmos"
at = [16, 14]
w_um = 0.74
l_um = 0.13

[[transistor]]
name = "MP0"
type = "pmos"
at = [16, 48]
w_um = 1.12
l_um = 0.13

[pins.A]
track = 0
direction = "INPUT"
row = 3

[pins.Y]
track = 2
direction = "OUTPUT"
row = 3
