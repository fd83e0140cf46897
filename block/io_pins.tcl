# POST_FLOORPLAN_TCL: a first placement of the block pins, so that ORFS skips its
# pin-less global placement (about 70 s here for nothing: 50 instances); the io_placement
# step places the pins again from the placed cells. Layers: the platform's IO_PLACER_H/_V
# (config.mk of ihp-sg13g2), which the floorplan stage does not export.
place_pins -hor_layers Metal3 -ver_layers Metal2

# the widest cells fixed in the outer rows (block/wide_cells.tcl)
source [file join [file dirname [info script]] wide_cells.tcl]
