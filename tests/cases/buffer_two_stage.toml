cell = "sable8t_buffer_two_stage"
schematic = "buffer_two_stage.spice"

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

[[transistor]]
name = "MN1"
type = "nmos"
at = [52, 14]
w_um = 0.74
l_um = 0.13

[[transistor]]
name = "MP1"
type = "pmos"
at = [52, 48]
w_um = 1.12
l_um = 0.13

[pins.A]
track = 0
direction = "INPUT"
row = 3

[pins.X]
track = 4
direction = "OUTPUT"
row = 3
