* sable8t_netlist_buf schematic that never closes its subcircuit
.SUBCKT sable8t_netlist_buf A Y VDD VSS
MN0 N1 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP0 N1 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MN1 Y N1 VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=1 m=1
MP1 Y N1 VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1
