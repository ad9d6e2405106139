* sable8t_mux4_1 schematic
.SUBCKT sable8t_mux4_1 A0 A1 A2 A3 S0 S1 X VDD VSS
MN0 S0_B S0 VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
MP0 S0_B S0 VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
MN1 M0 S0_B A0 VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
MP1 M0 S0 A0 VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
MN2 M0 S0 A1 VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
MP2 M0 S0_B A1 VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
MN3 M1 S0_B A2 VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
MP3 M1 S0 A2 VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
MN4 M1 S0 A3 VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
MP4 M1 S0_B A3 VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
MN5 S1_B S1 VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
MP5 S1_B S1 VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
MN6 M S1_B M0 VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
MP6 M S1 M0 VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
MN7 M S1 M1 VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
MP7 M S1_B M1 VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
MN8 X_B M VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
MP8 X_B M VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
MN9 X X_B VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP9 X X_B VDD VDD sg13_lv_pmos w=0.96u l=0.13u ng=1 m=1
.ENDS sable8t_mux4_1
