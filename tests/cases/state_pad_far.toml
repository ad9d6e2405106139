cell = "sable8t_state_pad_far"
schematic = "state_pad_far.spice"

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
row = 3
direction = "INPUT"

[pins.Y]
track = 2
row = 3
direction = "OUTPUT"
