* sable8t_state_side_wide test schematic
* B reaches its Activ through two contacts, Y its own through one, and neither drives a device.
.SUBCKT sable8t_state_side_wide B Y VDD VSS
.ENDS sable8t_state_side_wide
