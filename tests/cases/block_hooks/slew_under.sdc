# sable8t hook case: an input slew just under the 2.5074 ns limit

create_clock -name vclk -period 2.0
set_input_transition 2.4 [get_ports a]
set_load 0.005 [get_ports y]
