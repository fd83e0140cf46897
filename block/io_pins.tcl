# POST_FLOORPLAN_TCL: a first placement of the block pins, so that ORFS skips its
# pin-less global placement (about 70 s here for nothing: 50 instances); the io_placement
# step places the pins again from the placed cells.
place_pins -hor_layers $::env(IO_PLACER_H) -ver_layers $::env(IO_PLACER_V)
