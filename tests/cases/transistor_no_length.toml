# transistor without its L
cell = "sable8t_transistor_no_length"

[[transistor]]
name = "MN0"
type = "nmos"
at = [16, 14]
w_um = 0.74
