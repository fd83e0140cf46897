# PRE_FLOORPLAN_TCL: our cells stay as the netlist has them; the resizer (remove_buffers,
# repair_design, sizing) must neither remove, resize nor rebuffer them, whatever their
# Liberty says. The signal nets on their pins stay untouched too (no buffer spliced into
# a pad, 2.4 V or 3.3 V net). The flag is stored in the database and kept by later stages.
set scarp_n 0
foreach inst [[ord::get_db_block] getInsts] {
  if { ![string match scarp_* [[$inst getMaster] getName]] } { continue }
  $inst setDoNotTouch 1
  incr scarp_n
  foreach it [$inst getITerms] {
    set net [$it getNet]
    if { $net != "NULL" && [$net getSigType] == "SIGNAL" } { $net setDoNotTouch 1 }
  }
}
puts "scarp: dont_touch on $scarp_n instances of our cells and their signal nets"
