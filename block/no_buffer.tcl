# sable8t block design check

# check slew and capacitance instead of repairing them
# repair_design needs a buffer cell, and the library has none until buf_2 is
# drawn, so the flow stops here when anything would need repair. Fanout is not
# counted: the SDC sets no fanout limit, and this OpenROAD crashes when it counts
# fanout violations with none set.
proc repair_design_helper { } {
  set slew [sta::max_slew_violation_count]
  set cap [sta::max_capacitance_violation_count]
  puts "sable8t: no buffer to repair with; $slew slew and $cap capacitance violations"
  if { $slew + $cap > 0 } {
    report_check_types -max_slew -max_capacitance -violators
    puts "Error: sable8t block needs repair, and the library has no buffer"
    exit 1
  }
}
