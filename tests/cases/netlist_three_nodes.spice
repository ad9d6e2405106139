* sable8t_netlist_buf schematic with a card short of its nodes
.SUBCKT sable8t_netlist_buf A Y VDD VSS
MN0 N1 A sg13_lv_nmos w=0.74u l=0.13u
.ENDS sable8t_netlist_buf
