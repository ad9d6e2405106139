* sable8t_state_pads_close test schematic
* B reaches its Activ through two contacts and drives no device.
.SUBCKT sable8t_state_pads_close A B Y VDD VSS
MN0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
.ENDS sable8t_state_pads_close
