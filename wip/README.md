# Work that has not landed (not built, not tested, not claimed)

Patches (`git am wip/<name>.patch` on a branch from main, then rebase) of work that did not
pass its checks in time to land. Nothing here is imported, built or run by `make`.

| patch | issue | state when saved |
|---|---|---|
| ls3rows.patch | 12 (`scarp_lsup3_lv` dense) | 2026-12-16, stop 16. `layout/wells.py`/`rows.py`: the annealer starts from one well after another, a VDD-gated nMOS with more fingers than its pMOS gets its own gate line, `SCARP_WELLS_DEBUG=1` names unreachable terminals; `python -m scarpshift.layout.wells scarp_lsup3_lv --seeds 2` gives legal rows 98.1 um wide (~742 um^2 against 1509.6), but the router never routes more than 5 of 21 nets (about 140 gate and 190 diffusion terminals, each its own grid terminal). Next: join a device's fingers inside the device (gate fingers in poly, same-net columns on Metal1) or rip-up and re-route. Cells with stored placements drew identically with it (KLayout LayoutDiff). Made before main's refactor 84ef9b3 (`emit_columns`, `draw_frame(taps="VSS")`): expect conflicts in rows.py/wells.py. |
| rxrows_join.patch | 12 (`scarp_rxtol3` dense) | 2026-12-16, on `dense` after d2c4a80. Two commits: `scarp_rxtol3` on `family: rows` with `join_fingers: true` and the rows of seed 10 (`cells/scarp_rxtol3/placement.yaml`, 56.16 x 7.56 = 424.6 um^2); and `place_net_weights` (extra anneal span weight per net, `layout/wells.py`). Measured on the first: kit DRC 0, kit LVS + netgen match, logic 4/4 tt/ss, overstress 10/10, input current 8/8, bench 0.00 GHz tt/ss/ff (fails at 0.25 GHz: MPF vds tt, MR2 vgs ss, MPK vgs ff), so `scarp faults` stops before its rate fault (the intact cell fails the bench at 1 GHz). MCP/MCQ re-sizing alone does not recover tt (README, two-row placer: MPR with G2B above VDD2 and N2X below VDD after the pad falls). After `git am`: `make cells`, then lib/ and reports/area.md change. |
