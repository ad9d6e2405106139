* sable8t_wide_strap test schematic
* B reaches its Activ through two contacts, Y its own through one, and neither drives a device.
.SUBCKT sable8t_wide_strap B Y VDD VSS
.ENDS sable8t_wide_strap
