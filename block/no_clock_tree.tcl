# sable8t block clock check

# check that every clock is virtual instead of building a tree
# The block is combinational, so there is no clock net to build a tree on, and
# the library has no buffer to build it with.
proc clock_tree_synthesis { args } {
  foreach clock [all_clocks] {
    if { [llength [get_property $clock sources]] > 0 } {
      puts "Error: sable8t block has a clock net on [get_name $clock], and the library has no buffer"
      exit 1
    }
  }
  puts "sable8t: [llength [all_clocks]] clocks, all virtual; no clock tree built"
}
