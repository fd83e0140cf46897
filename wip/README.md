# Work that has not landed (not built, not tested, not claimed)

Patches (`git am wip/<name>.patch` on a branch from main, then rebase) of work that did not
pass its checks in time to land. Nothing here is imported, built or run by `make`.

| patch | issue | state when saved |
|---|---|---|
| ls3rows.patch | 12 (`scarp_lsup3_lv` dense) | 2026-12-16, stop 16. `layout/wells.py`/`rows.py`: the annealer starts from one well after another, a VDD-gated nMOS with more fingers than its pMOS gets its own gate line, `SCARP_WELLS_DEBUG=1` names unreachable terminals; `python -m scarpshift.layout.wells scarp_lsup3_lv --seeds 2` gives legal rows 98.1 um wide (~742 um^2 against 1509.6), but the router never routes more than 5 of 21 nets (about 140 gate and 190 diffusion terminals, each its own grid terminal). Next: join a device's fingers inside the device (gate fingers in poly, same-net columns on Metal1) or rip-up and re-route. (Since then `join_fingers` does the first, and `scarp_rxtol3` is drawn with it.) Cells with stored placements drew identically with it (KLayout LayoutDiff). Made before main's refactor 84ef9b3 (`emit_columns`, `draw_frame(taps="VSS")`): expect conflicts in rows.py/wells.py. |
