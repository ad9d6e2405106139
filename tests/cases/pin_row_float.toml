# Metal1 track given as a float
cell = "sable8t_pin_row_float"

[pins.A]
track = 0
direction = "INPUT"
row = 3.0
