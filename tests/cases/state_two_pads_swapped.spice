* sable8t_state_two_pads_swapped test schematic
* A reaches its Activ and B its poly through one contact each, and neither drives a device.
.SUBCKT sable8t_state_two_pads_swapped A B VDD VSS
.ENDS sable8t_state_two_pads_swapped
