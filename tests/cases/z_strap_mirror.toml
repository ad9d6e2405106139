cell = "sable8t_z_strap_mirror"
schematic = "z_strap_mirror.spice"

[pins.Y]
track = 0
row = 4
direction = "OUTPUT"

[pins.A]
track = 1
row = 4
direction = "INPUT"
