* sable8t_einvn_1 schematic
.SUBCKT sable8t_einvn_1 A TE_B Z VDD VSS
MN0 TE TE_B VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MP0 TE TE_B VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
MN1 N1 A VSS VSS sg13_lv_nmos w=0.70u l=0.13u ng=1 m=1
MN2 Z TE N1 VSS sg13_lv_nmos w=0.70u l=0.13u ng=1 m=1
MP1 P1 A VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 m=1
MP2 Z TE_B P1 VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 m=1
.ENDS sable8t_einvn_1
