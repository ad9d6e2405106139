# pins on the lowest and highest tracks that hold one
cell = "sable8t_pin_rows_2_6"

[pins.A]
track = 0
direction = "INPUT"
row = 2

[pins.Y]
track = 3
direction = "OUTPUT"
row = 6
