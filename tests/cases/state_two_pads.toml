cell = "sable8t_state_two_pads"
schematic = "state_two_pads.spice"

[pins.A]
track = 2
row = 2
direction = "INPUT"

[pins.B]
track = 1
row = 4
direction = "INPUT"
