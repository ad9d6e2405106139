cell = "sable8t_wide_strap_unmarked"
schematic = "wide_strap_unmarked.spice"
source = "wide_strap.cif"

[pins.Y]
track = 0
row = 6
direction = "OUTPUT"

[pins.B]
track = 1
row = 2
direction = "INPUT"
