cell = "sable8t_wide_strap"
schematic = "wide_strap.spice"

[[wide]]
at = [20, 30]

[pins.Y]
track = 0
row = 6
direction = "OUTPUT"

[pins.B]
track = 1
row = 2
direction = "INPUT"
