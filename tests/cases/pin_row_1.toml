# pin A on Metal1 track 1, too near the VSS rail
cell = "sable8t_pin_row_1"

[pins.A]
track = 0
direction = "INPUT"
row = 1
