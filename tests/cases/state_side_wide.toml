cell = "sable8t_state_side_wide"
schematic = "state_side_wide.spice"

[pins.B]
track = 0
row = 2
direction = "INPUT"

[pins.Y]
track = 2
row = 6
direction = "OUTPUT"
