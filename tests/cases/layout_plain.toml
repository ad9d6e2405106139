# no cell settings beyond the name
cell = "sable8t_layout_case"
