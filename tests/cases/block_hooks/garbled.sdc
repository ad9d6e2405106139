# sable8t hook case: a command cut short

create_clock -name vclk -period 2.0
set_load 0.29 [get_ports y
