# gate point as one number
cell = "sable8t_transistor_at_number"

[[transistor]]
name = "MN0"
type = "nmos"
at = 16
w_um = 0.74
l_um = 0.13
