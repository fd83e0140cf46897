# The test die (make die)

The kit's sg13g2_io pad ring (platform pad.tcl) and seal ring (the kit's sealring.py) around a core placed and routed by OpenROAD-flow-scripts (ihp-sg13g2, untouched) with our cells; design files in `die/`. Written by `scarpshift.die.flow` from the results of the runs in build/die (how they were run: see the notes below); every number was measured by those runs.

## Size

- Die 1040 x 1040 um = 1.082 mm^2 (17 pads: 5 north, 5 east, 4 south, 3 west; with the platform's 180 um pads, 70 um bond pads and 70 um seal-ring offset, five 80 um pads on a side set the die edge: 2 x (70 + 70 + 180) + 5 x 80 = 1040 um)
- Core 319.7 x 313.7 um; our instances 53 (dont-touch 36)

## Cells

| cell | count |
|---|---:|
| scarp_bondpad | 17 |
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

- Kit DRC `--no_density`: **1 error** (TGO.e 1; main table 0, sg13g2_maximal table 1)
- Kit DRC with density, on the die after the kit's filler generator (filler.py: Activ/GatPoly, Metal1-5, TopMetal fill): **2 errors** (GFil.g 1, TGO.e 1; all tables finished, 2985 s)
- Kit LVS (`--run_mode=deep`, netlist from `write_cdl -include_fillers` with the kit stdcell CDL, the kit sg13g2_io CDL and ours): **MISMATCH** (per circuit: scarp_die/SCARP_DIE:Skipped; sg13g2_Clamp_N20N0D/SG13G2_CLAMP_N20N0D:NoMatch; sg13g2_Clamp_N2N2D/SG13G2_CLAMP_N2N2D:NoMatch; sg13g2_Clamp_N43N43D4R/SG13G2_CLAMP_N43N43D4R:NoMatch; sg13g2_Clamp_P20N0D/SG13G2_CLAMP_P20N0D:NoMatch; sg13g2_DCNDiode/SG13G2_DCNDIODE:NoMatch; sg13g2_DCPDiode/SG13G2_DCPDIODE:NoMatch; sg13g2_Filler1000/-:Mismatch; sg13g2_Filler200/-:Mismatch; sg13g2_Filler2000/-:Mismatch; sg13g2_Filler4000/-:Mismatch; sg13g2_GateLevelUpInv/SG13G2_GATELEVELUPINV:Skipped; sg13g2_IOPadAnalog/SG13G2_IOPADANALOG:Skipped; sg13g2_IOPadIOVdd/SG13G2_IOPADIOVDD:Skipped; sg13g2_IOPadIOVss/SG13G2_IOPADIOVSS:Skipped; sg13g2_IOPadIn/SG13G2_IOPADIN:Skipped; sg13g2_IOPadOut4mA/SG13G2_IOPADOUT4MA:Skipped; sg13g2_IOPadVdd/SG13G2_IOPADVDD:Skipped; sg13g2_IOPadVss/SG13G2_IOPADVSS:Skipped; sg13g2_LevelDown/SG13G2_LEVELDOWN:Skipped; sg13g2_LevelUpInv/SG13G2_LEVELUPINV:NoMatch; sg13g2_RCClampInverter/SG13G2_RCCLAMPINVERTER:NoMatch; sg13g2_SecondaryProtection/SG13G2_SECONDARYPROTECTION:NoMatch)
- Kit LVS (deep) of the die without its pad ring (kit io cells, corners, io fillers, bond pads and seal ring taken out of the layout, their instances and the pad pins out of the netlist; `flow.core_lvs`): **match** (per circuit: 13 circuit(s) match)

## Rings as routed on the die

Deck per ring (scarpshift.die.dering): the die's final netlist (6_final.v) and the routed wiring of every net the ring touches from the die's SPEF (OpenRCX, the platform's rcx_patterns.rules: every R and C node by node; coupling to nets outside the deck taken to ground), our cells from their Magic-extracted netlists with parasitic caps, the kit's standard cells from the kit's netlist; the divider's first flop as the load it is; ideal supplies (the PDN's resistance is not in the deck); the enable pad replaced by a pulse source, the reset held released.

Waveforms: build/reports/die_rings.png; the die: build/reports/die.png.

3 pairs per ring behind a sg13g2_nand2_1 enable; per-pair delay = mean 50 % delay from the ring's first 1.2 V node to its last / pairs.

| corner | VDD / VDD2 / VDDH (V) | thin-oxide ring (MHz) | per pair (ps) | hv ring (MHz) | per pair (ps) | frequency ratio thin/hv |
|---|---|---:|---:|---:|---:|---:|
| tt | 1.2 / 2.4 / 3.3 | 138 | 1152 (5 cycles) | 219 | 718 (9 cycles) | 0.63 |
| ss | 1.08 / 2.16 / 3 | 82 | 1921 (3 cycles) | 119 | 1401 (4 cycles) | 0.69 |
| ff | 1.32 / 2.64 / 3.6 | 221 | 717 (9 cycles) | 360 | 442 (16 cycles) | 0.62 |

Routed wire capacitance of the thin-oxide ring's nets (SPEF, fF): dl[0] 18.0, enlv 8.8, lv[1] 3.2, lv[2] 1.6, lv[3] 3.7, lvh[0] 6.1, lvh[1] 4.3, lvh[2] 11.3

Routed wire capacitance of the hv ring's nets (SPEF, fF): dh[0] 6.0, enhv 7.4, hv[1] 1.0, hv[2] 0.5, hv[3] 0.4, hvh[0] 2.1, hvh[1] 0.9, hvh[2] 1.4

## Receivers on the stressed pad (IOPadAnalog with its clamps, diodes and secondary protection in the path, 50 ohm source)

| corner | receiver | max square-wave rate (GHz) | PAD->DIN rise / fall (ns) |
|---|---:|---:|---|
| tt | all | **not measured** (see below) | |
| ss | all | **not measured** (see below) | |

## Rebuilt after the rebase onto main's redesigned receiver (build B, 11:00-11:20 UTC)

Same flow and die (cells rebuilt with `scarp run`: 24 ok, scarp_lsup3_lv fails its ss logic
vector as before; views and Liberty regenerated; ORFS again; the figures above are build A).

- Kit LVS of the die without its pad ring: **match** (13 circuits); full die: the kit io
  cells as above (top skipped).
- Kit DRC `--no_density`, main table: **0** (412 s); its sg13g2_maximal table had not finished
  when this report was written (stopped at 11:27 UTC).
- Routed rings (same deck builder, uic start, 25 ns):

| corner | thin-oxide ring | hv ring (MHz) | hv per pair (ps) |
|---|---|---:|---:|
| tt | **no full cycle in 25 ns** | 222 | 712 (9 cycles) |
| ss | **no full cycle in 25 ns** | 121 | 1392 (4 cycles) |
| ff | **no full cycle in 25 ns** | 364 | 438 (16 cycles) |

- The thin-oxide ring with the new scarp_rxtol3 does not run in this deck: at tt, after the
  enable, the first scarp_lsup3_lv output X falls to 0.08 V and then creeps up to 0.33-0.35 V
  while the receiver's DIN stays at 1.20 V for the whole 8 ns looked at (PAD 0.35 V). Either
  the new receiver does not settle from the deck's all-zero start (uic), or the branch's
  scarp_lsup3_lv cannot hold PAD low against the new receiver's PAD-pin current. Not
  separated in this run; the ls3 helper's final up-shifter is the one to measure with.

## How this run was made, and what it is not

- **Which receiver**: this die was built and measured before main took the redesigned
  scarp_rxtol3 (main eeb5e0e, 122.88 x 7.56 um); it holds the receiver main had at d5172f9.
  The branch is now rebased onto the new receiver; the die has not been rebuilt with it
  (see the section after the rings if a rebuilt ring figure is given).

- One ORFS run (`scarpshift.die.flow` functions: ORFS, seal ring merge) with the Liberty
  `make all` writes (build/lib: `scarp liberty` over every cell of this tree, scarp_lsup3_lv
  included), then the kit DRC (`--no_density`), the kit DRC with density, the two kit LVS runs
  and the six ring decks as separate processes side by side on 8 cores (so the run-time table
  holds each step's own wall time; they overlapped). `scarp die` chains the same functions in
  one process.
- scarp_lsup3_lv is the branch's copy of the ls3 helper's cell (issue 8), not its final
  version; the die takes any cell with the pins A, X, VDD, VSS, VDD2, VDDH. Its own logic check
  fails at ss in `scarp run` (1 of 4 vectors); at ss the ring still oscillates (table).

## What changed in the kit DRC (no rule waived): main table 0, maximal table 1 (below)

- Cnt.b (82 before): the kit's sg13g2_IOPadIOVdd has contacts 0.085 um from its right edge,
  IOPadIOVss 0.09 um from its left edge, 0.175 um apart when abutted (rule 0.18). Pad order:
  IOPadIOVdd now sits on the west side between fillers (kit cells untouched).
- Pad.fR_M2..TM2 (210), Pad.kR (576), Pad.d1R (4) before: all from the platform's
  bondpad_70x70 (full Metal2..TopMetal2 stack with TopVia2 under the opening; its pad region
  reaching the io cell, whose pad pin is only 3 um deep; opening 8.1 um from the io cell's
  Activ). Replaced by our own bond pad (`scarpshift.die.bondpad`, same footprint and
  placement): TopMetal2 only, dfpad ending Pad_fR = 7 um before the io cell, opening inset
  Pas_c = 2.1 um, 15.1 um from the io cells' nearest Activ (>= Pad_d1R 11.2). A test array
  (IOPadIn, IOPadIOVdd, a rotated IOPadOut4mA, each with this pad) gave 0 errors in the full
  kit deck before the die run.
- M1.b (1, found on the way): ORFS inserts fillers after detailed routing; the platform's
  fill list has decap_4/decap_8, whose Metal1 stubs off the VSS rail landed 0.145 um from a
  routed Via1. The die fills with the kit's rail-only fillers (sg13g2_fill_1/2/4/8).
- TM2.b / TV2.a / TV2.b (1 / 130 / 232, found on the way): a VDD strap of die/pad_power.tcl
  drawn over the VDD pad itself, beside that pad's own TopMetal2 and TopVia2. The VDD pad gets
  no strap (its own metal joins it to the band); the VDD ring is joined over the other pads.

## What stays failing (reported, not waived)

- **TGO.e: 1** (sg13g2_maximal table; Min. ThickGateOx space 0.86 um, "merge if less"):
  two scarp_lsup_hv_1 placed in adjacent rows, mirrored across
  their shared rail at y = 650.16 um and overlapping in x (x 627.2-630.4 um): each cell's
  ThickGateOx ends 0.42 um inside its row edge (the rail tie's half width + TGO.b), so two
  such cells stacked across a rail leave 0.84 um. A library defect, not the die's: the cell
  generators (layout/rows.py, tiles.py, the lsup_hv family) keep TGO.e/2 from the cell's
  side edges but not from its top and bottom edges, and the abutment check does not stack
  hv cells across a rail. Proposed fix (not made here: shared generators, all hv cells and
  their views change): ThickGateOx at least TGO_e/2 from the row edge in y as in x (or drawn
  to the row edge so that stacked cells merge), and an abutment case of two hv cells
  stacked mirrored.

## LVS

- A short, found by the core LVS and fixed: VDD2, VDDH and VSS were one net in the die
  (the VSS straps of die/pad_power.tcl crossed the VDD2/VDDH TopMetal1 stripes, which run
  out to the outer ring). The full-die LVS had not shown it: with the kit's io cells not
  matching, it skips the top level. The straps now take lanes free of other nets' metal;
  the core LVS of the die before the fix (same flow) said NoMatch with the layout net
  "VDD2,VDDH,VSS", after it: match.
- Full die: **not matched** and not fixable on our side. Every circuit that fails is the
  kit's (sg13g2_io): the diode leaves DCNDiode/DCPDiode (layout: the guard pin missing and
  the cathode / anode split in two nets; the kit CDL: one net and a guard pin), the clamps,
  SecondaryProtection, LevelUpInv, RCClampInverter, the io fillers (layout: 4 ptap1 in
  Filler1000, the CDL: 2, substrate as a local net against the CDL's global sub!). The same
  cells fail alone from the kit's GDS against the kit's CDL, in deep and in flat mode
  (flat IOPadVdd: the CDL's rppd of the RC clamp is not extracted, 3 ptap1 layout-only).
  Public reports of the same: IHP-Open-PDK issues #1130 (diode leaves), #714 (IOPadVss
  guard), #729 (io netlists and sub!). The kit's CDL copy in build/ only renames the
  resistor model res_rppd to rppd so that the kit's LVS reader reads it at all.

- LVS of the filled die (core LVS on the kit filler's output): not finished; killed after
  25 minutes in device extraction. The LVS figures above are for the die before fill (fill
  shapes are unconnected).

## Receiver array on the stressed pad: not measured

- The deck (8 x scarp_rxtol3 on padres of the kit's IOPadAnalog netlist, 50 ohm source,
  kit resistor/diode corners) stalls in ngspice at the pad's first rising edge (time step
  ~1e-14 s at 2.04-2.10 ns, pad at about 1.0 V), also with method=trap, rshunt=1e12 or
  abstol 1e-10 / chgtol 1e-13 / reltol 2e-3. Narrowed down with 3 ns runs of the same deck
  (tt): without the pad, with the rppd alone, with the clamps and DC diodes, with dpantenna
  alone: each runs (52-74 s); with the kit's SecondaryProtection (even with one receiver) or
  with its `dantenna l=3.1u w=0.64u` alone on the receivers' PAD node: stalls. Not solved in
  this run; no figure is given.

### Cause (rxpad branch): the kit's darea/dperim cards as ngspice-45 evaluates them

- `dantenna` is three ngspice diodes (darea, dperim, dcorner) with series resistance. ngspice
  (diotemp.c) fits an internal breakdown voltage BV' so that the current at -BV is IBV:
  BV' = BV - NBV Vt ln(IBV / IS_total). The kit's darea card (bv=11.64, ibv=3.458e-7, which
  level 1 does not scale by area, nbv=48.9) gives BV' of about -23 V (dperim: about -10 V). ngspice
  (dioload.c) uses the forward branch for vd >= -3 n Vt, the reverse branch for
  -BV' <= vd < -3 n Vt (empty when BV' < 0) and the breakdown branch below, so a negative BV'
  puts the breakdown branch right at -3 n Vt, and the current steps there.
  `measure.esd_step` (test_61) measures it on the secondary-protection dantenna:
  0.23 pA -> 35.0 pA at 77 mV reverse bias (tt, 25 C), 0.39 pA -> 379 pA at 103 mV (ss, 125 C); the
  same card with nbv=1 has no step (2e-15 A at most between 2 mV points).
- With tt=7.009e-7 s on darea and dperim, ngspice's diffusion charge tt*I_d steps with it:
  2.4e-17 C (tt), 2.7e-16 C (ss). That charge sits on the diode's internal node behind
  rs = 2.193e5 / 1.984 um^2 = 110 kOhm (cj0 1.86 fF) and must be carried by rs: no time step shorter than
  dQ * rs / |V_internal| has a solution on the far side of the step (0.8 ps with the node
  near 3.3 V, 34 ps (tt) / 290 ps (ss) with it near 0.08-0.1 V after a falling edge). ngspice
  cuts the step by 8 on each Newton failure and then never gets back above that bound; it
  keeps accepting 1e-15 s steps (stand-alone deck below: the darea current jumps between
  -29 and +52 uA from one step to the next).
  The pad's DC diodes (two dantenna l=1.26u w=27.78u on the bond node) have the same current
  step (IBV is not area-scaled) but rs = 6.3 kOhm, hence a bound 17x shorter; they pass.
- Evidence (ngspice-45, gear, tt unless stated; work files not kept in git):
  - Source + 50 ohm + the dantenna alone, no receiver: 3 ns take 356,182 time points
    (2,065,568 Newton iterations, 18,992 rejected points up to 2.2 ns); from 2.03 ns
    (edge, pad 1.02 V) on, steps of 2-30 fs, the darea current chattering while the pad sits
    at 3.3 V; 6 ns not done in 100 s. The same deck (6 ns) with a copy of the card with tt=0,
    or with nbv=1: 3,020 time points, 0.016 s. Options tried on this deck, each still
    stalling: method=trap, maxord=1, trtol=1, bypass=0, gmin=1e-15, chgtol=1e-18,
    reltol=1e-4, abstol=1e-15, itl4=100, noopalter, rshunt=1e9, cshunt=1e-15; a source
    edge of 300 ps or 1 ns.
  - One receiver + the dantenna: default steps (2 ps): stall at 2.04-2.10 ns; max step
    10 or 20 ps: "Timestep too small ... trouble with node d.xdn.d1#internal" at 4.71 ns (the
    falling-edge recovery, bound 34 ps); max step 50 ps: 10 ns in 1.1 s. At ss, max step
    50, 200 and 500 ps: stall at 2.05 ns.
  - The full deck: with a larger max step the tt runs sometimes pass (100 ps: 0.25, 0.5,
    1 GHz in 6-8 s; 2 GHz stalls at the first edge; 0.25 GHz: 5 and 10 ps stall, 20 and 50 ps pass,
    and the PAD->DIN delays move by up to 40 ps between these max steps); ss stalls at
    2.21 ns with 100 and 500 ps. Starting with the pad high (no rising crossing from rest)
    changes the receivers' state (DIN stayed high for 10 ns at tt), and a slow first ramp
    (2 or 5 ns) stalls at ss: none of these is a fix.
  - The full deck with a copy of the kit's diodes.lib in which darea and dperim have tt=0
    (or, separately, no bv/ibv/nbv) runs at tt with the deck's own 2 ps step: 10 ns
    (0.25 GHz) in 101-103 s; PAD->DIN 0.472-0.474 ns rise / 1.582 ns fall with both
    copies (1 ps apart); the kit card, where it ran (20 ps max step): 0.480 / 1.580 ns, a
    difference within what the max step alone moves.
- No ngspice option enters BV' or tt*I_d (diotemp.c, dioload.c); the options and source
  edges tried above move or keep the stall. The deck therefore still uses the kit's card, and
  `measure._rx_run` now stops a run after RX_TIMEOUT (900 s) and reports the stall with the
  step `esd_step` measures, per corner (`rx_or_stall`), so `run_rx` ends in bounded time:
  `measure.run_rx` on this tree (build/pex/scarp_rxtol3.spice, kit cards, 2 cores) returned
  after 900 s with a stall at both corners in the first (4 ns period) run, tt at 2.249 ns
  and ss at 2.224 ns of 10 ns ("steps from 2.28e-13 A to 3.50e-11 A at 77 mV" / "3.91e-13 A
  to 3.79e-10 A at 103 mV").
- What the figure would be without the two terms (diagnostic only, not the kit model and not
  this die's figure): `measure.rx_fmax` (lo 0.1, hi 0.5 GHz, 3 bisection steps) on the
  deck above with `.lib cornerDIO.lib` pointed at a copy whose diodes.lib has tt=0 on darea
  and dperim (its `.include "diodes.lib"` made absolute: with a relative one ngspice's
  sourcepath finds the kit's own file again), build/pex/scarp_rxtol3.spice, tt and ss side
  by side on 2 cores, 905 s:

| corner | receivers | max square-wave rate (GHz) | PAD->DIN rise / fall (ns) |
|---|---|---:|---|
| tt | all 8 | 0.27 (0.33 fails) | 0.472-0.474 / 1.582 |
| ss | all 8 | 0.22 (0.27 fails) | 0.672-0.676 / 1.936-1.937 |

  The slow fall is the pad net's: in the kit-card run at tt (100 ps max step, 0.25 GHz)
  padres, behind the secondary protection's rppd (l=2u w=1u, 587 ohm in the kit's CDL) and
  with the eight receivers on it, falls from 3.26 V to about 0.35 V, where DIN falls, in
  about 1.7 ns, and stays near 0.3 V for the rest of the low half-period.
- Open, for a decision: (a) a deck-local copy of darea/dperim with tt=0 (these diodes are
  not forward-biased in these decks: anode iovss, cathode on the pad nets, 0..3.3 V) is a change to a kit model,
  which this branch does not make; (b) an ngspice change (no diffusion charge on the
  breakdown current, or a continuous hand-over to the breakdown branch) or a kit card fix
  (to report upstream; IHP-Open-PDK issue #921, "SG13G2_IOPad ngspice transient trouble with
  diode instance", shows a "Timestep too small ... darea-instance" on the pad's DC diode and
  was open when read).

## Density

- Without fill (the kit deck with density on the merged die): 10 errors: AFil.g, GFil.g,
  M1.j, M2.j, M3.j, M4.j (1 each), M2Fil.h (3) and the TGO.e above.
- After the kit's filler.py (Activ/GatPoly, Metal1-5, TopMetal; 275 s): the density table
  leaves **GFil.g: 1**, global GatPoly density 14.84 % against 15.00 % minimum (1763 um^2
  short on the 1.082 mm^2 die); the main table 0. The rail-only fillers that replaced the
  platform's decaps (for M1.b above) carry no GatPoly, the decaps did (5388 decap_8 in the
  run before); how much of the gap that is was not measured. Proposed next step: the decaps
  placed before detailed routing (ORFS PRE_DETAIL_ROUTE_TCL hook: filler_placement, then
  global_connect), so the router sees their Metal1, and fill with density again.

## make test

- Not extended with the die. Measured here on 8 cores: ORFS 332 s, kit DRC --no_density
  1585 s, kit DRC with density 1599 s (+ filler.py 275 s), kit LVS 210 s + 52 s (core),
  rings 225 s (six decks side by side): about 50 minutes of 8-core time without the
  receiver array; the DRC alone does not fit the 60-minute, 2-core CI budget next to the
  rest. tests/test_61_die.py (bond pad rules with a known-bad clearance, the ring deck
  builder on a hand-written SPEF/netlist, the core-LVS netlist cut, ring parser, config)
  takes about 5 s and needs no tool run.

## Run time (this machine, `nproc` = 8)

| step | s |
|---|---:|
| ORFS synth | 17 |
| ORFS floorplan | 28 |
| ORFS place | 150 |
| ORFS cts | 6 |
| ORFS route | 117 |
| ORFS finish | 15 |
| seal ring (kit sealring.py) + merge | 2 |
| kit DRC --no_density (main 641 s + maximal 934 s; side by side with the next three) | 1585 |
| kit DRC with density on the unfilled die (side by side) | 1599 |
| kit LVS deep, full die (side by side) | 210 |
| kit LVS deep, die without pad ring (side by side) | 52 |
| ngspice: 6 routed ring decks side by side (side by side with the DRC runs) | 225 |
| kit filler.py | 275 |
| kit DRC with density on the filled die (side by side with the ones above for 13 min) | 2985 |
| total (steps overlapped; not wall time) | 7266 |

