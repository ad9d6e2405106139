# sable8t hook case: a clock on a port, then a virtual clock

create_clock -name clk -period 2.0 [get_ports clk]
create_clock -name vclk -period 2.0
