* sable8t_state_l_overlap test schematic
.SUBCKT sable8t_state_l_overlap A Y VDD VSS
MP0 Y A VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
.ENDS sable8t_state_l_overlap
