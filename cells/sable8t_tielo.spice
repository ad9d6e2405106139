* sable8t_tielo schematic
* MP0 holds the inner node N1 high, and MN0 drives L_LO from VSS.
.SUBCKT sable8t_tielo L_LO VDD VSS
MN0 L_LO N1 VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1
MP0 N1 N1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
.ENDS sable8t_tielo
