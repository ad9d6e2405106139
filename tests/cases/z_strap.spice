* sable8t_z_strap test schematic
.SUBCKT sable8t_z_strap A Y VDD VSS
.ENDS sable8t_z_strap
