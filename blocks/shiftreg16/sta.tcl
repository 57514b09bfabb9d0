set root [file normalize [file join [file dirname [info script]] .. ..]]
set out [file join $root build block]
set report [file join $out 6_timing.rpt]

# DESIGN AND CORNERS
# Every corner with a built Liberty is timed. All take the one SPEF that OpenRCX wrote with the
# kit's nominal rules.
set corners {}
foreach lib [lsort [glob [file join $root build lib ebhv_*.lib]]] {
  lappend corners [string range [file rootname [file tail $lib]] 5 end]
}
read_db [file join $out 6_final.odb]
define_corners {*}$corners
foreach corner $corners {
  read_liberty -corner $corner [file join $root build lib ebhv_$corner.lib]
}
read_sdc [file join $root blocks shiftreg16 shiftreg16.sdc]
foreach corner $corners {
  read_spef -corner $corner [file join $out 6_final.spef]
}

proc section {title} {
  global report
  set channel [open $report a]
  puts $channel "==== $title"
  close $channel
}

# CHECKS BY CAPTURE EDGE
# -rise_to and -fall_to name the capture edge of clk, and each section keeps its three worst paths.
close [open $report w]
foreach corner $corners {
  foreach {check delay} {setup max hold min} {
    foreach edge {rise fall} {
      section "corner $corner check $check capture $edge"
      report_checks -path_delay $delay -${edge}_to [get_clocks clk] -scenes $corner -group_path_count 3 \
        -format full_clock_expanded -digits 4 >> $report
    }
  }
}

# SLEW AND LOAD LIMITS
# Without -violators each table holds the pin of least slack, so one MET row clears the table.
foreach corner $corners {
  section "corner $corner limits"
  report_check_types -max_slew -max_capacitance -scenes $corner -digits 4 >> $report
}

# PARASITICS
# A driver whose net has no load has no wire, so it is the one kind left without parasitics.
section "annotation"
report_parasitic_annotation -report_unannotated >> $report
section "unloaded"
set channel [open $report a]
foreach net [[ord::get_db_block] getNets] {
  if {[$net getSigType] ne "SIGNAL"} {
    continue
  }
  set loads [llength [lsearch -all -inline -exact [lmap bterm [$net getBTerms] {$bterm getIoType}] OUTPUT]]
  set drivers {}
  foreach iterm [$net getITerms] {
    if {[$iterm isInputSignal]} {
      incr loads
    } elseif {[$iterm isOutputSignal]} {
      lappend drivers "[[$iterm getInst] getName]/[[$iterm getMTerm] getName]"
    }
  }
  if {$loads == 0} {
    foreach driver $drivers {
      puts $channel $driver
    }
  }
}
close $channel

section "end"
puts "sta: wrote $report"
