* sable8t_buf_2 schematic
.SUBCKT sable8t_buf_2 A X VDD VSS
MN0 X_B A VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MP0 X_B A VDD VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
MN1 X X_B VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP1 X X_B VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MN2 X X_B VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP2 X X_B VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ENDS sable8t_buf_2
