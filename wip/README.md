# Work that has not landed (not built, not tested, not claimed)

Patches (`git am wip/<name>.patch` on a branch from main, then rebase) of work done on
2026-12-16 that did not pass its checks in time to land. Nothing here is imported, built or
run by `make`; each is described in that day's closing note and on its issue.

| patch | issue | state when saved |
|---|---|---|
| ls3.patch | 8 | `scarp_lsup3_lv` (38 lv devices, tiles layout, both strap bands): DRC 0, LVS match, logic tt/ss pass; 6 of 8 overstress modes FAIL (settle within 2 ns; static current in x_high_ramped); extracted rise 1.6 ns (goal 0.6). Adds schematic device names in overstress reports (char/devnames.py). |
| trx.patch | 8 | `scarp_trxtol3` (67 devices, old receive path): DRC 0, LVS + netgen match; overstress, tri-state, faults, margin sweep and the transmit bench timed out on a loaded machine. Adds finger merge (verify/merge.py), tri-state check, margin sweep, transmit bench. The redesigned receive path of rx.patch conflicts with transmit-high (MPR/MPF must be off while transmitting). |
| die.diff | 13 | `git diff` of the die branch against main (includes ls3.patch, which it merged; the generated lib/ views left out). `make die`: ORFS pad ring (17 kit pads, 1040 x 1040 um), own PDN with VDD2/VDDH rings to their IOPadAnalog pads, kit seal ring merged. Kit DRC --no_density: 872 errors, none in the core (Cnt.b where IOPadIOVdd abuts IOPadIOVss; Pad.* recommended rules on the platform's bond pads); kit LVS mismatch inside the kit's own sg13g2_io cells. Rings (extracted cells, no routed wiring): tt 152 MHz thin-oxide / 203 MHz hv. Built with a pin-only stand-in Liberty. |
