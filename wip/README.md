# Work that has not landed (not built, not tested, not claimed)

Patches (`git am wip/<name>.patch` on a branch from main, then rebase) of work that did not
pass its checks in time to land. Nothing here is imported, built or run by `make`.

| patch | issue | state when saved (2026-12-16, stop 8) |
|---|---|---|
| trx.patch | 8 | `scarp_trxtol3` (60 devices) on the redesigned receive path (MPRC gate, MPK source, MPF drain on G1): kit DRC 0, LVS + netgen match; overstress 14/14 modes pass tt/ss; faults 3/3; drive 6.08 / 5.80 mA tt (3.51 / 3.84 ss); transmit into 5 pF 469 MHz tt. FAILS: the tri-state logic check (OE low, pad pulled low through 10 kOhm: held at 1.78 V, 178 uA from VDD2 through MPR/MPRC -> node 2 -> MN2; the receiver alone does the same: 1.64 V at 10 kOhm, measured on main's extraction); the receive bench at tt (MPF Vds 1.203 V for 86 % of the half period at 0.25 GHz). `char/lib` has no INOUT / three_state pin yet, so the Liberty and the block were not started. Merging it as is breaks `make cells`. |
