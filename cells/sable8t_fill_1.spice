* sable8t_fill_1 schematic
.SUBCKT sable8t_fill_1 VDD VSS
.ENDS sable8t_fill_1
