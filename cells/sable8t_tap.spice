* sable8t_tap schematic
* The NWell tie and the substrate tie are wires to VDD and VSS.
.SUBCKT sable8t_tap VDD VSS
.ENDS sable8t_tap
