# sable8t block constraints

# set the budget
# The block is combinational. Inputs arrive 0.4 ns after the virtual clock's edge
# and outputs are taken 0.4 ns before the next, so 1.2 ns remains for any path.
create_clock -name vclk -period 2.0
set_input_delay 0.4 -clock vclk [all_inputs]
set_output_delay 0.4 -clock vclk [all_outputs]

# drive the inputs and load the outputs
set_driving_cell -lib_cell sable8t_inv_1 -pin Y [all_inputs]
set_load 0.005 [all_outputs]
