# inv_1 settings with MN0 wider than its schematic says
cell = "sable8t_inv_1"
schematic = "../../cells/sable8t_inv_1.spice"

[[transistor]]
name = "MN0"
type = "nmos"
at = [16, 14]
w_um = 0.84
l_um = 0.13

[[transistor]]
name = "MP0"
type = "pmos"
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
