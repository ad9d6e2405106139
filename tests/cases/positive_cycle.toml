# MN0 is 3.2 um wide: with its two Gat.c end caps and the poly margins it needs
# 3.74 um of a 3.36 um row, so the cell height closes a positive cycle
cell = "sable8t_positive_cycle"
schematic = "positive_cycle.spice"

[[transistor]]
name = "MN0"
type = "nmos"
at = [12, 20]
w_um = 3.2
l_um = 0.13
