# PRE_DETAIL_ROUTE_TCL of the die.
# 1. Antenna repair on 1.2 V nets only (die/antenna_scope.tcl).
# 2. The kit's decap cells into the free sites of the kit rows before detailed routing, so the
#    router sees their Metal1 stubs (their LEF pin shapes) and routes around them. Placed after
#    routing, as the platform's fill stage does, a stub landed 0.145 um from a routed Via1 (kit
#    DRC M1.b). The decaps carry GatPoly, which the die needs for the kit's global GatPoly
#    density (GFil.g); fill_2 / fill_1 close the odd gaps (rail-only).
source [file join [file dirname [info script]] antenna_scope.tcl]
filler_placement {sg13g2_decap_8 sg13g2_decap_4 sg13g2_fill_2 sg13g2_fill_1}
global_connect
puts "scarp: decaps placed before detailed routing"
