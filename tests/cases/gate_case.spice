* sable8t_gate_case schematic
* MN0 has no contacts, so its gate, source and drain float.
.SUBCKT sable8t_gate_case VDD VSS
MN0 D G S VSS sg13_lv_nmos w=2.0u l=0.13u ng=1 m=1
.ENDS sable8t_gate_case
