# transistor of a type the reader does not know
cell = "sable8t_transistor_type"

[[transistor]]
name = "MN0"
type = "nfet"
at = [16, 14]
w_um = 0.74
l_um = 0.13
