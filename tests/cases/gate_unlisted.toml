# the gate_*.cif sources with no transistor table, so that no gate is checked before extraction
cell = "sable8t_gate_case"
schematic = "gate_case.spice"
