cell = "sable8t_garbled"
[pins.A
track = 0
