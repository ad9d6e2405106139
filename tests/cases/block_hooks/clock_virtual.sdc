# sable8t hook case: one virtual clock

create_clock -name vclk -period 2.0
