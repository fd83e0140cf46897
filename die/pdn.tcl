# PDN_TCL of the scarp-shift test die: the block's supply scheme (block/pdn.tcl) in a pad ring.
#
# VDD/VSS: Metal1 follow-pins on every row rail and a TopMetal1/TopMetal2 core ring joined
# to the pad ring's vdd/vss (-connect_to_pads). As in the block, no VDD/VSS stripe crosses
# the core (a Metal1 -> TopMetal1 stack on a rail leaves no room beside the strap bands).
# VDD2 (2.4 V) and VDDH (3.3 V): rings of their own beside VDD/VSS, joined by
# -connect_to_pads to the core-side `pad` pin (Metal2/Metal3 at the inner edge) of their
# IOPadAnalog pads (sg13g2_IOPad_vdd2, sg13g2_IOPad_vddh), and inside the core the block's
# Metal5 stripes on the library's strap plan (scarpshift.tech.strap_plan()) fed by
# TopMetal1 stripes that reach the ring.
source $::env(SCARP_STRAPS_TCL)

add_global_connection -net {VDD}  -pin_pattern {^VDD$}  -power
add_global_connection -net {VSS}  -pin_pattern {^VSS$}  -ground
add_global_connection -net {VDD2} -pin_pattern {^VDD2$} -power
add_global_connection -net {VDDH} -pin_pattern {^VDDH$} -power
add_global_connection -net {VDD2} -inst_pattern {^sg13g2_IOPad_vdd2$} -pin_pattern {^pad$} -power
add_global_connection -net {VDDH} -inst_pattern {^sg13g2_IOPad_vddh$} -pin_pattern {^pad$} -power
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
add_pdn_ring -grid {grid} -layers {TopMetal1 TopMetal2} -widths {5.0} -spacings {2.0} \
  -core_offsets {4.5} -nets {VDD2 VDDH VSS VDD} -connect_to_pads -connect_to_pad_layers {Metal2 Metal3}
add_pdn_stripe -grid {grid} -layer {Metal1} -width {0.44} -pitch {7.56} -offset {0} \
  -followpins -extend_to_core_ring
add_pdn_connect -grid {grid} -layers {Metal1 TopMetal1}
add_pdn_connect -grid {grid} -layers {TopMetal1 TopMetal2}

foreach {net y0 y1} $scarp_strap_bands {
  add_pdn_stripe -grid {grid} -layer {Metal5} -nets [list $net] -width [expr {$y1 - $y0}] \
    -pitch $scarp_dh_pitch -offset [expr {($y0 + $y1) / 2.0}]
}
set core [[ord::get_db_block] getCoreArea]
set dbu [[ord::get_db_block] getDbUnitsPerMicron]
set core_w [expr {double([$core dx]) / $dbu}]
set tw 2.2
set ts 2.0
set pitch [expr {floor(($core_w - 2 * $tw - $ts) / 3.0 * 100) / 100.0}]
add_pdn_stripe -grid {grid} -layer {TopMetal1} -nets {VDD2 VDDH} -width $tw -spacing $ts \
  -pitch $pitch -offset [expr {$tw / 2.0}] -extend_to_core_ring
add_pdn_connect -grid {grid} -layers {Metal5 TopMetal1}
# the pad connections of VDD2/VDDH start on the pads' Metal2/Metal3 edge pins: let pdngen stack
# them up to the ring (without these connects it drops the straps)
add_pdn_connect -grid {grid} -layers {Metal2 TopMetal1}
add_pdn_connect -grid {grid} -layers {Metal2 TopMetal2}
add_pdn_connect -grid {grid} -layers {Metal3 TopMetal1}
add_pdn_connect -grid {grid} -layers {Metal3 TopMetal2}
