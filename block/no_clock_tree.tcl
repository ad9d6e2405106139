# sable8t block: no clock tree
#
# The block is combinational and its SDC clock is virtual, so there is no clock
# net to build a tree on, and the library has no buffer to build it with. The
# flow runs this before its CTS step: it replaces clock_tree_synthesis with a
# check that no clock has a source, and stops the flow otherwise.

# check that every clock is virtual instead of building a tree
proc clock_tree_synthesis { args } {
  foreach clock [all_clocks] {
    if { [llength [get_property $clock sources]] > 0 } {
      puts "Error: sable8t block has a clock net on [get_name $clock], and the library has no buffer"
      exit 1
    }
  }
  puts "sable8t: [llength [all_clocks]] clocks, all virtual; no clock tree built"
}
