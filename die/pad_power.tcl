# POST_PDN_TCL of the test die: join the VDD/VSS core ring to the pad ring.
#
# The sg13g2_io pads carry VDD/VSS as two bands running through every pad (inner band,
# 2..20 um from the core-side edge: VSS on TopMetal1; outer band, 22..40 um: VDD on
# TopMetal1) and no VDD/VSS pin at the core-side edge, so pdngen's -connect_to_pads finds
# nothing to join (it does join VDD2/VDDH to their analog pads' edge pins). Here, over every
# pad on the north and south sides (where the ring runs on horizontal TopMetal2):
#   VSS: a vertical TopMetal1 strap from the VSS ring (TopVia2 array) into the inner band;
#   VDD: the VDD ring is outermost (die/pdn.tcl), a vertical TopMetal2 strap from it runs
#        over the inner band (no TopMetal2 there) to the outer band, TopVia2 array down.
# Via arrays use the tech's TopVia2 cut, spacing and enclosure from its LEF layer.
# (in a namespace: ORFS sources this file inside a procedure)
namespace eval ::scarp_pp {
variable block [ord::get_db_block]
variable tech [ord::get_db_tech]
variable dbu [$block getDbUnitsPerMicron]
proc um {v} { variable dbu; return [expr {round($v * $dbu)}] }
variable tm1 [$tech findLayer TopMetal1]
variable tm2 [$tech findLayer TopMetal2]
variable tv2 [$tech findLayer TopVia2]
variable cut [$tv2 getWidth]
variable sp  [$tv2 getSpacing]
variable enc [um 0.5]   ;# viagen67: TopMetal1 0.5, TopMetal2 0.55
variable enc2 [um 0.55]

variable scarp_nvia 0
proc scarp_via_array {swire x0 y0 x1 y1} {
  # TopVia2 cuts filling (x0 y0 x1 y1) minus the enclosure, as one generated block via
  foreach v {block tech tm1 tm2 tv2 cut sp enc enc2 scarp_nvia} { variable $v }
  set w [expr {$x1 - $x0 - 2 * $enc2}]
  set h [expr {$y1 - $y0 - 2 * $enc2}]
  set nc [expr {int(($w + $sp) / ($cut + $sp))}]
  set nr [expr {int(($h + $sp) / ($cut + $sp))}]
  if {$nc < 1 || $nr < 1} { error "scarp: no room for a TopVia2 in $x0 $y0 $x1 $y1" }
  set via [odb::dbVia_create $block "scarp_tv2_[incr scarp_nvia]"]
  set p [$via getViaParams]
  $p setBottomLayer $tm1
  $p setCutLayer $tv2
  $p setTopLayer $tm2
  $p setXCutSize $cut
  $p setYCutSize $cut
  $p setXCutSpacing $sp
  $p setYCutSpacing $sp
  $p setXBottomEnclosure $enc
  $p setYBottomEnclosure $enc
  $p setXTopEnclosure $enc2
  $p setYTopEnclosure $enc2
  $p setNumCutRows $nr
  $p setNumCutCols $nc
  $via setViaParams $p
  odb::dbSBox_create $swire $via [expr {($x0 + $x1) / 2}] [expr {($y0 + $y1) / 2}] STRIPE
}

# the horizontal TopMetal2 ring segments of a net: {ylo yhi} at the south and the north
proc scarp_ring_rows {net} {
  set rows {}
  foreach sw [$net getSWires] {
    foreach w [$sw getWires] {
      if {[$w isVia] || [[$w getTechLayer] getName] ne "TopMetal2"} { continue }
      if {[$w getDX] > [um 300]} { lappend rows [list [$w yMin] [$w yMax] [$w xMin] [$w xMax]] }
    }
  }
  return [lsort -integer -index 0 $rows]
}

# a strap box is free when no special wire of another net lies on its layer within
# [um 2] of it (the VDD2/VDDH TopMetal1 stripes run out to the outer ring and cross the
# pads' strap lanes: a VSS strap drawn over them shorted VDD2 and VDDH to VSS)
proc scarp_free {layer net x0 y0 x1 y1} {
  variable block
  set m [um 2]
  foreach other [$block getNets] {
    if {$other eq $net || ![$other isSpecial]} { continue }
    foreach sw [$other getSWires] {
      foreach w [$sw getWires] {
        if {[$w isVia]} {
          set vb {}; $w getViaBoxes vb
        } else {
          set vb [list $w]
        }
        foreach b $vb {
          if {[$b getTechLayer] ne $layer} { continue }
          if {[$b xMin] < $x1 + $m && $x0 - $m < [$b xMax] && [$b yMin] < $y1 + $m && $y0 - $m < [$b yMax]} {
            return 0
          }
        }
      }
    }
  }
  return 1
}
# the first lane (offset from the pad's left edge, 20 um wide) free on layer for net
proc scarp_lane {layer net px offs ya yb} {
  foreach off $offs {
    set x0 [expr {$px + [um $off]}]
    set x1 [expr {$x0 + [um 20]}]
    if {[scarp_free $layer $net $x0 [expr {min($ya, $yb)}] $x1 [expr {max($ya, $yb)}]]} { return $x0 }
  }
  return {}
}

set vdd [$block findNet VDD]
set vss [$block findNet VSS]
set rows(VDD) [scarp_ring_rows $vdd]
set rows(VSS) [scarp_ring_rows $vss]
if {[llength $rows(VDD)] != 2 || [llength $rows(VSS)] != 2} {
  error "scarp: expected a south and a north TopMetal2 ring segment of VDD and VSS, got VDD $rows(VDD) VSS $rows(VSS)"
}
set sw_vdd [odb::dbSWire_create $vdd ROUTED]
set sw_vss [odb::dbSWire_create $vss ROUTED]
set core [$block getCoreArea]
set cy [expr {([$core yMin] + [$core yMax]) / 2}]
set n 0
set nvss 0
set nvdd 0
foreach inst [$block getInsts] {
  set m [$inst getMaster]
  if {[$m getType] ne "PAD" && ![string match "PAD*" [$m getType]]} { continue }
  if {![string match sg13g2_IOPad* [$inst getName]]} { continue }
  set bb [$inst getBBox]
  if {[$bb getDX] > [$bb getDY]} { continue } ;# west/east pads lie along y
  set north [expr {[$bb yMin] > $cy}]
  set side [expr {$north ? 1 : 0}]
  set edge [expr {$north ? [$bb yMin] : [$bb yMax]}]
  set dir  [expr {$north ? 1 : -1}]
  set px [$bb xMin]
  set r_vdd [lindex $rows(VDD) $side]
  set r_vss [lindex $rows(VSS) $side]
  if {$px + [um 80] > [lindex $r_vdd 3] || $px < [lindex $r_vdd 2]} { continue } ;# beyond the ring
  # VSS: TopMetal1 from the VSS ring segment into the inner band (2..20 um past the edge),
  # in a lane free of other nets' TopMetal1
  set ya [expr {$north ? [lindex $r_vss 0] : [lindex $r_vss 1]}]
  set yb [expr {$edge + $dir * [um 18]}]
  set x0 [scarp_lane $tm1 $vss $px {50 40 30 60 20 10 0} $ya $yb]
  if {$x0 ne {}} {
    set x1 [expr {$x0 + [um 20]}]
    odb::dbSBox_create $sw_vss $tm1 $x0 [expr {min($ya, $yb)}] $x1 [expr {max($ya, $yb)}] STRIPE
    scarp_via_array $sw_vss $x0 [lindex $r_vss 0] $x1 [lindex $r_vss 1]
    incr nvss
  }
  # VDD: TopMetal2 from the (outermost) VDD ring segment to the outer band (22..40 um)
  set ya [expr {$north ? [lindex $r_vdd 0] : [lindex $r_vdd 1]}]
  set yb [expr {$edge + $dir * [um 40]}]
  set x0 [scarp_lane $tm2 $vdd $px {10 20 0 30 40 50 60} $ya $yb]
  # not over the VDD pad itself: its own TopMetal2 and TopVia2 join its pad to that band
  # (a strap there sat 0.83 um from its TopMetal2, its vias beside the pad's: TM2.b, TV2.a/b)
  if {$x0 ne {} && [$m getName] ne "sg13g2_IOPadVdd"} {
    set x1 [expr {$x0 + [um 20]}]
    odb::dbSBox_create $sw_vdd $tm2 $x0 [expr {min($ya, $yb)}] $x1 [expr {max($ya, $yb)}] STRIPE
    set b0 [expr {$edge + $dir * [um 22]}]
    scarp_via_array $sw_vdd $x0 [expr {min($b0, $yb)}] $x1 [expr {max($b0, $yb)}]
    incr nvdd
  }
  incr n
}
if {$nvss == 0 || $nvdd == 0} { error "scarp: no free lane over the $n north/south pads within the core ring; VDD/VSS not joined to the pads (VSS $nvss, VDD $nvdd)" }
puts "scarp: VDD/VSS core ring joined to the pad ring: VSS over $nvss, VDD over $nvdd of $n pads"
}
