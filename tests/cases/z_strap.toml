cell = "sable8t_z_strap"
schematic = "z_strap.spice"

[pins.Y]
track = 2
row = 4
direction = "OUTPUT"

[pins.A]
track = 1
row = 4
direction = "INPUT"
