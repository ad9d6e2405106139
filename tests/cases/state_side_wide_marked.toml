cell = "sable8t_state_side_wide_marked"
schematic = "state_side_wide_marked.spice"
source = "state_side_wide.cif"

[[wide]]
at = [12, 30]

[pins.B]
track = 0
row = 2
direction = "INPUT"

[pins.Y]
track = 2
row = 6
direction = "OUTPUT"
