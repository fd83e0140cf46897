# PDN_TCL of the scarp block.
#
# VSS/VDD as the ihp-sg13g2 platform draws them: Metal1 follow-pins on every row rail and a
# TopMetal1/TopMetal2 core ring, the follow-pins stacked up to the ring (Metal1 -> TopMetal1).
# Unlike the platform, no VDD/VSS stripe crosses the core: a Metal1 -> TopMetal1 stack on a
# rail needs a TopVia1 landing pad on Metal5 taller than the rail, which the strap bands
# beside every rail leave no room for (pdngen refuses it, or M5.b fails). The stacks sit on
# the ring, outside the rows, where no strap runs.
#
# VDD2 (2.4 V) and VDDH (3.3 V): horizontal Metal5 stripes on the library's strap plan
# (scarpshift.tech.strap_plan(): both bands of each net in every double-height row pair,
# mirror-symmetric, so they meet the straps of cells placed R0 or MX), fed by TopMetal1
# stripes (Metal5 -> TopMetal1; without that connect pdngen drops the Metal5 stripes).
# The platform's own Metal5 stays a routing layer: no vertical Metal5 is drawn, it would
# short the cells' horizontal Metal5 straps.
# A TopMetal1 pair sits at each core edge, so pdngen's trim leaves every Metal5 stripe
# running from edge to edge (less than a pair's width, shorter than any strap cell).
# Band offsets come from the strap plan through $::env(SCARP_STRAPS_TCL) (scarp block).
source $::env(SCARP_STRAPS_TCL)

add_global_connection -net {VDD}  -pin_pattern {^VDD$}  -power
add_global_connection -net {VSS}  -pin_pattern {^VSS$}  -ground
add_global_connection -net {VDD2} -pin_pattern {^VDD2$} -power
add_global_connection -net {VDDH} -pin_pattern {^VDDH$} -power
# our instances are dont-touch (block/dont_touch.tcl), which global_connect skips:
# lift the flag while their supply pins are connected
set scarp_dt {}
foreach inst [[ord::get_db_block] getInsts] {
  if { [$inst isDoNotTouch] } { lappend scarp_dt $inst; $inst setDoNotTouch 0 }
}
global_connect
foreach inst $scarp_dt { $inst setDoNotTouch 1 }

set_voltage_domain -name {CORE} -power {VDD} -ground {VSS} -secondary_power {VDD2 VDDH}

define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {TopMetal1 TopMetal2}
add_pdn_ring -grid {grid} -layers {TopMetal1 TopMetal2} -widths {3.0} -spacings {2.0} \
  -core_offsets {4.5} -nets {VDD VSS}
add_pdn_stripe -grid {grid} -layer {Metal1} -width {0.44} -pitch {7.56} -offset {0} \
  -followpins -extend_to_core_ring
add_pdn_connect -grid {grid} -layers {Metal1 TopMetal1}
add_pdn_connect -grid {grid} -layers {TopMetal1 TopMetal2}

# both bands of each strap net, one stripe per band, every double-height row pair
# (pdngen's offset is to the stripe's centre line)
foreach {net y0 y1} $scarp_strap_bands {
  add_pdn_stripe -grid {grid} -layer {Metal5} -nets [list $net] -width [expr {$y1 - $y0}] \
    -pitch $scarp_dh_pitch -offset [expr {($y0 + $y1) / 2.0}]
}
# TopMetal1 VDD2/VDDH pairs: first at the left core edge, last ending at the right one
set core [[ord::get_db_block] getCoreArea]
set dbu [[ord::get_db_block] getDbUnitsPerMicron]
set core_w [expr {double([$core dx]) / $dbu}]
set tw 2.2
set ts 2.0
set pitch [expr {floor(($core_w - 2 * $tw - $ts) / 3.0 * 100) / 100.0}]
add_pdn_stripe -grid {grid} -layer {TopMetal1} -nets {VDD2 VDDH} -width $tw -spacing $ts \
  -pitch $pitch -offset [expr {$tw / 2.0}]
add_pdn_connect -grid {grid} -layers {Metal5 TopMetal1}
