* sable8t_buffer_two_stage test schematic
.SUBCKT sable8t_buffer_two_stage A X VDD VSS
MN0 N1 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP0 N1 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MN1 X N1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP1 X N1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ENDS sable8t_buffer_two_stage
