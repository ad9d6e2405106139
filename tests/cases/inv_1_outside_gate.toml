# gate point outside any gate of inv_1
cell = "sable8t_inv_1"

[[transistor]]
name = "MN0"
type = "nmos"
at = [2, 2]
w_um = 0.74
l_um = 0.13

[pins.A]
track = 0
direction = "INPUT"
row = 3

[pins.Y]
track = 1
direction = "OUTPUT"
row = 3
