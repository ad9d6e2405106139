cell = "sable8t_three_straps_crossing"
