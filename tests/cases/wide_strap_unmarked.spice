* sable8t_wide_strap_unmarked test schematic
* B reaches its Activ through two contacts and drives no device.
.SUBCKT sable8t_wide_strap_unmarked B Y VDD VSS
.ENDS sable8t_wide_strap_unmarked
