* sable8t_wide_strap_free test schematic
* B reaches its Activ through two contacts and drives no device.
.SUBCKT sable8t_wide_strap_free B Y VDD VSS
.ENDS sable8t_wide_strap_free
