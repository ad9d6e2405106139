# sable8t block constraints
#
# The block is combinational. A virtual clock of 2 ns gives each path a budget:
# inputs arrive 0.4 ns after the edge and outputs are taken 0.4 ns before the
# next, so 1.2 ns remains from any input to any output.

# set the budget
create_clock -name vclk -period 2.0
set_input_delay 0.4 -clock vclk [all_inputs]
set_output_delay 0.4 -clock vclk [all_outputs]

# drive the inputs and load the outputs
set_driving_cell -lib_cell sable8t_inv_1 -pin Y [all_inputs]
set_load 0.005 [all_outputs]
