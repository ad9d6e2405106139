# gate point off the lambda grid
cell = "sable8t_transistor_at_float"

[[transistor]]
name = "MN0"
type = "nmos"
at = [16.5, 14]
w_um = 0.74
l_um = 0.13
