# The block's widest cells, fixed in the outer row pairs before global placement. Placed
# freely, a cell that spans most of a row lands mid-core and kit nets have to cross its
# 7.56 um of Metal1-Metal3 obstructions (seen: net k0 over scarp_lsup3_lv, left open by the
# detailed router, DRT-0206). The bottom row pair takes the cells of `bottom` side by side
# from the core's left edge, the top row pair those of `top`; all upright (R0: VSS at the
# bottom, as an even kit row), on whole double rows from the core's bottom edge.
# scarp_lsbias follows the receiver: placed freely beside the 52.8 um dense receiver, it
# got kit M2.b violations (11) from the detailed router at its left edge.
set bottom {u_up3 u_rx u_bia}
set top    {u_trx}
set block [ord::get_db_block]
set core  [$block getCoreArea]
set dbu   [$block getDefUnits]
foreach {side names} [list bottom $bottom top $top] {
    set x [$core xMin]
    foreach name $names {
        set inst [$block findInst $name]
        if {$inst == "NULL"} {
            error "block/wide_cells.tcl: no instance $name in the block; fix block/scarp_block.v or this list"
        }
        set m [$inst getMaster]
        set h [$m getHeight]
        if {$side == "bottom"} {
            set y [$core yMin]
        } else {
            set y [expr {[$core yMin] + (([$core yMax] - [$core yMin]) / $h - 1) * $h}]
        }
        if {$x + [$m getWidth] > [$core xMax]} {
            error "block/wide_cells.tcl: $name ([$m getName]) does not fit beside the others in the $side row; widen CORE_AREA in block/config.mk"
        }
        place_inst -name $name -origin [list [expr {double($x) / $dbu}] [expr {double($y) / $dbu}]] \
            -orientation R0 -status FIRM
        puts "wide_cells: $name ([$m getName]) fixed at [expr {double($x) / $dbu}] [expr {double($y) / $dbu}] R0"
        set x [expr {$x + [$m getWidth]}]
    }
}
