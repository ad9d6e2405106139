# one NMOS whose gate point (12, 20) lies in the poly of every gate_*.cif source
cell = "sable8t_gate_case"
schematic = "gate_case.spice"

[[transistor]]
name = "MN0"
type = "nmos"
at = [12, 20]
w_um = 2.0
l_um = 0.13
