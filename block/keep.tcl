# sable8t block: keep the shared bus as drawn
#
# Repair and buffering must not split the tri-state bus. The flow runs this
# before the floorplan's repair.

# mark the bus nets
foreach net [get_nets bus*] {
  set_dont_touch $net
}
