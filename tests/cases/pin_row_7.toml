# pin A on Metal1 track 7, too near the VDD rail
cell = "sable8t_pin_row_7"

[pins.A]
track = 0
direction = "INPUT"
row = 7
