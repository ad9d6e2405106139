# pin on a Metal2 track left of the cell
cell = "sable8t_pin_track_negative"

[pins.A]
track = -1
direction = "INPUT"
row = 3
