# Design history

Figures of earlier layouts and runs, moved here from the README (issue 36): they describe
the library as it was when each was written, not the build. The README's figures of the
build are written from it by `scarp readme`.

## The test die: GatPoly density (before the dense receiver)

With the old 997.9 um^2 receiver (drawn by `tiles.py`) the die failed the kit's GFil.g
(14.84 % GatPoly with rail-only fill, 14.92 % with decaps); with the dense receiver the
committed run (1 post-route diode, so rail-only fill) reached 15.06 %.

## The block: why the widest cells are fixed

Placed freely, the 199.7 um `scarp_lsup3_lv` landed mid-core and a kit net left to cross its
obstructions was left open by the detailed router (DRT-0206); placed freely beside the 52.8 um
dense receiver, `scarp_lsbias` got 11 kit M2.b violations from the detailed router at its left
edge. Hence `block/wide_cells.tcl` (then: the 384 um `scarp_trxtol3` in the top row pair, a
403.2 um core).

## CI times measured before 1355118

- Measured, clean clones, `.ci/run` (make setup, make all, make test):
  - **2 cores** (`taskset -c 0,1`; main at 60b0e12, with the gate cases of
    `tests/test_28_gates.py`; 1383 passed): **4109 s (68.5 min), past the 60 min budget**:
    setup 41, make all 1096, make test 2972. A 6-core CI (`taskset -c 2-7`) of the same commit
    ran beside it for its first 40 min: 2388 s (setup 41, make all 404, make test 1943).
    Slowest on 2 cores: the die at tt 801 s, rxtol3 planted faults 209 s, the damage classes'
    setup 167 s, the Liberty re-check's setup 164 s, the routed block 150 s.
  - **2 cores** (`taskset -c 0,1`; main at 687a31d: the dense receiver and the die in make
    test): **3208 s (53.5 min)**: setup 56, make all 805, make test 2347 (419 passed). Slowest
    tests: the die at tt 990 s (ORFS, kit DRC, three LVS runs, both rings), the routed block
    325 s, rxtol3 planted faults 185 s. Four other cores ran `make die` meanwhile. The density
    DRC, the ss/ff rings and the receiver array stay in `make die` (reports/die.md: 2269 s on 4
    cores, 1126 s of it the measurements), because with them CI would pass 60 min on 2 cores.
  Earlier runs, before the die was in make test:
  - **2 cores** (`taskset -c 0,1`; main at 0733cbc, 26 cells): **2125 s (35.4 min)**: setup 57,
    make all 964 (the Liberty at three corners included), make test 1103 (396 passed, none
    skipped). Slowest tests: the routed block 281 s, the damage classes' setup 112 s, rxtol3
    planted faults 109 s, lsup3_lv and rxtol3 overstress 66 / 65 s, trxtol3 faults 61 s. The
    other six cores were busy with another CI run meanwhile (not a quiet machine; the
    2-core run of 603a7dd before the transceiver's redesign took 2075 s).
  - **8 cores** (main at ae69dae; one 36 s simulation beside it, otherwise quiet): **1162 s (19.4 min)**: setup 56, make all 271,
    make test 835 (396 passed); the routed block alone 343 s.
  - main at 6c87652 (the rate faults added: 397 tests), `taskset -c 2-7` beside the 2-core
    run: 1113 s (setup 67, make all 375, make test 671).

## Dense cells: areas before the two-row placer

`scarp_lsup_hv_2`, `_4` and `scarp_lsen_hv_1` were drawn by the two-row placer in 79.8 / 101.6 /
79.8 um^2, from 196.0 / 290.3 / 232.2 on `tiles.py`. `scarp_lsup_hv_2` and `_4` then moved
to hand-placement rules (`cells/hvdrive.py`, family `lsup_hvx`: the row placer folded their
wide hv nMOS into 0.73 um fingers and its routing tripled the latch nodes' capacitance);
`_4` became 123.4 um^2 there. The README kept the old sentence until issue 36.

## Dense cells: the receiver's layouts and sizes (issues 12, 30, 35)

`scarp_lsbias` (four wells, seed 5: 141.5 um^2; 137.9 with the old rows; 301.2 on `tiles.py`)
is drawn this way, and so is `scarp_rxtol3` (six wells: 53.28 x 7.56 = 402.8 um^2 since
issue 30; 52.80 x 7.56 = 399.2 um^2 with MNA; from
997.9 on `tiles.py`; issue 12). The receiver before its redesign (MCM, MPRC) had been drawn
in 450.0 um^2 but lost its benchmark rate (0.79 to 0.00 GHz tt: MCP/MCQ were sized against
the tile layout's wiring, G2 41.6 fF and N2 41.7 fF, and with less of it G2 overshot VDD2
after each pad rise). The redesigned receiver's annealed rows (seeds 1-22, 54.1-61.1 um) did
not route in 41 net orders while every finger's gate contact and diffusion column was a
terminal of its own on Metal2 (seed 10: G2 59, PAD 41, N2 38, G2B 30). `join_fingers: true`
in a cell.yaml (cells of several wells) joins a device's fingers inside the device before
routing: the gate fingers of one gate line by a poly and a Metal1 bar along the contact row,
and each of the device's two signal nets with several diffusion columns by a horizontal
Metal1 bar, one beside the gate contact row and one beside the rail (the other net's columns
stop M1.b short of a bar that crosses them; a net on the side's rail is joined by the rail;
fingers too narrow for a contact beside two bars join one net), so the router sees one
terminal per device and net (seed 10: G2 13, PAD 6, N2 5, G2B 7, 73 in all). A Via1 pad on a
joined column meets its bar or keeps M1.b from it; a cut gate line (a fault copy) is refused
in such a cell. Seed 10's rows then routed (56.16 x 7.56 = 424.6 um^2; kit DRC 0, LVS and
netgen match, logic, overstress 10/10, input current 8/8) but benched 0.00 GHz at tt, ss and
ff, failing already at 0.25 GHz: tt on MPF's Vds (G2 up to 2.469 V, ending the high half at
2.407 V), ss on MR2's Vgs (D2 lagging the pad). Its extracted wiring was smaller on the
stack (G2 33 fF, N2 19, N1 10 against the tiles' 42, 42, 42) but coupled the limiter and
string nodes to it (X2 2.1 fF to G2B, none in the tiles; D2 10.5 fF against 5.2), and
re-sizing MCP/MCQ alone did not recover tt: X2 rising after the pad fall lifted G2B 2 mV
above VDD2 while N2X sat 1 mV under VDD, so MPR's Vgd stayed above the limit for more than
20 % of the half period. The receiver holds its stress limit by design (VDD2 = 2 VDD): on
the tile layout MPR's Vgd ends each low half at 1.2002-1.2003 V, within 0.3 mV of what the
bench allows, so its rate depends on the exact wiring. Two changes made the dense receiver:
`place_net_weights` in cell.yaml (extra anneal cost per um of span for named nets; 0.3 on
X1, X2, Y1, Y2, D1 and D2 keeps the limiter and diode-string nodes short), and the restore
and bias devices re-sized against the dense extraction: a random search over the widths of
MPR, MNR, MPK, MCP, MCQ, MPF, MPA, MPB and MNB on the extracted netlists of annealed rows
(two rounds: 240 samples over wide ranges on two layouts, one passing; then 140 within ±35 %
with the finger counts kept, so the same seed gives the same rows), then confirmed on the
re-extracted layout of seed 12: kit DRC 0, kit LVS and netgen match, logic 4/4 tt/ss,
overstress 10/10, faults 4/4 (MCP's plate cut caught by the bench at 1 GHz), input current
8/8, bench 1.05 GHz tt and 0.98 GHz ss (0.64 on tiles), 0.48 GHz tt with 1 pF (0.44). Any
other layout of the cell (other rows, another seed, a changed router) needs its sizes set
against its own extraction again. Issue 30 did that once more: removing MNA (the second DC
state, see below) from seed 12's old rows needed four empty gate slots (56.60 um) and changed
the wiring the sizes were set against (with the old sizes G2 rose to 2.43 V after each pad
rise and stayed above VDD2 for 80 % of the half period: 0.00 GHz at tt). The rows were
annealed again without MNA (seed 12: 53.28 x 7.56 = 402.8 um^2) and the restore and bias
devices re-set on their extraction in three rounds of a local random search (finger counts
kept; MNR, MN1 and MN2 only among widths that fold into the same fingers), each judged at
1.05 and 0.98 GHz tt without and 0.5 GHz tt with 1 pF at the pad, then confirmed on the
re-extracted cell (the first two rounds lost the rate there: 0.91 GHz tt): kit DRC 0, kit
LVS and netgen match, logic, overstress 14/14 modes tt/ss (with the 100 ns-edge modes and
the quasi-static reading), faults 4/4 (MCP's plate cut caught by the bench at 1 GHz),
input current 16/16 (with a 10 pF bus), bench 1.05 GHz tt, 1.05 GHz ss, 0.55 GHz tt with
1 pF (every rate from 0.25 to 1.02 GHz passed at tt). The sizes are in the schematic.
Every rate in this paragraph was judged one voltage at a time: each of a device's |Vgs|,
|Vgd| and |Vds| above 1.2 V for at most 20 % of the half period on its own. Judged as the
bench states its rule (issue 35: the time any of the three is above the limit, turns adding
up), the same cell benches **0.55 GHz tt, 1.05 GHz ss and 0.33 GHz tt with 1 pF**
(`reports/receiver.md`): in each low half MPR's finger X12 (gate G2B, source VDD2, drain N2X)
has |Vgs| above 1.2 V for 94 ps as the pad falls (G2B dips to 1.157 V before the latch lifts
it to VDD2) and |Vgd| for 80 ps about 300 ps later (N2X clamped to VDD, at most 1.2008 V),
174 ps in all: 20 % of the half period at 0.575 GHz (judged one at a time, each stayed under
20 % up to 1.05 GHz). Every rate from 0.25 to 0.55 GHz passes at tt (steps of 0.025 GHz) and
from 0.25 to 1.05 GHz at ss (steps of 0.05). **The tt goal of 1 GHz is not met**; the sizes
were set against the per-voltage judgement and are not re-set here. The plate-cut fault is now judged at 0.5 GHz (the intact cell must pass
the bench at the fault's rate), where the bench catches it.

## The thin-oxide up-shifter: rows found, not routed

The wells placer found legal rows 98.1 um wide for `scarp_lsup3_lv` (then 199.68 um on tiles) but
could not route them (`wip/ls3rows.patch`).
