* char_einvn: one three-state inverter, low-true enable, for deck tests, never simulated
.subckt sable8t_case_einvn A TE_B Z VDD VSS
X0 P TE_B VDD VDD sg13_lv_pmos w=1.12u l=0.13u
X1 Z A P VDD sg13_lv_pmos w=1.12u l=0.13u
X2 Z A N VSS sg13_lv_nmos w=0.74u l=0.13u
X3 N E VSS VSS sg13_lv_nmos w=0.74u l=0.13u
X4 E TE_B VDD VDD sg13_lv_pmos w=0.56u l=0.13u
X5 E TE_B VSS VSS sg13_lv_nmos w=0.42u l=0.13u
.ends sable8t_case_einvn
