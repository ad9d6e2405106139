* sable8t_mux2_1 schematic
.SUBCKT sable8t_mux2_1 A0 A1 S X VDD VSS
MN0 S_B S VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
MP0 S_B S VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
MN1 M S_B A0 VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MP1 M S A0 VDD sg13_lv_pmos w=0.96u l=0.13u ng=1 m=1
MN2 M S A1 VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MP2 M S_B A1 VDD sg13_lv_pmos w=0.96u l=0.13u ng=1 m=1
MN3 X_B M VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP3 X_B M VDD VDD sg13_lv_pmos w=0.96u l=0.13u ng=1 m=1
MN4 X X_B VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP4 X X_B VDD VDD sg13_lv_pmos w=0.96u l=0.13u ng=1 m=1
.ENDS sable8t_mux2_1
