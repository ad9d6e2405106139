* sable8t_positive_cycle schematic
* MN0 is drawn with no contacts, so its gate, source and drain float.
.SUBCKT sable8t_positive_cycle VDD VSS
MN0 D G S VSS sg13_lv_nmos w=3.2u l=0.13u ng=1 m=1
.ENDS sable8t_positive_cycle
