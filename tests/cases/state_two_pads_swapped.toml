cell = "sable8t_state_two_pads_swapped"
schematic = "state_two_pads_swapped.spice"

[pins.A]
track = 2
row = 2
direction = "INPUT"

[pins.B]
track = 1
row = 4
direction = "INPUT"
