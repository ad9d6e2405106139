# sable8t block bus nets

# keep the bus nets from repair and buffering
foreach net [get_nets bus*] {
  set_dont_touch $net
}
