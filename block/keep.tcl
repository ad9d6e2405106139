# sable8t block kept nets

# keep the bus nets from repair and buffering
foreach net [get_nets bus*] {
  set_dont_touch $net
}

# keep the enable and bypass buffers
# The floorplan's remove_buffers takes out every buffer of the netlist, and the
# block's buf_2 drivers are meant. A buffer on a net marked do not touch stays.
foreach net [concat [get_nets en_b*] [get_nets byp_x]] {
  set_dont_touch $net
}
