* sable8t_z_strap_mirror test schematic
.SUBCKT sable8t_z_strap_mirror A Y VDD VSS
.ENDS sable8t_z_strap_mirror
