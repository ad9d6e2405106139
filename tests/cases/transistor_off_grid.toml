# W off the 5 nm grid
cell = "sable8t_transistor_off_grid"

[[transistor]]
name = "MN0"
type = "nmos"
at = [16, 14]
w_um = 0.742
l_um = 0.13
