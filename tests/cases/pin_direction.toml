# pin with a direction LEF does not know
cell = "sable8t_pin_direction"

[pins.A]
track = 0
direction = "IN"
row = 3
