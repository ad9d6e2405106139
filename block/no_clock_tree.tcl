# sable8t block clock check

# read the clock definitions of an SDC file
# Runs the file in a safe interpreter where the two clock commands record what
# they were given and every other command returns a stand-in object, so the
# file's own Tcl still runs. Gives a list of {name generated sources}.
proc sable8t_sdc_clocks { path } {
  set reader [interp create -safe]
  interp eval $reader {
    set clocks {}

    # stand in for every other command
    proc unknown { args } {
      return "\[[join $args]\]"
    }

    # record a clock and its sources
    proc create_clock { args } {
      set name ""
      set sources {}
      while { [llength $args] > 0 } {
        set args [lassign $args word]
        switch -- $word {
          -name { set args [lassign $args name] }
          -period - -waveform - -comment { set args [lassign $args value] }
          -add {}
          default {
            if { [string match -* $word] } {
              error "create_clock option $word is not known"
            }
            lappend sources $word
          }
        }
      }
      if { $name eq "" && [llength $sources] == 0 } {
        error "create_clock without a name or a source"
      }
      lappend ::clocks [list $name 0 $sources]
    }

    # record a generated clock by its name
    proc create_generated_clock { args } {
      set name "without a name"
      set index [lsearch -exact $args -name]
      if { $index >= 0 } {
        set name [lindex $args [expr { $index + 1 }]]
      }
      lappend ::clocks [list $name 1 $args]
    }
  }

  # read the whole file
  set stream [open $path r]
  set text [read $stream]
  close $stream
  if { [catch { interp eval $reader $text } message] } {
    interp delete $reader
    error $message
  }
  set clocks [interp eval $reader { set clocks }]
  interp delete $reader
  return $clocks
}

# stop the flow on a clock check error
proc sable8t_clock_error { message } {
  puts "Error: $message"
  exit 1
}

# check that every clock is virtual instead of building a tree
# The block is combinational, so there is no clock net to build a tree on, and
# the library has no clock buffer to build it with.
proc clock_tree_synthesis { args } {
  # stop on a clock net in STA
  foreach clock [all_clocks] {
    if { [llength [get_property $clock sources]] > 0 } {
      sable8t_clock_error "sable8t block has a clock net on [get_name $clock], and the library has no clock buffer"
    }
  }

  # read the block's own SDC
  # The SDC loaded here was written by OpenSTA in an earlier stage, and a clock
  # on a mistyped port comes out of it as a virtual clock. The original shows
  # what the clock was meant for.
  if { ![info exists ::env(SDC_FILE)] || $::env(SDC_FILE) eq "" } {
    sable8t_clock_error "sable8t block clock check needs SDC_FILE, the block's own SDC"
  }
  set sdc $::env(SDC_FILE)
  if { ![file isfile $sdc] } {
    sable8t_clock_error "sable8t block SDC $sdc does not exist"
  }
  if { [catch { sable8t_sdc_clocks $sdc } definitions] } {
    sable8t_clock_error "sable8t block SDC $sdc cannot be read to the end: $definitions"
  }

  # stop on a clock meant for a port or pin
  set virtual {}
  foreach definition $definitions {
    lassign $definition name generated sources
    if { $generated } {
      sable8t_clock_error "sable8t block SDC defines generated clock $name, and the library has no clock buffer"
    }
    if { [llength $sources] > 0 } {
      sable8t_clock_error "sable8t block SDC puts clock $name on [join $sources {, }], and the library has no clock buffer"
    }
    lappend virtual $name
  }

  # match the clocks in STA to the SDC's virtual clocks
  set virtual [lsort -unique $virtual]
  set held [lsort -unique [lmap clock [all_clocks] { get_name $clock }]]
  if { $held ne $virtual } {
    sable8t_clock_error "sable8t block has clocks {$held} in STA, but its SDC defines virtual clocks {$virtual}"
  }

  puts "sable8t: [llength [all_clocks]] clocks, all virtual; no clock tree built"
}
