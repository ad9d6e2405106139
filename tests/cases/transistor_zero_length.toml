# zero L
cell = "sable8t_transistor_zero_length"

[[transistor]]
name = "MN0"
type = "nmos"
at = [16, 14]
w_um = 0.74
l_um = 0.0
