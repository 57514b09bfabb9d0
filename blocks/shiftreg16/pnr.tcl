set root [file normalize [file join [file dirname [info script]] .. ..]]
set block [file join $root blocks shiftreg16]
set platform [file join $root platform ebhv]
set out [file join $root build block]
set kit [file join $::env(PDK_ROOT) ihp-sg13g2]
set started [clock milliseconds]

proc step_done {name} {
  global started
  puts [format "pnr: %-20s done at %6.1f s" $name [expr {([clock milliseconds] - $started) / 1000.0}]]
}

proc row_of {inst} {
  foreach row [[ord::get_db_block] getRows] {
    set box [$row getBBox]
    if {[[$inst getBBox] yMin] == [$box yMin] && [[$inst getBBox] xMin] >= [$box xMin]
        && [[$inst getBBox] xMax] <= [$box xMax]} {
      return $row
    }
  }
  return ""
}

# READ
read_lef [file join $kit libs.ref sg13g2_stdcell lef sg13g2_tech.lef]
read_lef [file join $root lef ebhv_site.lef]
foreach lef [lsort [glob [file join $root build lef ebhv_*.lef]]] {
  if {[file tail $lef] ne "ebhv_site.lef"} {
    read_lef $lef
  }
}
read_liberty [file join $root build lib ebhv_typ_3p30V_27C.lib]
read_verilog [file join $block shiftreg16.v]
link_design shiftreg16
read_sdc [file join $block shiftreg16.sdc]
step_done read

# FLOORPLAN
# Six rows of 134 sites. Rows start on whole row heights from the die corner, and the core corner lies
# on the Metal1 and Metal2 tracks. The margin of one row height holds the signal pins and the ends of
# the TopMetal straps.
initialize_floorplan -site ebhvSite -die_area {0 0 74.88 40.32} -core_area {5.28 5.04 69.6 35.28}
source [file join $platform make_tracks.tcl]
step_done floorplan

# TAPS AND ENDCAPS
source [file join $platform tapcell.tcl]
set tap_width [[[ord::get_db] findMaster ebhv_tap_1] getWidth]
set taps {}
foreach inst [[ord::get_db_block] getInsts] {
  if {[[$inst getMaster] getName] eq "ebhv_tap_1"} {
    dict lappend taps [[row_of $inst] getName] [[$inst getBBox] xMin]
  }
}
foreach row [[ord::get_db_block] getRows] {
  set xs [lsort -integer [dict get $taps [$row getName]]]
  if {[lindex $xs 0] != [[$row getBBox] xMin] || [lindex $xs end] != [[$row getBBox] xMax] - $tap_width} {
    error "pnr: [$row getName] does not start and end with ebhv_tap_1"
  }
  foreach left [lrange $xs 0 end-1] right [lrange $xs 1 end] {
    if {[ord::dbu_to_microns [expr {$right - $left}]] > $ebhv_tap_max_spacing} {
      error "pnr: taps in [$row getName] stand [ord::dbu_to_microns [expr {$right - $left}]] um apart"
    }
  }
}
step_done tapcell

# POWER GRID
source [file join $platform pdn.tcl]
step_done pdn

# PLACEMENT
# place_pins of OpenROAD 26Q2 has no random mode left (-random_seed is obsolete) and global_placement
# takes no seed. Runs on 1, 2 and 8 threads gave the same DEF.
place_pins -hor_layers Metal3 -ver_layers Metal2
step_done place_pins
global_placement -density 0.7
step_done global_placement
detailed_placement
check_placement -verbose
tee -file [file join $out 3_area.rpt] {report_design_area}
step_done detailed_placement

# FILL
# Every gap is filled, because ThickGateOx, NWell and pSD reach past the cell box and a gap of
# 0.86 to 1.72 um would break TGO.e.
filler_placement {ebhv_fill_4 ebhv_fill_1}
check_placement -verbose
foreach row [[ord::get_db_block] getRows] {
  set covered 0
  foreach inst [[ord::get_db_block] getInsts] {
    if {[row_of $inst] eq $row} {
      incr covered [[$inst getBBox] getDX]
    }
  }
  if {$covered != [[$row getBBox] dx]} {
    error "pnr: [$row getName] is not filled, [ord::dbu_to_microns $covered] of [ord::dbu_to_microns [[$row getBBox] dx]] um covered"
  }
}
step_done filler_placement

# ROUTING
set_routing_layers -signal Metal2-Metal5
global_route -verbose
step_done global_route
# Fixed seed of the router's random choices
detailed_route -or_seed 1 -output_drc [file join $out 5_route_drc.rpt] -verbose 1
if {[file size [file join $out 5_route_drc.rpt]] > 0} {
  error "pnr: detailed_route left violations, see [file join $out 5_route_drc.rpt]"
}
tee -file [file join $out 5_wire_length.rpt] {report_wire_length -summary -detailed_route}
step_done detailed_route

# ANTENNA CHECK
# Our library has no diode cell, so a violation stops the block and nothing is repaired. With no gate
# area on any instance pin check_antennas reports nothing whatever the wiring, so that stops it too.
set gate_pins 0
foreach net [[ord::get_db_block] getNets] {
  if {![$net isSpecial]} {
    foreach iterm [$net getITerms] {
      if {[[$iterm getMTerm] hasDefaultAntennaModel]} {
        incr gate_pins
      }
    }
  }
}
if {$gate_pins == 0} {
  error "pnr: no instance pin carries an ANTENNAGATEAREA, so check_antennas cannot find a violation"
}
set antenna_report [file join $out 5_antenna.rpt]
file delete -force $antenna_report
tee -variable antenna_log [list check_antennas -report_file $antenna_report]
if {![file exists $antenna_report]
    || ![regexp {Found (\d+) net violations} $antenna_log -> net_violations]
    || ![regexp {Found (\d+) pin violations} $antenna_log -> pin_violations]} {
  error "pnr: check_antennas gave no count of net and pin violations"
}
if {$net_violations > 0 || $pin_violations > 0} {
  error "pnr: check_antennas found $net_violations net and $pin_violations pin violations, see $antenna_report"
}
puts "pnr: check_antennas on $gate_pins gate pins, 0 net and 0 pin violations"
step_done check_antennas

# RESULTS
write_db [file join $out 6_final.odb]
write_def [file join $out 6_final.def]
write_verilog [file join $out 6_final.v]
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file [file join $kit libs.tech librelane openrcx IHP_rcx_patterns.rules]
write_spef [file join $out 6_final.spef]
step_done write
