# sable8t block: keep the bus drivers as drawn
#
# The flow runs this after the power grid, since an instance marked do not
# touch is left out of global_connect and would lose its rails.

# mark every driver on the bus
foreach inst [get_cells bus_*] {
  set_dont_touch $inst
}
