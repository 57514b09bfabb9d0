set root [file normalize [file join [file dirname [info script]] .. ..]]
set out [file join $root build block]
set report [file join $out 6_timing.rpt]
set corners {typ_3p30V_27C slow_3p00V_27C}

# DESIGN AND CORNERS
# Both corners take the one SPEF that OpenRCX wrote with the kit's nominal rules.
read_db [file join $out 6_final.odb]
define_corners {*}$corners
foreach corner $corners {
  read_liberty -corner $corner [file join $root build lib ebhv_$corner.lib]
}
read_sdc [file join $root blocks shiftreg16 shiftreg16.sdc]
foreach corner $corners {
  read_spef -corner $corner [file join $out 6_final.spef]
}

# CHECKS BY CAPTURE EDGE
# -rise_to and -fall_to name the capture edge of clk, and each section keeps its three worst paths.
set channel [open $report w]
close $channel
foreach corner $corners {
  foreach {check delay} {setup max hold min} {
    foreach edge {rise fall} {
      set channel [open $report a]
      puts $channel "==== corner $corner check $check capture $edge"
      close $channel
      report_checks -path_delay $delay -${edge}_to [get_clocks clk] -scenes $corner -group_path_count 3 \
        -format full_clock_expanded -digits 4 >> $report
    }
  }
}
set channel [open $report a]
puts $channel "==== end"
close $channel
puts "sta: wrote $report"
