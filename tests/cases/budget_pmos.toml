# MP0 at the widest single-finger PMOS the row holds
cell = "sable8t_budget_pmos"

[[transistor]]
name = "MP0"
type = "pmos"
at = [12, 48]
w_um = 1.125
l_um = 0.13
