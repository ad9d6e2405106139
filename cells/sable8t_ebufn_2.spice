* sable8t_ebufn_2 schematic
.SUBCKT sable8t_ebufn_2 A TE_B Z VDD VSS
MN0 A_B A VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MP0 A_B A VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 m=1
MN1 TE TE_B VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MP1 TE TE_B VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 m=1
MN2 N1 A_B VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN3 Z TE N1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN4 N2 A_B VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN5 Z TE N2 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP2 P1 A_B VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP3 Z TE_B P1 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP4 P2 A_B VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP5 Z TE_B P2 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ENDS sable8t_ebufn_2
