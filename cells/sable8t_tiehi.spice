* sable8t_tiehi schematic
* MN0 holds the inner node N1 low, and MP0 drives L_HI from VDD.
.SUBCKT sable8t_tiehi L_HI VDD VSS
MN0 N1 N1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MP0 L_HI N1 VDD VDD sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1
.ENDS sable8t_tiehi
