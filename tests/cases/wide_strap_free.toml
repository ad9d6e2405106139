cell = "sable8t_wide_strap_free"
schematic = "wide_strap_free.spice"

[[wide]]
at = [20, 30]

[pins.Y]
track = 0
row = 5
direction = "OUTPUT"

[pins.B]
track = 1
row = 5
direction = "INPUT"
