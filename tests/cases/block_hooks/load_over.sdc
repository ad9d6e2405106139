# sable8t hook case: a load just over inv_1's 0.3 pF limit

create_clock -name vclk -period 2.0
set_load 0.31 [get_ports y]
