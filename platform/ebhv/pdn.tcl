# GLOBAL CONNECTIONS
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect

set_voltage_domain -name CORE -power VDD -ground VSS

# RAIL WIDTH
# Followpins take the width of the rails drawn in the row cells, which the rule table sets.
set rail_shape [lindex [[lindex [[[[ord::get_db] findMaster ebhv_tap_1] findMTerm VSS] getMPins] 0] getGeometry] 0]
set rail_width [ord::dbu_to_microns [$rail_shape getDY]]

# CORE GRID
# TopMetal1 and TopMetal2 carry the straps, as in the kit's own platform, and their ends at the die edge
# are pins, so the grid can be fed from outside. A pair of straps with its offset needs a core 12.4 um
# (three rows) high for TopMetal2, as a two-row core stops pdngen with PDN-0185, and by the same sum
# 14.4 um wide for TopMetal1.
define_pdn_grid -name core -voltage_domains CORE -pins {TopMetal1 TopMetal2}
add_pdn_stripe -grid core -layer Metal1 -width $rail_width -followpins
add_pdn_stripe -grid core -layer TopMetal1 -width 2.2 -spacing 4.0 -pitch 24.0 -offset 6.0 -extend_to_boundary
add_pdn_stripe -grid core -layer TopMetal2 -width 2.2 -spacing 4.0 -pitch 16.0 -offset 4.0 -extend_to_boundary
add_pdn_connect -grid core -layers {Metal1 TopMetal1}
add_pdn_connect -grid core -layers {TopMetal1 TopMetal2}

pdngen
