# inv_1 settings with MP0 set as an NMOS and MN0 renamed
cell = "sable8t_inv_1"
schematic = "../../cells/sable8t_inv_1.spice"

[[transistor]]
name = "MN1"
type = "nmos"
at = [16, 14]
w_um = 0.74
l_um = 0.13

[[transistor]]
name = "MP0"
type = "nmos"
at = [16, 48]
w_um = 1.12
l_um = 0.13

[pins.A]
track = 0
direction = "INPUT"
row = 3

[pins.Y]
track = 1
direction = "OUTPUT"
row = 3
