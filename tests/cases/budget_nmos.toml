# MN0 at the widest single-finger NMOS the row holds
cell = "sable8t_budget_nmos"

[[transistor]]
name = "MN0"
type = "nmos"
at = [12, 15]
w_um = 0.89
l_um = 0.13
