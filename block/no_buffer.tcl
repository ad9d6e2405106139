# sable8t block design check

# check slew and capacitance instead of repairing them
# The netlist chooses every driver, and a buffer or resize from repair_design
# would hide a driver that is too weak, so the flow stops here when anything
# would need repair. Fanout is not counted: the SDC sets no fanout limit, and
# this OpenROAD crashes when it counts fanout violations with none set.
proc repair_design_helper { } {
  set slew [sta::max_slew_violation_count]
  set cap [sta::max_capacitance_violation_count]
  puts "sable8t: repair_design not run; $slew slew and $cap capacitance violations"
  if { $slew + $cap > 0 } {
    report_check_types -max_slew -max_capacitance -violators
    puts "Error: sable8t block needs repair; give the net a stronger driver in the netlist"
    exit 1
  }
}
