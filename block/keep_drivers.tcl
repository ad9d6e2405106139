# sable8t block bus drivers

# keep every bus driver as drawn
# This runs after the power grid, because an instance marked do not touch is
# left out of global_connect and would lose its rails.
foreach inst [get_cells bus_*] {
  set_dont_touch $inst
}
