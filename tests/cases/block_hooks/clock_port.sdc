# sable8t hook case: one clock on an input port

create_clock -name clk -period 2.0 [get_ports clk]
