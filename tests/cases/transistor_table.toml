# one transistor written as a table, not an array of tables
cell = "sable8t_transistor_table"

[transistor]
name = "MN0"
type = "nmos"
at = [16, 14]
w_um = 0.74
l_um = 0.13
