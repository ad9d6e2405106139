# pin given as a number instead of a table
cell = "sable8t_pin_flat"

[pins]
A = 3
