# pin without its Metal1 track
cell = "sable8t_pin_no_row"

[pins.A]
track = 0
direction = "INPUT"
