cell = "sable8t_state_l_overlap"
schematic = "state_l_overlap.spice"

[[transistor]]
name = "MP0"
type = "pmos"
at = [16, 48]
w_um = 0.84
l_um = 0.13

[pins.A]
track = 2
row = 3
direction = "INPUT"

[pins.Y]
track = 0
row = 3
direction = "OUTPUT"
