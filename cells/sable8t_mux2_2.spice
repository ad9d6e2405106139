* sable8t_mux2_2 schematic
.SUBCKT sable8t_mux2_2 A0 A1 S X VDD VSS
MN0 S_B S VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
MP0 S_B S VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
MN1 N1 A0 VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MN2 X_B S_B N1 VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MP1 P1 A0 VDD VDD sg13_lv_pmos w=0.96u l=0.13u ng=1 m=1
MP2 X_B S P1 VDD sg13_lv_pmos w=0.96u l=0.13u ng=1 m=1
MN3 N2 A1 VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MN4 X_B S N2 VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MP3 P2 A1 VDD VDD sg13_lv_pmos w=0.96u l=0.13u ng=1 m=1
MP4 X_B S_B P2 VDD sg13_lv_pmos w=0.96u l=0.13u ng=1 m=1
MN5 X X_B VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN6 X X_B VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP5 X X_B VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP6 X X_B VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ENDS sable8t_mux2_2
