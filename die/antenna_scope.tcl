# PRE_GLOBAL_ROUTE_TCL and PRE_DETAIL_ROUTE_TCL of the die: where the kit's antenna repair may
# act on the nets of our cells. block/dont_touch.tcl marks every signal net on our cells
# dont-touch, and repair_antennas stops on one that needs a diode ([ERROR ODB-0373] Attempt to
# connect iterm to dont_touch net). A kit diode (sg13g2_antennanp: diodes to VDD and VSS) or a
# jumper is harmless on a net that lives in the 1.2 V core domain only, and wrong on a pad,
# 2.4 V or 3.3 V net (the VDD diode would conduct). So repair_antennas runs with the flag lifted
# on exactly those nets whose every pin is a 1.2 V pin (our cells' pins listed in
# $::env(SCARP_VDD_PINS_TCL), written by `scarp die` from cell.yaml logic.domains; the kit's
# core cells; the io cells' core-side p2c / c2p), and the flag is set back afterwards. A
# violation left on any other net stays a violation (check_antennas reports it).
# the hooks are sourced inside ORFS procs: the pin list goes to the global scope
uplevel #0 [list source $::env(SCARP_VDD_PINS_TCL)]

proc scarp_core_only_net { net } {
  global scarp_vdd_pins
  if { [llength [$net getBTerms]] > 0 } { return 0 }
  foreach it [$net getITerms] {
    set master [[$it getInst] getMaster]
    set cell [$master getName]
    set pin [[$it getMTerm] getName]
    if { [string match scarp_* $cell] } {
      if { [lsearch -exact $scarp_vdd_pins "$cell/$pin"] < 0 } { return 0 }
    } elseif { [$master getType] != "CORE" && [$master getType] != "CORE_ANTENNACELL" } {
      if { [lsearch -exact {p2c c2p} $pin] < 0 } { return 0 }
    }
  }
  return 1
}

proc scarp_core_is_filled {} {
  foreach inst [[ord::get_db_block] getInsts] {
    if { [string match sg13g2_decap_* [[$inst getMaster] getName]] } { return 1 }
  }
  return 0
}

if { [info commands scarp_kit_repair_antennas] == "" } {
  rename repair_antennas scarp_kit_repair_antennas
  proc repair_antennas { args } {
    set lifted {}
    foreach net [[ord::get_db_block] getNets] {
      if { [$net isDoNotTouch] && [scarp_core_only_net $net] } {
        $net setDoNotTouch 0
        lappend lifted $net
      }
    }
    puts "scarp: antenna repair may act on [llength $lifted] dont-touch nets of the 1.2 V domain"
    # after detailed routing the core rows are full (decaps and fillers, die/pre_detail_route.tcl):
    # a diode the routed die still needs has no site. Then the fillers make way; the platform's
    # fill stage fills the gaps again with the rail-only FILL_CELLS after the re-route.
    if { [scarp_core_is_filled] && [check_antennas] } {
      puts "scarp: antenna violations after detailed routing: fillers removed to make room for diodes"
      remove_fillers
    }
    set rc [catch { uplevel 1 [list scarp_kit_repair_antennas {*}$args] } msg opts]
    foreach net $lifted { $net setDoNotTouch 1 }
    return -options $opts $msg
  }
}
