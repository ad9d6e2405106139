cell = "sable8t_state_pads_close_marked"
schematic = "state_pads_close_marked.spice"
source = "state_pads_close.cif"

[[wide]]
at = [39, 30]

[[transistor]]
name = "MN0"
type = "nmos"
at = [16, 14]
w_um = 0.74
l_um = 0.13

[pins.A]
track = 0
row = 4
direction = "INPUT"

[pins.Y]
track = 1
row = 2
direction = "OUTPUT"

[pins.B]
track = 2
row = 2
direction = "INPUT"
