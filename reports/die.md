# The test die (make die)

The kit's sg13g2_io pad ring (platform pad.tcl) and seal ring (the kit's sealring.py) around a core placed and routed by OpenROAD-flow-scripts (ihp-sg13g2, untouched) with our cells; design files in `die/`. Written by `scarpshift.die.flow` from the results of the runs in build/die (how they were run: see the notes below); every number was measured by those runs.

## Size

- Die 1040 x 1040 um = 1.082 mm^2 (17 pads: 5 on three sides, 2 on the west; with the platform's 180 um pads, 70 um bond pads and 70 um seal-ring offset, five 80 um pads per side set the die edge: 2 x (70 + 70 + 180) + 5 x 80 = 1040 um)
- Core 319.7 x 313.7 um; our instances 36 (dont-touch 36)

## Cells

| cell | count |
|---|---:|
| bondpad_70x70 | 17 |
| scarp_lsdn_hv_1 | 3 |
| scarp_lsup3_lv | 11 |
| scarp_lsup_hv_1 | 3 |
| scarp_rxtol3 | 19 |
| sg13g2_Corner | 4 |
| sg13g2_IOPadAnalog | 3 |
| sg13g2_IOPadIOVdd | 1 |
| sg13g2_IOPadIOVss | 1 |
| sg13g2_IOPadIn | 5 |
| sg13g2_IOPadOut4mA | 5 |
| sg13g2_IOPadVdd | 1 |
| sg13g2_IOPadVss | 1 |
| sg13g2_and2_1 | 1 |
| sg13g2_and4_1 | 2 |
| sg13g2_buf_1 | 4 |
| sg13g2_buf_16 | 3 |
| sg13g2_dfrbp_1 | 24 |
| sg13g2_nand2_1 | 2 |
| sg13g2_or2_1 | 1 |
| sg13g2_or4_1 | 2 |

## Physical verification of the merged GDS (die + seal ring)

- Kit DRC `--no_density`: **872 errors** (Cnt.b 82, Pad.d1R 4, Pad.fR_M2 119, Pad.fR_M3 17, Pad.fR_M4 17, Pad.fR_M5 17, Pad.fR_TM1 17, Pad.fR_TM2 23, Pad.kR 576)
- Kit DRC with density: **879 errors** (AFil.g 1, Cnt.b 82, GFil.g 1, M1.j 1, M2.j 1, M2Fil.h 3, Pad.d1R 4, Pad.fR_M2 119, Pad.fR_M3 17, Pad.fR_M4 17, Pad.fR_M5 17, Pad.fR_TM1 17, Pad.fR_TM2 23, Pad.kR 576)
- Kit LVS (`--run_mode=deep`, netlist from `write_cdl -include_fillers` with the kit stdcell CDL, the kit sg13g2_io CDL and ours): **MISMATCH** (per circuit: scarp_die/SCARP_DIE:Skipped; sg13g2_Clamp_N20N0D/SG13G2_CLAMP_N20N0D:NoMatch; sg13g2_Clamp_N2N2D/SG13G2_CLAMP_N2N2D:NoMatch; sg13g2_Clamp_N43N43D4R/SG13G2_CLAMP_N43N43D4R:NoMatch; sg13g2_Clamp_P20N0D/SG13G2_CLAMP_P20N0D:NoMatch; sg13g2_DCNDiode/SG13G2_DCNDIODE:NoMatch; sg13g2_DCPDiode/SG13G2_DCPDIODE:NoMatch; sg13g2_Filler10000/-:Mismatch; sg13g2_Filler2000/-:Mismatch; sg13g2_Filler4000/-:Mismatch; sg13g2_GateLevelUpInv/SG13G2_GATELEVELUPINV:Skipped; sg13g2_IOPadAnalog/SG13G2_IOPADANALOG:Skipped; sg13g2_IOPadIOVdd/SG13G2_IOPADIOVDD:Skipped; sg13g2_IOPadIOVss/SG13G2_IOPADIOVSS:Skipped; sg13g2_IOPadIn/SG13G2_IOPADIN:Skipped; sg13g2_IOPadOut4mA/SG13G2_IOPADOUT4MA:Skipped; sg13g2_IOPadVdd/SG13G2_IOPADVDD:Skipped; sg13g2_IOPadVss/SG13G2_IOPADVSS:Skipped; sg13g2_LevelDown/SG13G2_LEVELDOWN:Skipped; sg13g2_LevelUpInv/SG13G2_LEVELUPINV:NoMatch; sg13g2_RCClampInverter/SG13G2_RCCLAMPINVERTER:NoMatch; sg13g2_SecondaryProtection/SG13G2_SECONDARYPROTECTION:NoMatch)

## Rings (extracted cells, kit netlists; no routed wiring in the deck)

3 pairs per ring behind a sg13g2_nand2_1 enable; per-pair delay = mean 50 % delay from the ring's first 1.2 V node to its last / pairs.

| corner | VDD / VDD2 / VDDH (V) | thin-oxide ring (MHz) | per pair (ps) | hv ring (MHz) | per pair (ps) | frequency ratio thin/hv |
|---|---|---:|---:|---:|---:|---:|
| tt | 1.2 / 2.4 / 3.3 | 152 | 1031 (2 cycles) | 203 | 786 (3 cycles) | 0.75 |
| ss | 1.08 / 2.16 / 3 | 91 | 1778 (1 cycles) | 111 | 1447 (1 cycles) | 0.82 |
| ff | 1.32 / 2.64 / 3.6 | 243 | 663 (4 cycles) | 334 | 494 (6 cycles) | 0.73 |

## Receivers on the stressed pad (IOPadAnalog with its clamps, diodes and secondary protection in the path, 50 ohm source)

| corner | receiver | max square-wave rate (GHz) | PAD->DIN rise / fall (ns) |
|---|---:|---:|---|
| tt | all | **not measured** (see below) | |
| ss | all | **not measured** (see below) | |

## What this run is, and what it is not

- Ran in pieces on a machine at load average 100-150 (8 cores shared by all helpers): ORFS
  and the seal-ring merge by `scarpshift.die.flow.run_die`; then the kit DRC (no density), the
  kit DRC with density, write_cdl + kit LVS and the ngspice runs as separate processes side by
  side; this report by `flow.report_existing` from their result files. `scarp die` (make die)
  chains the same functions in one process; it has not been run end to end in one go.
- Our Liberty (branch views-lib) was not committed yet: ORFS ran with a pin-only stand-in
  Liberty written from our LEF into build/ (no timing; not committed). No STA figure here.
- LVS: **the merged die does not match**. Every circuit that fails is inside the kit's
  sg13g2_io cells (clamps, DC diodes, secondary protection, LevelUpInv, RC clamp inverter, and
  the IO fillers whose layout holds devices that write_cdl's netlist does not), so the top cell
  is skipped. The kit's own cells fail the same way alone: the kit's run_lvs.py on
  libs.ref/sg13g2_io/gds/sg13g2_io.gds against the kit's sg13g2_io CDL gives "Netlists don't
  match" for sg13g2_DCNDiode (no resistor in it) and for sg13g2_IOPadAnalog. Our cells and the
  kit's standard cells are not in the failing list. The kit's io CDL also needed its resistor
  model `res_rppd` named `rppd` for the kit's LVS reader to read it at all (copy in build/).
- Receiver array: the deck (8 x scarp_rxtol3 on the padres net of the kit's IOPadAnalog
  netlist, 50 ohm source, kit resistor/diode corners, and4/or4 loads) first failed on the kit
  netlist's substrate node (sub!, fixed by one global node at VSS), then ran too slowly at this
  load to finish (below).
- Ring figures come from 12 ns transient runs (cell parasitics only, no routed wiring):
  the slow rings complete only one or two cycles in that window (cycle count in the table).
- DRC: every error of the `--no_density` main table (checked item by item) lies outside the core, in kit cells or the
  platform's bond-pad placement: Cnt.b (82) where the kit's sg13g2_IOPadIOVdd and
  sg13g2_IOPadIOVss abut on the south row (contacts 0.175 um apart across the shared edge; a
  lone IOPadIOVdd from the kit's GDS has 0 errors in the same deck), and the recommended
  pad-exit rules Pad.fR_M2..TM2 (210) on the 4 um strips that join each 70 um bond pad placed
  by the platform's pad.tcl (`place_bondpad -offset {5.0 -70}`) to its pad cell. The
  sg13g2_maximal table adds Pad.kR 576 (TopVia2 under the pad opening, inside the platform's
  bond-pad cell bondpad_CDNS_*) and Pad.d1R 4 (pad opening to Activ, recommended 11.2 um, in
  bondpad_70x70). None of the 872 lies in the core region (320..720 um). Not fixed in
  this run: keeping IOPadIOVdd and IOPadIOVss apart needs a filler between them, i.e. a pad
  order change (e.g. one of them onto the west side, which has room) and a re-run.
- Density (the kit deck with density): AFil.g, GFil.g, M1.j, M2.j, M2Fil.h (x3): no fill
  was inserted (neither ORFS's nor the kit's filler generator was run).
- Receiver array rate: **not measured**. With the kit pad netlist in the path the slow-rate
  run (for the PAD->DIN delays) reached 2.1 ns of 10 ns in about 8 minutes and then stalled at
  the pad's first rising edge (time step collapse at this load); killed at 07:09 UTC.
- lv ring at ff ran both ways: from the operating point 242 MHz, from uic 243 MHz (same
  per-pair delay, 663 ps): the uic start does not bias the figure.
- Run-time table: several steps ran side by side, so its total is a sum of step times, not
  the wall time (about 35 minutes from ORFS start to the last ring result).
- make test: not extended with the die. At this load the die's ORFS run took 10.2 min and one
  kit DRC table alone 9.5-12.7 min on 8 cores; with LVS, density and the ngspice runs it does
  not fit the 60-minute CI budget on 2 cores next to the block, views and damage runs.
  tests/test_61_die.py (the die's own code: config, io CDL rewrite, ring parser with a known
  and a flat wave) takes about 2 s.

Start of each ring run: hv ff: op, hv ss: op, hv tt: op, lv ff: uic, lv ss: uic, lv tt: uic (op: from the DC operating point with EN low; uic: from all nodes at 0 V, used where the operating point did not converge within 8 minutes).

## Run time (this machine, `nproc` = 8)

| step | s |
|---|---:|
| ORFS synth | 7 |
| ORFS floorplan | 11 |
| ORFS place | 322 |
| ORFS cts | 17 |
| ORFS route | 195 |
| ORFS finish | 58 |
| seal ring (kit sealring.py) + merge | 14 |
| write_cdl | 0 |
| kit LVS deep | 230 |
| ngspice hv ring tt / ss / ff (each, run side by side) | 777 |
| ngspice lv ring tt / ss (each, side by side) | 671 |
| ngspice lv ring ff (uic re-run) | 367 |
| kit DRC --no_density (all tables) | 1553 |
| kit DRC with density (all tables) | 1300 |
| total | 5522 |

