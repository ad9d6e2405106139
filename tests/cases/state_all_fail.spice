* sable8t_state_all_fail test schematic
* B reaches its Activ through two contacts and drives no device.
.SUBCKT sable8t_state_all_fail A B Y VDD VSS
MP0 Y A VDD VDD sg13_lv_pmos w=0.84u l=0.32u ng=1 m=1
.ENDS sable8t_state_all_fail
