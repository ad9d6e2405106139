cell = "sable8t_state_all_fail"
schematic = "state_all_fail.spice"

[[transistor]]
name = "MP0"
type = "pmos"
at = [13, 48]
w_um = 0.84
l_um = 0.32

[pins.A]
track = 0
row = 3
direction = "INPUT"

[pins.Y]
track = 2
row = 2
direction = "OUTPUT"

[pins.B]
track = 3
row = 2
direction = "INPUT"
