# scarp-shift

    make setup && make all     # fresh machine: install every dependency, build every cell and view
    make test                  # what CI (.ci/run) runs

Double-height I/O and level-shifter cells for the IHP SG13G2 130 nm open process, built
only from the kit's devices, laid out by our own generators (KLayout `klayout.db`) and
proven with the kit's own DRC and LVS, Magic extraction, netgen and ngspice.

## Cells
Every cell is a folder `cells/<cell>/` (cell.yaml, hand-written schematic, Verilog model);
its family names the generator that draws it: `lcl` lclayout pieces (`cells/lcl.py`), `rows`
the two-row placer (`layout/rows.py`, `layout/wells.py`), `tiles` / `tiles_planned` the tile
placer (`cells/iocell.py`, `cells/planned.py`), `lsup_hv` / `lsup_hvx` hand-placement rules
(`cells/hvshift.py`, `cells/hvdrive.py`), `fill`, `tap`, `tie`. Devices: the schematic's;
size and area: the prBoundary of the built GDS (`reports/area.md` adds the device area and
each cell's area goal). Every figure of this kind in this README is written from the build
(`scarp readme`, run by `make all`; see "README figures" below).

| cell | family (how it is drawn) | devices | W x H (um) | area (um^2) |
|---|---|---:|---:|---:|
| `scarp_buf_1` | <!--fig family scarp_buf_1-->lcl<!--/fig--> | <!--fig devices scarp_buf_1-->4<!--/fig--> | <!--fig size scarp_buf_1-->2.40 x 3.78<!--/fig--> | <!--fig area scarp_buf_1-->9.1<!--/fig--> |
| `scarp_fill_1` | <!--fig family scarp_fill_1-->fill<!--/fig--> | <!--fig devices scarp_fill_1-->0<!--/fig--> | <!--fig size scarp_fill_1-->0.48 x 7.56<!--/fig--> | <!--fig area scarp_fill_1-->3.6<!--/fig--> |
| `scarp_fill_2` | <!--fig family scarp_fill_2-->fill<!--/fig--> | <!--fig devices scarp_fill_2-->0<!--/fig--> | <!--fig size scarp_fill_2-->0.96 x 7.56<!--/fig--> | <!--fig area scarp_fill_2-->7.3<!--/fig--> |
| `scarp_fill_4` | <!--fig family scarp_fill_4-->fill<!--/fig--> | <!--fig devices scarp_fill_4-->0<!--/fig--> | <!--fig size scarp_fill_4-->1.92 x 7.56<!--/fig--> | <!--fig area scarp_fill_4-->14.5<!--/fig--> |
| `scarp_fill_8` | <!--fig family scarp_fill_8-->fill<!--/fig--> | <!--fig devices scarp_fill_8-->0<!--/fig--> | <!--fig size scarp_fill_8-->3.84 x 7.56<!--/fig--> | <!--fig area scarp_fill_8-->29.0<!--/fig--> |
| `scarp_inv_1` | <!--fig family scarp_inv_1-->lcl<!--/fig--> | <!--fig devices scarp_inv_1-->2<!--/fig--> | <!--fig size scarp_inv_1-->1.44 x 3.78<!--/fig--> | <!--fig area scarp_inv_1-->5.4<!--/fig--> |
| `scarp_inv_2` | <!--fig family scarp_inv_2-->lcl<!--/fig--> | <!--fig devices scarp_inv_2-->4<!--/fig--> | <!--fig size scarp_inv_2-->2.40 x 3.78<!--/fig--> | <!--fig area scarp_inv_2-->9.1<!--/fig--> |
| `scarp_inv_4` | <!--fig family scarp_inv_4-->lcl<!--/fig--> | <!--fig devices scarp_inv_4-->8<!--/fig--> | <!--fig size scarp_inv_4-->3.84 x 3.78<!--/fig--> | <!--fig area scarp_inv_4-->14.5<!--/fig--> |
| `scarp_inv_8` | <!--fig family scarp_inv_8-->lcl<!--/fig--> | <!--fig devices scarp_inv_8-->16<!--/fig--> | <!--fig size scarp_inv_8-->6.72 x 3.78<!--/fig--> | <!--fig area scarp_inv_8-->25.4<!--/fig--> |
| `scarp_isohi_1` | <!--fig family scarp_isohi_1-->rows<!--/fig--> | <!--fig devices scarp_isohi_1-->6<!--/fig--> | <!--fig size scarp_isohi_1-->2.88 x 7.56<!--/fig--> | <!--fig area scarp_isohi_1-->21.8<!--/fig--> |
| `scarp_isolo_1` | <!--fig family scarp_isolo_1-->rows<!--/fig--> | <!--fig devices scarp_isolo_1-->8<!--/fig--> | <!--fig size scarp_isolo_1-->2.40 x 7.56<!--/fig--> | <!--fig area scarp_isolo_1-->18.1<!--/fig--> |
| `scarp_lsbias` | <!--fig family scarp_lsbias-->rows<!--/fig--> | <!--fig devices scarp_lsbias-->14<!--/fig--> | <!--fig size scarp_lsbias-->18.72 x 7.56<!--/fig--> | <!--fig area scarp_lsbias-->141.5<!--/fig--> |
| `scarp_lsdn_hv_1` | <!--fig family scarp_lsdn_hv_1-->rows<!--/fig--> | <!--fig devices scarp_lsdn_hv_1-->4<!--/fig--> | <!--fig size scarp_lsdn_hv_1-->6.24 x 7.56<!--/fig--> | <!--fig area scarp_lsdn_hv_1-->47.2<!--/fig--> |
| `scarp_lsen_hv_1` | <!--fig family scarp_lsen_hv_1-->rows<!--/fig--> | <!--fig devices scarp_lsen_hv_1-->8<!--/fig--> | <!--fig size scarp_lsen_hv_1-->10.56 x 7.56<!--/fig--> | <!--fig area scarp_lsen_hv_1-->79.8<!--/fig--> |
| `scarp_lsup3_lv` | <!--fig family scarp_lsup3_lv-->tiles<!--/fig--> | <!--fig devices scarp_lsup3_lv-->45<!--/fig--> | <!--fig size scarp_lsup3_lv-->199.68 x 7.56<!--/fig--> | <!--fig area scarp_lsup3_lv-->1509.6<!--/fig--> |
| `scarp_lsup_hv_1` | <!--fig family scarp_lsup_hv_1-->lsup_hv<!--/fig--> | <!--fig devices scarp_lsup_hv_1-->6<!--/fig--> | <!--fig size scarp_lsup_hv_1-->7.68 x 7.56<!--/fig--> | <!--fig area scarp_lsup_hv_1-->58.1<!--/fig--> |
| `scarp_lsup_hv_2` | <!--fig family scarp_lsup_hv_2-->lsup_hvx<!--/fig--> | <!--fig devices scarp_lsup_hv_2-->6<!--/fig--> | <!--fig size scarp_lsup_hv_2-->10.56 x 7.56<!--/fig--> | <!--fig area scarp_lsup_hv_2-->79.8<!--/fig--> |
| `scarp_lsup_hv_4` | <!--fig family scarp_lsup_hv_4-->lsup_hvx<!--/fig--> | <!--fig devices scarp_lsup_hv_4-->6<!--/fig--> | <!--fig size scarp_lsup_hv_4-->16.32 x 7.56<!--/fig--> | <!--fig area scarp_lsup_hv_4-->123.4<!--/fig--> |
| `scarp_nand2_1` | <!--fig family scarp_nand2_1-->lcl<!--/fig--> | <!--fig devices scarp_nand2_1-->4<!--/fig--> | <!--fig size scarp_nand2_1-->2.40 x 3.78<!--/fig--> | <!--fig area scarp_nand2_1-->9.1<!--/fig--> |
| `scarp_nor2_1` | <!--fig family scarp_nor2_1-->lcl<!--/fig--> | <!--fig devices scarp_nor2_1-->4<!--/fig--> | <!--fig size scarp_nor2_1-->2.40 x 3.78<!--/fig--> | <!--fig area scarp_nor2_1-->9.1<!--/fig--> |
| `scarp_predrv_1` | <!--fig family scarp_predrv_1-->lcl<!--/fig--> | <!--fig devices scarp_predrv_1-->10<!--/fig--> | <!--fig size scarp_predrv_1-->5.28 x 3.78<!--/fig--> | <!--fig area scarp_predrv_1-->20.0<!--/fig--> |
| `scarp_rxtol3` | <!--fig family scarp_rxtol3-->rows<!--/fig--> | <!--fig devices scarp_rxtol3-->30<!--/fig--> | <!--fig size scarp_rxtol3-->53.28 x 7.56<!--/fig--> | <!--fig area scarp_rxtol3-->402.8<!--/fig--> |
| `scarp_tapdh` | <!--fig family scarp_tapdh-->tap<!--/fig--> | <!--fig devices scarp_tapdh-->0<!--/fig--> | <!--fig size scarp_tapdh-->0.96 x 7.56<!--/fig--> | <!--fig area scarp_tapdh-->7.3<!--/fig--> |
| `scarp_tiehi` | <!--fig family scarp_tiehi-->tie<!--/fig--> | <!--fig devices scarp_tiehi-->3<!--/fig--> | <!--fig size scarp_tiehi-->1.92 x 7.56<!--/fig--> | <!--fig area scarp_tiehi-->14.5<!--/fig--> |
| `scarp_tielo` | <!--fig family scarp_tielo-->tie<!--/fig--> | <!--fig devices scarp_tielo-->3<!--/fig--> | <!--fig size scarp_tielo-->1.92 x 7.56<!--/fig--> | <!--fig area scarp_tielo-->14.5<!--/fig--> |
| `scarp_trxtol3` | <!--fig family scarp_trxtol3-->tiles_planned<!--/fig--> | <!--fig devices scarp_trxtol3-->66<!--/fig--> | <!--fig size scarp_trxtol3-->381.60 x 7.56<!--/fig--> | <!--fig area scarp_trxtol3-->2884.9<!--/fig--> |

## What `make setup` needs and installs
- The machine: Debian 13 with `klayout`, `magic`, `netgen`, `ngspice` (with the kit's OSDI
  models) on PATH and the IHP kit at `$PDK_ROOT/ihp-sg13g2` (0.3.0). `make setup` ends with
  `scarp doctor`, which names anything missing.
- The project's Python (3.11) venv in `.venv/`: `klayout` (the Python module; it also runs
  the kit's `run_drc.py`/`run_lvs.py`, which need only it), `PyYAML`, `matplotlib`, `pytest`,
  all from the Python package index through `pip install -e .[test]`.
- lclayout's own venv in `.venv-lclayout/`: `lclayout` 0.0.18 with the `klayout` 0.28.17.post1
  it needs (the project venv has 0.30), from `tech/requirements-lclayout.txt`.

## Layout of the repository
```
src/scarpshift/
  tech.py            SG13G2 facts read from the kit: layers (.lyp), rules (tech json), row (LEF)
  layout/            drawing primitives, the double-height template, GDS writer
  cells/             one generator per cell family (fill, tap, tie), registered by decorator
  verify/            kit DRC, kit LVS (+ net check for device-less cells), Magic, netgen, CDL reader
  sim/               corners (from the kit's Liberty names), ngspice runner, tie DC test
  views/             library views: LEF (+ LEF-vs-GDS check), Verilog, CDL, headers; layout PNGs;
                     README figures from the build (readme.py)
  block/             the abutment array with kit cells
  flow.py            all steps per cell, cells side by side (nproc), results table
  cli.py             the `scarp` command
  lclayout/          single-height pieces: lclayout runner (own venv), klayout.db post-process,
                     placing pieces in the double-height rows, reports/lv_pieces.md
tech/                our lclayout technology file for SG13G2 (values from scarpshift.tech)
reports/lv_pieces.md the lclayout pieces beside the kit's cells (make lvreport), committed
docs/history.md      figures of earlier layouts and runs (design history, not the build)
cells/<cell>/        cell.yaml (family, parameters, stated tests), <cell>.cdl hand-written
                     schematic, <cell>.v Verilog model where the cell has logic
lib/scarp_dh.lef     generated (make views / make lef), committed, checked by the tests
lib/scarp.v, scarp.cdl  generated (make views), committed, checked by the tests
tests/               pytest, by level: 10 tech, 20 wrappers (known-bad inputs), 30 cells, 40 views/array
tests/cases/         inputs we write (abutment plan)
build/               everything generated (ignored by git)
```
Cells are discovered from `cells/*/cell.yaml`; there is no list of names.

## Commands
    scarp list                       cells found
    scarp run [CELL...] [--steps gds,drc,lvs,pex,sim]
                                     every step, one process per cell, table in build/reports/results.md
    scarp abut                       abutment array with kit cells + kit DRC (build/reports/abutment.md)
    scarp block [--lib-dir D]        the block (make block): ORFS place and route, sign-off STA at the kit corners, kit DRC,
                                     deep LVS -> reports/block.md, build/reports/block.png
    scarp die [--lib-dir D]          the test die (make die): pad ring, ORFS core, kit seal ring, kit DRC
                                     (with/without density), deep LVS, ring and receiver measurements
                                     -> reports/die.md, build/reports/die.png
    scarp lvreport                   lclayout pieces (all steps) beside the kit's cells -> reports/lv_pieces.md
    scarp overstress CELL [--corners tt,ss]
                                     per-device |Vgs|,|Vgd|,|Vds| of the extracted cell in its modes
                                     -> reports/overstress_CELL.md, exit 1 on any DC violation
    scarp faults CELL                plant the cell's faults in layout copies, extract, check: exit 0
                                     only if every fault is caught -> reports/faults_CELL.md
    scarp bench CELL                 receiver benchmark -> reports/receiver.md (not a timed test)
    scarp damage [CELL...]           damage copies of the built cells; each must be caught -> build/reports/damage.md
    scarp kitxor [CELL...]           XOR against the kit's cells of the same size -> build/reports/kitxor.md
    scarp lef | scarp verilog | scarp cdl | scarp png | scarp gds | scarp doctor
    make views                       every library view under lib/ (LEF, Verilog, CDL, ...)
    scarp liberty [CELL...] [--corners tt,ss] [--out DIR] [--write-only]
                                     characterise (ngspice, extracted netlists) -> build/lib/scarp_<corner>.lib
    scarp libreport                  reports/library.md: every cell at tt beside the kit's closest cell
    scarp readme [--check]           README.md's figures from the build (make all runs it; --check: exit 1 if one differs)
    scarp lef | scarp png | scarp gds | scarp doctor
    make reports                     regenerates every committed report (overstress, faults, bench, lv pieces)

Outputs: `build/gds/<cell>.gds`, `build/drc/<cell>/`, `build/lvs/<cell>/`,
`build/pex/<cell>.spice` (Magic, with parasitic caps), `build/sim/<cell>/`,
`build/reports/` (results table, abutment report, PNGs of every layout).

## Liberty (`lib/scarp_tt.lib`, `scarp_ss.lib`, `scarp_ff.lib`)
Corners: one line each in `char/lib/corners.py` `CORNERS`, naming the kit's `sg13g2_io`
Liberty whose core / I/O supplies and temperature they take (tt 1.2/3.3 V 25 C, ss
1.08/3.0 V 125 C, ff 1.32/3.6 V -40 C); VDD2 = 2 VDD, VDDH = the I/O supply.
`make all` characterises every cell at every corner (`scarp liberty` -> `build/lib`);
`make liberty` copies that into the committed `lib/`, and the tests fail when the two differ.
`scarp liberty` makes <!--fig runs-->714<!--/fig--> ngspice runs for the whole library (its first line says how
many); how long its last runs took (cores, ngspice CPU, the machine's load) is in
`reports/library.md` (`scarp libreport`).
Two facts made that possible: ngspice's OpenMP threads spin while waiting, so
`sim/ngspice.py` sets `OMP_WAIT_POLICY=PASSIVE` (two ngspice processes sharing two cores took
76 s for a 0.7 s deck without it); and Magic writes the same parasitic capacitors in a
different order from run to run, so `verify/magic.canonical_caps` sorts them (otherwise the
Liberty's last digits moved between clean builds). What a cell is for Liberty comes from its
sources: pins from the CDL, directions and domains from cell.yaml, functions and arcs from
the Verilog model's truth table, the kind (fill, tap, tie, level shifter, isolation) from
`lef_class`, the domains and an optional `liberty:` block (see `char/lib/model.py`).

The characteriser (`char/lib/`: stimuli, simulate, measure, write, check) runs all points
of an arc's slew row in one ngspice process (the control block alters the ramp and the
load), rows and cells side by side on every core. Tables: the kit's 7 transition indices
and 5 of its 7 load indices. Delays 50-50 %, transitions 20-80 % of each pin's swing;
internal power per rail = the rail's energy over the edge's window less its static current
over the window, less C x V x dV on the output rail's rising edge. An edge's window lasts
until the edge has settled: the output within 0.2 % of its final level and every rail's
current static (its means over the window's last two tenths agree); otherwise that point runs
again with twice the window (4 to 32 times the cell's `period_ns`; never settled: an error).
Integration: Gear, reltol 1e-5 (ngspice's defaults read the smallest points' 6-10 ps
transitions 30-70 % long; trapezoidal steps ring in a rail's current long after an edge).
Internal power is negative where an edge returns charge to a rail: e.g. `scarp_lsup_hv_1`'s
VDD (-0.013 pJ on its output's rising edge, +0.013 on the falling; the input stage's
gate charge), `scarp_inv_1`'s VDD on its falling output (-0.6 fJ).

Design limits (`char/lib/write.py` `output_limits`). Every input pin states `max_transition`
2.5074 ns, the largest transition index (the kit's, as on the kit's input pins): the input
transitions its tables cover, so STA flags a slower edge into any input of ours. Each
output's `max_capacitance` is the largest load its tables hold (the kit's load indices, times
`load_scale` for a weak cell), and its `max_transition` is 2.5074 ns, or, where the output's
own transition passes that within its loads, the largest transition its tables reach: a cell
loaded to its `max_capacitance` meets its own `max_transition` at every corner, and what a
slow edge does to the next cell is that cell's input pin's limit to judge. Outputs slower than
2.5074 ns at their largest load (max_transition in ns, tt / ss / ff):
`scarp_lsbias` Z, ZB <!--fig lib tt scarp_lsbias Z max_transition .1f-->13.5<!--/fig--> / <!--fig lib ss scarp_lsbias Z max_transition .1f-->24.6<!--/fig--> / <!--fig lib ff scarp_lsbias Z max_transition .1f-->7.1<!--/fig--> and
<!--fig lib tt scarp_lsbias ZB max_transition .1f-->13.2<!--/fig--> / <!--fig lib ss scarp_lsbias ZB max_transition .1f-->24.0<!--/fig--> / <!--fig lib ff scarp_lsbias ZB max_transition .1f-->7.0<!--/fig--> (at <!--fig lib tt scarp_lsbias Z max_capacitance .2f-->0.06<!--/fig--> pF: its bias outputs settle within 40 ns by design),
`scarp_lsup_hv_1` X <!--fig lib tt scarp_lsup_hv_1 X max_transition .2f-->5.49<!--/fig--> / <!--fig lib ss scarp_lsup_hv_1 X max_transition .2f-->8.86<!--/fig--> / <!--fig lib ff scarp_lsup_hv_1 X max_transition .2f-->3.71<!--/fig-->, `scarp_lsen_hv_1` X
<!--fig lib tt scarp_lsen_hv_1 X max_transition .2f-->3.25<!--/fig--> / <!--fig lib ss scarp_lsen_hv_1 X max_transition .2f-->5.27<!--/fig--> / -, `scarp_trxtol3` PAD <!--fig lib tt scarp_trxtol3 PAD max_transition .1f-->10.0<!--/fig--> / <!--fig lib ss scarp_trxtol3 PAD max_transition .1f-->10.0<!--/fig--> / <!--fig lib ff scarp_trxtol3 PAD max_transition .1f-->10.2<!--/fig--> (its three-state disable: the
released pad moving through the 10 kOhm characterisation pull), and at ss only
`scarp_lsup3_lv` X <!--fig lib ss scarp_lsup3_lv X max_transition .2f-->3.25<!--/fig-->, `scarp_lsup_hv_2` X <!--fig lib ss scarp_lsup_hv_2 X max_transition .2f-->3.37<!--/fig-->, `scarp_nand2_1` Y <!--fig lib ss scarp_nand2_1 Y max_transition .2f-->2.73<!--/fig-->, `scarp_nor2_1` Y
<!--fig lib ss scarp_nor2_1 Y max_transition .2f-->3.77<!--/fig-->, `scarp_predrv_1` PU_N <!--fig lib ss scarp_predrv_1 PU_N max_transition .2f-->2.72<!--/fig--> and PD <!--fig lib ss scarp_predrv_1 PD max_transition .2f-->3.77<!--/fig-->. The kit's Liberty has outputs of that kind too
without saying so (it states no output `max_transition`: `sg13g2_nor4_1` Y reaches 4.96 ns at
its 0.3 pF `max_capacitance`, typ). An inout pin is a load of its own net in STA (OpenSTA adds
its pin capacitance to the net it drives): the tables of `scarp_trxtol3` PAD are indexed by that
total, the external load plus the pin's own rise / fall capacitance (<!--fig lib tt scarp_trxtol3 PAD rise_capacitance .3f-->0.272<!--/fig--> / <!--fig lib tt scarp_trxtol3 PAD fall_capacitance .3f-->0.329<!--/fig--> pF at
tt), so its `max_capacitance` <!--fig lib tt scarp_trxtol3 PAD max_capacitance .3f-->0.572<!--/fig--> pF is 0.3 pF outside the cell. One `max_transition` serves PAD
both ways: as the receiver's input STA lets the pad's edge reach 10 ns while PAD->DIN's tables
go to 2.5 ns (beyond them it extrapolates). `check.limits` holds every pin of every corner to
these rules (and to limits that are reached: a `max_capacitance` short of the tables' last
load or a `max_transition` above what the pin reaches fails), and `scarp libcheck` simulates
each output at the point that sets its limit.

`scarp libcheck` (`verify/libcheck.py`) re-checks a Liberty file against ngspice with a deck
writer and measurement of its own, everything read from the Liberty (side inputs from
`function` / `three_state`, swings from `voltage_map` and `input_voltage` /
`output_voltage`, the thresholds, the corner from `operating_conditions`): every arc at its
table's four corners and its middle (geometric mean of the two middle indices), each
delay, transition and internal power (per rail), the input capacitance at the middle, every
leakage state, the timing sense against the function, and each output's `max_transition`
where its tables put its largest transition at its `max_capacitance` (equal to the simulation
where the limit is the pin's own transition there, else not passed by it). A point's load is
the external load in the deck; an inout pin's tables are read at it plus the pin's own
capacitance, as STA sums that net. An entry passes within 10 % of the simulation, or within
1 ps, 1 fJ, 0.1 fF, 0.01 pW. It writes
`build/reports/libcheck_<lib>.md` and exits 1 on any failed entry.

On `lib/scarp_tt.lib` (187 s on 4 cores): 1186 entries at 241 points; worst delay 4.1 %,
transition 4.5 %, capacitance 7.8 %, leakage 0.0 %; each output's `max_transition` at the point
that sets it: the 5 outputs whose limit is their own transition within 0.1 %, the other 17 under
2.5074 ns (`scarp_nor2_1` Y 2.496 ns at 2.507 ns, 0.3 pF); every internal power within 10 % or
1 fJ but two, both of the transceiver's VDD rail beside its pJ from VDD2, at the table's
middle (0.239 ns, 0.039 pF of external load):
- `scarp_trxtol3` A->PAD VDD rise: 12.8 fJ in the table, 11.5 simulated (11.5 %). A tail of
  a few pA that settles over hundreds of ns moves this energy by up to 0.4 fJ each time the
  window doubles.
- `scarp_trxtol3` PAD->DIN VDD fall: 0.138 pJ in the table, 0.121 simulated (14 %). It falls
  from 0.25 pJ at a 0.174 ns pad edge to -0.012 pJ at 0.329 ns, and the table interpolates
  linearly between those indices.

`tests/test_46_liberty_recheck.py` runs the re-check over the tt library: it holds those two
entries to their measured errors and fails on any other entry. Damaged copies must fail it:
delays x2 and x0.5, transitions x2, internal power x0.5 and with its sign flipped,
capacitance and leakage x2, rise and fall tables swapped (delay, transition, power), the
timing sense swapped, a cell's ff and ss tables in the tt file, a three-state enable delay
x2. It also runs the shared case c-liberty (`tests/fixtures/c-liberty`): at its points the
library passes, and 15 of the 16 Liberty values the case found wrong fail the re-check. The
16th: `scarp_lsbias` re-placed since the case's commit, its VDD2 rise energy at (2.507 ns,
0.06 pF) simulates to 0.350 pJ here (the case's library: 0.351; its simulation of the old
layout: 0.288) and the table holds 0.349. OpenSTA reads the files and times a path through
every cell.

## Single-height lv pieces (lclayout)
Inverters (drive 1, 2, 4, 8), a buffer, nand2, nor2 and the tri-state pre-driver pair
(`scarp_predrv_1`: PU_N = !(A & OE), PD = !A & OE) are generated by lclayout from their
hand-written CDL (`family: lcl`, `rows: 1` in cell.yaml) with `tech/sg13g2_lclayout.py`:
the kit's 3.78 um row and rail, a 0.72 um gate pitch (a contacted poly pitch rounded to
half a 0.48 um site), Metal1-only routing. `scarpshift.lclayout.post` completes the result
with klayout.db (the kit rows' NWell, a pSD band, rail taps, Metal1 end caps and area,
same-net poly gaps, rectangular pins; width to whole sites) and every piece then goes
through the kit's DRC and LVS, Magic + netgen and the extracted logic test like any cell;
lclayout's own LVS is not trusted. lclayout is not repeatable run to run, so each piece
gets a few attempts, each bounded by a count (`params.attempts`, `attempt_rlimit`). In the
LEF the pieces sit on the kit's `CoreSite`; inside our cells `scarpshift.lclayout.place` puts them
in the lower row upright or the upper row mirrored (tested DRC-clean both ways).

## The double-height template
Two kit rows (3.78 um each, from the kit LEF's CoreSite): 7.56 um tall cells on our own
site `scarp_dh_site` (<!--fig site-->0.48 x 7.56<!--/fig-->, declared in `lib/scarp_dh.lef`). VSS on both outer
rails, VDD on the shared middle rail; rails are Metal1 with the kit's width and position,
NWell spans the middle from the kit rows' own well edge, so kit cells abut above, below
and beside ours (proven by the abutment array). 2.4 V and 3.3 V never use the rails:
they arrive on Metal5 straps inside the cells that need them, on the library's one strap
plan (`tech.strap_plan()`): each net has a 1.0 um band in the lower row and its mirror in
the upper row; a cell using the net draws both bands full width as pin shapes and joins
them with a Metal4 riser (`layout/straps.py`); a cell without it leaves its bands free of
Metal5, and no cell draws any other Metal5 (`tests/test_34_strap_plan.py`).

## Library views (`make views`)
- `lib/scarp_dh.lef`: our SITE and one MACRO per cell, CLASS from `lef_class` in cell.yaml,
  pins on the cell's `<metal>.pin` shapes read from the GDS (one PORT per pin; pins in
  `must_join` get a PORT per shape, no MUSTJOINALLPORTS: the flow's LEF reader refused it),
  USE POWER/GROUND on supplies, every other metal as OBS. `scarp lef` then checks it against
  the GDS (`views/lefcheck.py`: each pin RECT lies on drawn metal of the net carrying that
  label, found through KLayout connectivity; every drawn metal and via cut inside the
  boundary lies under a PIN or OBS rectangle of its layer; SIZE is the prBoundary at the
  origin). Metal drawn outside the boundary is not judged there (OBS is clipped to the cell):
  `scarp_lsup3_lv` and `scarp_trxtol3` have a Metal2 stub on a Via1 0.145 um below their
  bottom edge (x 0.14-0.34 um) that their LEF does not show.
- `lib/scarp.v`: each cell's model with its schematic's supply pins as `inout` ports behind
  `ifdef USE_POWER_PINS` (cells without logic: supply pins only). `lib/scarp.cdl`: the cells'
  hand-written schematics, one after another.
- Every view's header names its generator, the kit version and the *source revision*: a
  content hash (`sha256:` of the paths and bytes of exactly the files that view is made
  from, listed in the header; `views/header.py`). A commit id was not used: it changes on
  every commit, so a regenerate-and-diff test would fail on every commit, and differs
  between a worktree and its merge. The hash changes exactly when a source of that view
  changes; the tests then ask for `make views`.

## README figures (`scarp readme`)
Every figure of the build in this README is written between two HTML comments naming its
source (Markdown shows only the figure), e.g. `<!--fig area scarp_rxtol3-->402.8<!--/fig-->`;
`scarp readme` (run by `make all`) rewrites each from the build, `scarp readme --check`
changes nothing and names each one that differs, and `.ci/run` fails when `make all` changed
README.md (as for lib/). Sources (`views/readme.py` `SOURCES`): a cell's `area`, `size`,
`width` (its prBoundary in the built GDS), `family` (cell.yaml), `devices` (its schematic),
the `cells` of a family and how many (`ncells`), the Liberty's ngspice `runs` (the count
`scarp liberty` prints first), the `gates` and `cases` of `tests/cases/gates/`, the `site`, a
pin attribute of `lib/scarp_<corner>.lib` (`lib`), and a table cell of a committed report
(`report FILE | row keys | column`). Both refuse a figure of the kinds the build decides
written without a source (an area in um^2, a width x row-height size, a width before "wide" or
a cell name, a count of ngspice runs, gates, cases, devices or cells), a sentence saying how a
named cell is drawn without its `family` or `cells` source, a cell without an area in the
cell table, an unknown source and a figure left unclosed (`tests/test_47_readme_figures.py`).
Not written from the build: measured times (CI, characterisation, the re-check), each with the
commit or report it was measured at; the report figures given beside the report that holds
them without a source (die, block, overstress, the Liberty re-check: regenerated by the
command the report names); and figures of earlier layouts, which are in `docs/history.md`.

## The test die (`make die`, `die/`)

`die/config.mk` runs the ihp-sg13g2 platform of ORFS untouched with its `pad.tcl`
(FOOTPRINT_TCL; pad instances named `sg13g2_IOPad_*`) and the block flow
(`scarpshift.block.pnr`, pointed at `die/` by `pnr.set_design`), with our own bond pad
(`scarpshift.die.bondpad`, written to build/die: TopMetal2 only, its opening placed by the
kit's Pad.fR, Pas.c and Pad.d1R values; the platform's bondpad_70x70 gave Pad.kR/fR/d1R) and
rail-only fillers after routing. Pad order: IOPadIOVdd never abuts IOPadIOVss (Cnt.b across
their shared edge). Power: `die/pdn.tcl` (rings VDD2, VDDH, VSS, VDD from the inside out;
VDD2/VDDH joined by pdngen to the core-side `pad` pins of their `IOPadAnalog` pads; the
block's Metal5 strap-plan stripes) and `die/pad_power.tcl` (POST_PDN: VDD/VSS ring joined to
the pad ring's VDD/VSS bands by straps in lanes free of other nets, and TopVia2 arrays). The
kit's seal ring (`sealring.py`) is merged into the top cell; DRC/LVS run on the merged GDS,
and a second kit LVS on the die without its pad ring (`flow.core_lvs`), because the kit's io
cells do not match the kit's own io netlist and the full die's LVS then skips its top level
(`flow.kit_io_lvs` runs each kit io cell alone, kit GDS against kit CDL, to show it). Antenna
repair (`die/antenna_scope.tcl`, PRE_GLOBAL_ROUTE/PRE_DETAIL_ROUTE) may put the kit's diodes
only on nets whose every pin is in the 1.2 V domain (cell.yaml `logic.domains`), never on a
pad, 2.4 V or 3.3 V net. Rings: `scarpshift.die.dering` builds each ring's deck from the
routed die (6_final.v, the OpenRCX SPEF, Magic-extracted cells with parasitic caps, kit
netlists for kit cells); the supplies ramp up from 0 V before the enable, as at power-up.
Receiver array: `scarpshift.die.measure` (kit pad netlist in the path; see reports/die.md).
ngspice-45 stalls on the kit's `darea`/`dperim` diode cards in that deck (their breakdown
branch starts at -3 n Vt, a current step that tt = 700 ns turns into a charge step on the
diode's 110 kOhm series node; `measure.esd_step` measures it), so the deck reads a local copy
of the kit's diode library with tt = 0 on those two cards only (`measure.esd_lib`); every run
measures the largest forward bias on the pad's diodes and the figure stands only at or below 0.3 V.
The kit DRC of the die runs one KLayout per rule table (`--mp` = cores; on the die this is
faster than `--mp=1`, 458 s against 604 s on 2 cores). Decaps go into the core before
detailed routing (`die/pre_detail_route.tcl`), so that the router sees their Metal1; when
the routed die still needs an antenna diode they all make way (`remove_fillers` in
`die/antenna_scope.tcl`) and the fill stage refills with rail-only cells. The kit's global
GatPoly minimum (GFil.g, 15 %) is close on this pad-limited die (the kit io cells' band holds
5 % GatPoly): the committed report gives the density by region (`flow.gatpoly_bands`). The
committed run (1 post-route diode, so rail-only fill) reaches 15.06 % (`reports/die.md`); with
the receiver drawn on tiles it failed (`docs/history.md`).
`make test` runs the die at tt (tests/test_62_die_flow.py: ORFS, kit DRC --no_density, the
three LVS runs, both rings); the density DRC, the ss/ff rings and the receiver array are in
`make die` only (their times: reports/die.md).

## The block (`make block`, `block/`)
Every row cell of the library, placed and routed among the kit's cells by
OpenROAD-flow-scripts ($FLOW_HOME, platform ihp-sg13g2 used untouched; results in
build/block/orfs). `block/scarp_block.v` instantiates our cells by name (receiver PAD and
3.3 V inputs/outputs as block pins, shifters, isolation and enable cells from kit flops,
ties, the single-height pieces in a chain, tap and fill cells); synthesis adds the kit's
flops and gates. `block/config.mk` passes our LEF (with `scarp_dh_site`), GDS and Liberty
per corner (`ADDITIONAL_*`), keeps our cells out of synthesis and the resizer
(`DONT_USE_CELLS`, and `block/dont_touch.tcl` marks every instance of ours and its signal
nets dont-touch). `block/pdn.tcl`: VDD/VSS as Metal1 follow-pins stacked to a
TopMetal1/TopMetal2 ring outside the rows (a TopVia1 pad on a rail has no room between the
strap bands), VDD2/VDDH as horizontal Metal5 stripes on `tech.strap_plan()` in every
double-height row pair, fed by TopMetal1 stripes (no vertical Metal5: it would short the
cells' straps). ORFS optimises at the kit's three PVT corners (`CORNERS = slow typ fast`:
setup at slow, hold at fast). `scarp block` then signs the routed block off as the kit does
(`block/signoff.py`): `block/scarp_block.sdc` carries the kit's own settings from
`libs.tech/librelane/sg13g2_stdcell/config.tcl` (clock uncertainty 0.25 ns, timing derate
5 %: early 0.95 / late 1.05, max fanout 10, output load 6 fF, input / output delay 20 % of the
period, driving cell `sg13g2_buf_4`), and a test reads that SDC back through OpenSTA
(`write_sdc`) and compares every number with the kit's file, each one step off either way
failing (`tests/test_60_signoff.py`, the shared case c-signoff). The corners are the kit's
(`libs.tech/librelane/config.tcl`): its STA_CORNERS, nom RC at fast, slow and typ, with its
`IHP_rcx_patterns.rules` (byte for byte the ORFS platform's) and each corner's Liberty files
(stdcell + io), then the alternative set it leaves commented out, its openrcx min / nom / max
rules at each PVT corner: 12 runs of OpenSTA (`sta`) on the final netlist, each rules file
extracted from the routed block by OpenRCX, with our Liberty of the same corner. Each reads
setup and hold slack and `report_check_types -max_slew -max_capacitance -max_fanout`; a
violator fails `scarp block` unless the STA shows its reason. The one reason it knows: the
violator goes when the three-state disable arcs are taken out, i.e. the slew is a released
pad's (see the Liberty limits: the pad moving through the characterisation pull; what moves
it then is the far end). The block then writes its netlist with power nets (`write_cdl
-include_fillers`, kit CDL + lib/scarp.cdl) and runs the kit DRC (--no_density) and LVS
(--run_mode=deep) on the merged final GDS; a planted schematic fault must make LVS fail.
The transceiver's PAD is the block's inout `pad_io` (data and enable from kit flops, DIN
into one). The widest cells are fixed before global placement (`block/wide_cells.tcl`:
`scarp_lsup3_lv`, `scarp_rxtol3` and `scarp_lsbias` side by side in the bottom row pair,
`scarp_trxtol3` in the top one, which sets the core's width; placed freely they gave the
detailed router open nets and kit M2.b violations, `docs/history.md`).
Last run (`reports/block.md`): every row cell of the library, utilisation 21 %, kit DRC 0, LVS match.
Worst setup / hold slack at 5 ns with the kit's settings: +1.71 / +0.40 ns typ, +0.48 / +0.72
slow, +2.21 / +0.19 fast (the kit's own corners), and +0.015 ns setup at slow with the
openrcx max rules, the tightest of the 12 (through `scarp_lsup3_lv`, the worst path through our
cells at every slow corner). One violator at every corner, with its reason: `pad_io`'s slew,
5.96 to 6.34 ns against the 2.507 ns of the port's driving cell, the transceiver's released pad
(without the disable arc it is within the limit). No output of ours breaks its slew or
capacitance limit, no net its fanout. The SDC gives `scarp_lsbias`'s bias outputs 8 cycles
(its 40 ns settle: it sets the blockers' gates on a mode change, not per bit). The block
found a fault the cells alone could not: a one-site fill between two kit cells left their
overhanging pSD 0.25 um apart (pSD.b); fill and tap cells now draw the kit rows' pSD band
(`tech.kit_psd_band()`), and the abutment array has that case.

## How the checks are judged
- DRC: the kit's `run_drc.py --no_density`; violations are counted from the `*_full.lyrdb`,
  never from the exit code or the log.
- LVS: the kit's `run_lvs.py` against `cells/<cell>/<cell>.cdl`; the verdict is read from
  the `.lvsdb` cross-reference and must agree with the log. Cells without devices (fill,
  tap) leave the kit deck nothing to compare (it reports a mismatch for an empty cell), so
  they get a net check instead: no transistor, every pin one labelled net, no extra nets.
  Fill cells have no diffusion, so their two VSS rails are joined only by the row rails;
  their `cell.yaml` says so (`must_join: [VSS]`), and the LEF gives VSS one port per rail.
- Ties (`verify/netcheck.py`, `tie_faults`), part of every cell's LVS verdict: each tie is
  judged through its own contacts, the well and the substrate joining nothing. Every
  substrate tie (Activ in pSD, outside NWell) must reach a ground pin (VSS); in a cell
  without devices every well tie (Activ in NWell, no pSD) must reach a power pin and there
  is no other diffusion; in a cell with devices every well tie has contacts of its own (which
  net the well is on is the schematic's bulk, compared by the kit's LVS). A well-tap cell
  (`lef_class: CORE WELLTAP`, `scarp_tapdh`) must tie every NWell region and every substrate
  region (each row's boundary outside NWell) inside its boundary to its supply. Neither the
  net check nor the kit's LVS sees a tie that lost its contacts while another tie still holds
  the substrate (or the same well); a fill cell (SPACER) is tapless by design and needs no tie.
- Logic (`sim/logic.py`, `sim/tristate.py`, `flow.logic_step`): the extracted netlist
  against the Verilog model, every input vector, at every corner the cell.yaml names; a
  sampled output at or above 80 % of its swing is 1, at or below 20 % is 0, between is X and
  fails; one corner failing fails the cell.
- At a limit: every gate passes a value at its limit and fails one past it
  (`scarpshift.judge`: a part in 1e9 of the limit is floating-point rounding, not an excess:
  0.8 x 1.08 V is 0.8640000000000001 V).
- Magic extraction + netgen are a second opinion on every cell with devices; netgen's
  "Property errors were found" (a W or L outside the kit setup's tolerance) is a mismatch.
- Tie cells: DC output level on the Magic-extracted netlist (with parasitic caps) at tt
  (1.2 V, 25 C) and ss (1.08 V, 125 C), unloaded and loaded, against the levels stated in
  their `cell.yaml`.
- Every wrapper has a test that feeds it a known-bad input and asserts it reports it.
- LVS also pairs the top circuit's pins: a schematic pin without a layout pin of the same
  name (swapped input labels, a pin whose only contact is gone) is an LVS mismatch naming
  the pins, as the kit deck's strict port check says in its log.

## What CI proves it catches (`make test`, tests/test_60_damage.py)
Every built cell is damaged in copies (`scarpshift.verify.damage`), and each damage must be
caught; `build/reports/damage.md` gives the kill count per class and per cell:
- spacing: the narrowest Metal1, GatPoly and Activ gap cut to one grid step below M1.b /
  Gat.b / Act.b (read from the kit's tech json): the kit DRC must put that rule's marker on
  the cut;
- contacts: every contact of one source/drain removed: kit LVS mismatch;
- ties: every contact of one tie removed, each tie of the cell in turn (each substrate tie
  with the other rail's intact, each well tie): in a cell without devices (the tap) its LVS
  step must say mismatch, naming the tie; in a cell with devices the tie check its LVS step
  runs must name it (there the kit's LVS still matches: one substrate, or another tie of the
  same well);
- swap: two inputs swapped (labels), for input pairs the schematic does not treat alike
  (decided on the schematic with KLayout's netlist comparer): kit LVS mismatch;
- inner_cut: one gate's poly cut from its poly contact (a node split in two): kit LVS mismatch;
- lef_pin: a LEF pin rectangle moved one cell width off its shape: the LEF-vs-GDS check
  (`views/lefcheck.py`) must name it;
- lib_delay: every cell_rise / cell_fall of the cell in `lib/scarp_tt.lib` halved: the
  independent re-check (`verify/libcheck.py`, every arc at its table's middle) must fail an
  entry that the undamaged file passes (test_46 judges the undamaged file).
A class that cannot apply to a cell (no transistor, no tie, one input, symmetric inputs) is
listed as n/a with its reason.

Every gate at its limit (`tests/test_28_gates.py`): one table per family of gates in
`tests/cases/gates/` (block sign-off and STA, the die's measurements, a released pad's input
current, the layout checks: DRC, LVS, netgen, net and tie checks, LEF, kitxor, abutment; the
Liberty's re-check and design limits; the logic check; tie levels, the three-state pad,
stress margin and planted faults; overstress; the rate benches' conditions and goals). Each
gate has the limit the project states, a case just past it on each side and of each kind
that must fail, one at it that passes, and, where it judges several corners, supplies,
modes, arcs, pins or layers, a case in which only one of them fails: <!--fig gates-->105<!--/fig--> gates, <!--fig cases-->710<!--/fig--> cases.
Each case plants its input (a behavioural netlist, a waveform, a Liberty or LEF text, a small
layout, a tool's report) and runs the project's own check on it (`tests/gates_<family>.py`),
so a loosened tolerance, threshold or count turns a case red. The test also holds the list of
gates (`FLOW_GATES`), and every numeric constant of a module that judges is a gate's limit or
says why it is none; and every cell states the library's limits in its cell.yaml (static
current 1 uA and levels within 10 % of VDD in `overstress`, 1 uA and 10 % in `input_current`,
1 % / 5 % in `dc_test`) and benches its rate under the stated conditions (0-3.3 V through
50 ohm, edges a tenth of the period up to 100 ps, 10 fF on DIN). The shared case c-gates (`tests/fixtures/c-gates`) runs through the
same judges.

The shared case c-rate (`tests/test_29_stress_union.py`, `tests/fixtures/c-rate`) plants a
device's |Vgs| and |Vgd| above 1.2 V for 12 % of a half period each, at different times, and
judges it with the receiver bench's `half_period_ok` (fails: 24 %); the gate
`rx_stress_union` holds the rule at 20 % for each pair of quantities and all three, with
overlaps counted once; and the built receiver, benched at the 1.05 GHz tt the README once
reported, fails.

The shared case c-tap (`tests/test_27_ties.py`, `tests/fixtures/c-tap`) cuts the tap's ties
one at a time, keeps one contact (passes) or none (fails), and takes the tap's well tie or its
NWell away. `scarp kitxor` (and test_45) XORs Activ, GatPoly and Metal1 of each
cell (and of each row of a double-height cell) with every same-size cell of the kit's
sg13g2_stdcell and sg13g2_io in all eight orientations: none may be equal.

## Repeatable builds and the CI budget
- GDS is written without time stamps, and lclayout runs with address randomisation off, a
  fixed hash seed and a per-attempt limit counted by z3 (its resource count, not seconds;
  see the last item), so two builds give
  byte-identical GDS for every cell (test_gds_is_repeatable) and the committed LEF equals the
  rebuilt one byte for byte (CI fails if `make all` changes lib/).
- `scarp run` records each cell's full-flow result with a source stamp (`build/stamps/`:
  hash of src/, tech/, the cell folder, pyproject, kit and klayout versions, plus the hashes
  of the GDS and extracted netlist it made). The tests reuse a result only when that stamp
  is current and the files are the recorded ones; anything else is run again. A run that
  breaks removes its GDS, netlist and record, so nothing stale passes for good.
- `.ci/run` prints a time per stage; `build/reports/results.md` a time per step.
- Measured, clean clones, `.ci/run` (make setup, make all, make test), main at 1355118
  (1412 passed), the two runs started together:
  - **2 cores** (`taskset -c 0,1`): **4042 s (67 min), past the 60 min budget**: setup 41,
    make all 1083, make test 2918. Slowest on 2 cores (measured at 60b0e12): the die at tt
    801 s, rxtol3 planted faults 209 s, the damage classes' setup 167 s, the Liberty
    re-check's setup 164 s, the routed block 150 s.
  - **6 cores** (`taskset -c 2-7`): 2453 s (setup 42, make all 412, make test 1999).
  The density DRC, the ss/ff rings and the receiver array stay in `make die`
  (`reports/die.md`). Earlier measurements: `docs/history.md`.
- Limits are counts, never seconds: no tool run has a time limit (`verify.tools.run` takes
  none, and test_26 fails on any `timeout=`, RLIMIT_CPU or alarm in the sources). A kit DRC
  run that crashes or leaves no report is run again, at most 3 times in all; one seen to hang
  (KLayout's deep mode spinning on one thread for 16 min on a layout it checks in a minute
  elsewhere) is waited for. The die's receiver-array run may take at most 20 time points
  per 2 ps print step of its span (ngspice's own `stop after`, `measure.rx_points`; runs
  that finish take about one) and reports a run past it as a stall. An lclayout attempt is
  bounded by z3's resource count per solver call (`params.attempt_rlimit`, default 3e8;
  scarp_inv_8's smt placement needs 3.4e7) and by lclayout's own counts (200 Euler tours
  per graph, 1000 PathFinder router iterations), so the attempt used does not depend on the
  machine's speed or load; those counts can still mean a long run (scarp_inv_8's cell.yaml:
  its meta placement did not finish in 600 s, hence `placer: smt`).

## Tap spacing
The kit's latch-up rules LU.a / LU.b (20 um in `sg13g2_tech_default.json`) bound the
distance from any diffusion to a tie. Tapless cells are placed between `scarp_tapdh`
cells at most twice that (40 um) apart; the results table prints the value read from the
kit. Our tie cells carry their own rail ties, as the kit's cells do; fill cells have no
diffusion.

## Dense cells: the two-row placer (`family: rows`, `layout/rows.py`)
Schematic-driven like the tile placer (the hand-written CDL is the only source of devices),
but each row of the double-height template is laid out as a standard-cell row: nMOS on one
Activ line beside its VSS rail, pMOS in the middle NWell beside the shared VDD rail, an nMOS
and a pMOS with the same gate net on one poly line with one contact between them (a pair).
A device keeps the fingers its schematic gives (`ng`) unless a finger is wider than its row
allows: then it is folded into more fingers of the same total width (parallel devices of
the schematic's one, whose widths the kit's LVS sums). Consecutive pairs share a diffusion
column where the touching nets agree (series and parallel chains), else the row breaks for
one column. The pairs are split between the two rows (thin- and thick-oxide devices never
share a row; an hv row raises its NWell edge for NW.d1 and carries ThickGateOx) to give the
narrowest cell, then the fewest nets between rows; every ordering of a row (up to 20000)
is tried, with the orientations that chain; the router tries other net orders, then the
next row splits, before it gives up.
Supplies go straight to their rail on Metal1; every other net is routed by a maze router on
a Metal2 grid (a node fills its grid cell, so same-net neighbours merge and different nets
two cells apart keep Mn.b), Via1 onto diffusion columns and gate contacts; Metal3 is used
only where Metal2 cannot pass, i.e. to cross a row's line of gate contacts. No Metal4/5: the
library's strap bands stay free. Every row draws the kit rows' pSD band full width
(`tech.kit_psd_band()`), so abutted cells merge their pSD (`tests/cases/abutment_rows.yaml`).
Well islands: when every pMOS body is on one net other than VDD (the thick-oxide shifters'
VDDH), the cell has no VDD well and no VDD rail tie; an NWell island across the middle
keeps NW.b1 from the neighbours' VDD wells (which overhang our edges), pMOS and the
island's one N+ tie column keep that margin while nMOS keep the cell's, the upper row may
be reversed and slid along the lower one to the narrowest cell, pSD stays on the pMOS
(no kit band; strips closer than pSD.b are bridged), one ThickGateOx covers both rows,
and an inverter's nMOS and pMOS output columns are joined by one Metal1 stripe past the
gate contacts. The island's net is routed like a signal and reaches both Metal5 bands of
the strap plan through a Via2/Metal3 pad, a Via3 and the Metal4 riser (`layout/straps.py`).
A gate tied to a rail (MNB's gate on VDD) is a Metal1 stripe from its contact to the rail
through the empty side of its column. Diffusion terminals keep one landing of their own
(pin access) so another net cannot take them all. The cells of family `rows`:
<!--fig cells rows-->`scarp_isohi_1`, `scarp_isolo_1`, `scarp_lsbias`, `scarp_lsdn_hv_1`, `scarp_lsen_hv_1`, `scarp_rxtol3`<!--/fig--> (sizes in the cell table above).
Several wells (`layout/wells.py`): when the pMOS bodies sit on several nets, each pMOS
goes into the NWell of its body net. The template's VDD well (with its rail tie) stays where
the template puts it, so kit cells abut; every other body net gets an island, an x range of
the middle band across both rows with one N+ tie column on its net (the pSD band is opened
over it by pSD.d1), routed like any terminal of the net. Islands keep NW.b1 from each other,
from the VDD well (cut back around them; pieces narrower than NW.a dropped) and from the
neighbours' wells beyond the cell edges; the VDD rail tie runs only inside the VDD well.
Column pitch follows each gate slot's longest gate (a 1 um gate no longer widens every
column). The rows are found by seeded simulated annealing over both rows at once (move,
swap, flip, insert/remove an empty slot); a placement is legal when the empty gate slots
(empty in both rows) can stretch until pMOS of different wells keep their spacing, every
island is one piece with one tie. A pMOS gate on VDD runs its poly up to a contact under
the VDD rail (the other row keeps pMOS of other gates out of that slot; the rail tie leaves
room), and VDD on an nMOS diffusion (a latch's source) is routed on Metal2 to a pMOS VDD
column's Metal1 stripe. The annealed rows are stored as data in the cell's folder
(`cells/<cell>/placement.yaml`: `nMOS|pMOS` per gate line, `tie NET`, `gap`), drawn as they
are by every build; `python -m scarpshift.layout.wells CELL` anneals (several seeds),
routes and rewrites it. The router uses only columns whose Metal2/Metal3 and via pads stay half the metal spacing inside the cell: a cell of several wells has unused columns beyond its margins, and `scarp_lsbias`'s old rows had an X2 wire 0.29 um outside its left edge, which the block's router (the LEF's OBS are clipped to the cell) shorted to pin A once the receiver beside it changed width; `tests/test_36_cell_edges.py` now fails any Metal2-Metal4 or via beyond a side edge.
`join_fingers: true` in a cell.yaml (cells of several wells) joins a device's fingers inside
the device before routing: the gate fingers of one gate line by a poly and a Metal1 bar along
the contact row, and each of the device's two signal nets with several diffusion columns by a
horizontal Metal1 bar, one beside the gate contact row and one beside the rail (the other
net's columns stop M1.b short of a bar that crosses them; a net on the side's rail is joined
by the rail; fingers too narrow for a contact beside two bars join one net), so the router
sees one terminal per device and net. A Via1 pad on a joined column meets its bar or keeps
M1.b from it; a cut gate line (a fault copy) is refused in such a cell.
`place_net_weights` in a cell.yaml adds an anneal cost per um of span for the nets it names
(the receiver's keeps its limiter and diode-string nodes short). `scarp_lsbias` (four wells)
and `scarp_rxtol3` (six wells, fingers joined, net weights) keep their annealed rows in their
`placement.yaml`. The receiver's restore and bias devices are sized against the extraction of
its rows (`docs/history.md`): it holds its stress limit by design (VDD2 = 2 VDD), so its rate
depends on the exact wiring, and any other layout of it (other rows, another seed, a changed
router) needs its sizes set against its own extraction again. Benched as the bench states its
rule (a device's time above 1.2 V is the time any of its |Vgs|, |Vgd|, |Vds| is above it), it
reaches <!--fig report receiver.md | tt | 0 pF | rate, fixed latency-->0.55 GHz<!--/fig--> tt, <!--fig report receiver.md | ss | 0 pF | rate, fixed latency-->1.05 GHz<!--/fig--> ss and <!--fig report receiver.md | tt | 1 pF | rate, fixed latency-->0.33 GHz<!--/fig--> tt with 1 pF
(`reports/receiver.md`; at tt limited by MPR's finger X12, its |Vgs| as the pad falls and its
|Vgd| about 300 ps later adding up to 20 % of the half period): **the tt goal of 1 GHz is not
met**; the sizes were set when each voltage was judged on its own (`docs/history.md`). Its
plate-cut fault is judged at 0.5 GHz, a rate the intact cell passes, where the bench catches it.
A cell's faults that exchange gates keep their devices off shared gate lines when it is
re-placed; a fault copy keeps the placement and cuts a shared gate line where needed.
Not drawn yet: thick-oxide devices in a cell of several wells, a pMOS gate on VSS.
`python -m scarpshift.views.area` (`make area`) writes `reports/area.md`: every built cell's
width, area, transistor Activ area and the ratio "device / cell", with the goal a cell's
`cell.yaml` states (`area_goal_um2`) judged met or not met.

## The 3xVDD-tolerant receiver (`scarp_rxtol3`) and its bias converter (`scarp_lsbias`)
Thin-oxide `sg13_lv` devices only. From Ker & Chen (section IV): PAD -> MN2 (gate G2) ->
N2 -> MN1 (gate VDD) -> N1 -> input inverter -> DIN. G2 sits at VDD while the pad is low and
at VDD2 = 2 VDD while it is high. Every stack node is driven at speed, none is left to
leakage (issue 14), and the receiver never drives its own pad (`scarp inputcurrent`: the pad
left to 10 k / 1 k towards 0 or the I/O supply ends there with at most 1 uA), so every
restore is limited by the pad itself: node 2 is restored to VDD2 while the pad is high
through MPR (gate G2B, from VDD2) and MNR (gate PAD: the paper's MN4 with the pad as its
gate, so node 2 never rises above PAD - Vt); their middle node N2X is clamped to VDD by MPK
(gate N2) while the pad is low; node 1 is restored to VDD by MNP (gate N2, N1 <= N2 - Vt),
and MP1 (gate NB) is only a weak keeper (0.5/1.0 um) that a pull resistor overrides; G2
follows the pad over its whole swing (two lv nMOS capacitors: MCP, gate on PAD and channel
on G2, couples the upper part of each edge, MCQ, gate on G2 and channel on PAD, the lower
part; MPF, gate N2, pulls G2 to VDD as soon as node 2 falls, from above and below); a latch
MPA/MPB/MNB between VDD and VDD2 completes and holds G2/G2B;
static voltage-limited pull-downs (the `scarp_lsbias` principle: pMOS limiter with its body
on its source in a well of its own, nMOS cascode at VDD, switch) fix the DC state; and a
three-diode string from the pad (MD1-MD3, inner nodes returned to G2 by MR1/MR2 while the
pad is low) lifts G2 when the supplies come up under a high pad, where the latch alone
could rest in the wrong state at ss (seen: 219 uA from VDD2 and MN2 at 2.1 V). The
hand-written schematic's header (`cells/scarp_rxtol3/scarp_rxtol3.cdl`) gives the sizes and
why. Its Liberty leakage with the pad high is read from the state the cell reaches after the
pad went high (as the transceiver's, below). Until issue 30 a weak MNA (G2 to VDD, gate G2B)
also sat in the latch: it made a second DC state with the pad high (G2 held at 1.28 V, MN2
at 2.02 V, 613 uA from VDD2 at tt) that a bare operating point landed in and that any pad
edge slower than about 30 ns, a pull-up onto a bus or a DC sweep of the pad reached, while
every mode of the overstress check drove 100 ps edges. MNA is gone from both pad cells:
nothing holds G2 at VDD while the pad is high (MPF is off while node 2 is high, the MPL1
branch while the pad is), so a DC sweep of the pad flips G2 to VDD2 at 1.0-1.2 V pad at tt,
ss, ff, sf and fs and at -40/25/125 C, and a bare operating point with the pad high lands
in G2 at VDD2 (0.01 uA). Its rows were annealed again without it (<!--fig size scarp_rxtol3-->53.28 x 7.56<!--/fig--> um, <!--fig area scarp_rxtol3-->402.8<!--/fig--> um^2;
goal 450) and the restore and bias devices re-set on them (`docs/history.md`).
`scarp_trxtol3` (issue 8): the receive path above copied whole, G2 being MN2's own
gate (48u, 6x the receiver's), with the receiver's fix of branch rx2 (45920f8): node 2 is
restored through MNR (nMOS, gate PAD) instead of MPRC, so it is never lifted above pad - Vt
and the released pad is never driven (the MPRC path held a pad pulled to 0 through 10 kOhm
at 1.78 V, 178 uA from VDD2); MP1 a weak keeper (0.5/2.0 um) so a pull resistor overrides it;
MNP (gate N2) restores node 1 while node 2 is high, in place of
the MCM bootstrap. Its faults are the receiver's: blocking gates swapped, MNR's contact (which
replaced MP1's once MP1 became a weak keeper), MPK's contact, and the coupling capacitor
MCP's plate cut (judged by the receiver bench at 1 GHz tt, `expect: rate`: the cut only slows
G2, every DC state is still reached, so the overstress modes alone passed it). MPK's and MPF's restore
terminals on VDD are nodes of their own, GK and GF, each an inverter (MNK/MPGK, MNF/MPGF) from
GZB2, GZB's level from its own inverter on GZ: VDD in receive and transmit-low, VDD2 while
transmitting high, which switches the N2X clamp and the G2 pull-down off while the buffer
drives the pad high. They were on G1 (MN1's gate) until the receive rate was benched at speed:
G1 follows MN1's 48u channel on each pad edge (1.9 V on a rise, 1.0 V on a fall), N2X followed
it below VDD and MPF fed G2's charge into it, and G2 rose 0.15 V above VDD2 on each rising pad
(MN2's channel lifts it as node 2 rises) and came back only through MPA 1.6u: MPF's Vds stayed
above 1.2 V for 89 % of the half period at 0.25 GHz, so the receive rate was 0.00 GHz at tt.
Re-sized on the extracted cell so that G2 and the stack nodes approach their levels from the
safe side: MPF 21.6u, MPA 3.2u, MPB 7.2u, MNB 9u, MCP 18u, MCQ 6u, MPR 19.2u, MNR 16u,
MPK 9.6u, MNP 6u, MNF/MNK 16u, MR1/MR2 0.5u (the receiver's); MNI1 2u / MPI1 4.8u and the
keeper's 2 um length so that a pad released to 0 through 10 kOhm crosses the inverter
threshold within the logic check's 6 ns at ss. G1 from a GND/VDD -> VDD/VDD2 latch sized as
the receiver's G2 latch. Measured on the extracted cell: kit DRC 0, kit LVS + netgen match,
tri-state logic 16/16 vectors tt/ss (8 with the pad released, kept at 0 and at 3.3 V
through 10 kOhm), input current (rx2's check) 0.009 uA tt / 0.024 uA ss with the pad pulled
to 0 or to the I/O supply through 10k / 1k (and again onto a 10 pF bus), overstress 18/18 modes
tt/ss (with the two 100 ns-edge modes and the quasi-static reading of each), faults 4/4;
without MNA (issue 30) the cell is <!--fig width scarp_trxtol3-->381.60<!--/fig--> um wide (<!--fig area scarp_trxtol3-->2884.9<!--/fig--> um^2) and receives at
<!--fig report transceiver.md | tt | 3.3 V | rate, fixed latency-->1.13 GHz<!--/fig--> tt / <!--fig report transceiver.md | ss | 3 V | rate, fixed latency-->0.91 GHz<!--/fig--> ss (both readings, the same whether a device's three voltages
are judged one at a time or together, issue 35; 1.05 / 0.85 before), transmit
<!--fig report transceiver.md | tt | rate-->290 MHz<!--/fig--> into 5 pF at tt (454 MHz before GF/GK; goal 250), drive <!--fig report transceiver.md | tt | sink at 0.4 V (mA)-->6.08<!--/fig--> / <!--fig report transceiver.md | tt | source at VDD-0.4 V (mA)-->5.42<!--/fig--> mA
sink / source
at tt, all in `reports/transceiver.md`; pad margin in `reports/stress_margin.md`.
Its Liberty pin PAD is `direction : inout`, `three_state : "!OE"`, `function : "A"`, with a
combinational A -> PAD arc, OE -> PAD `three_state_enable` / `three_state_disable` arcs (as
the kit's `sg13g2_IOPadInOut4mA`) and PAD -> DIN (`char/lib/model.py`: from the tri-state
model bench; `stimuli.py`: enable and disable timed against a `pull_ohm` resistor holding the
released pad at the other level, disable to 10 % of the swing). Its leakage with the released pad high is
the operating point reached after the pad went high (a 40 ns transient whose end state seeds
the operating point); before MNA was removed (issue 30, as in the receiver) a bare operating
point landed in a second DC state of the receive latch (G2 held at VDD, 2 mW). The tables use the library's
load index (to 0.3 pF), not the kit pad cells' 1-10 pF: the bench gives 5 and 20 pF figures.
`scarp bench` reports the rate a user may rely on per corner (DIN 10-90 % in every half
period, read with a fixed latency and within the same half period; G2 within 10 % of its
target; no blocking-stack device above 1.2 V for more than 20 % of the half period,
counting the time any of its |Vgs|, |Vgd|, |Vds| is above the limit: a pMOS whose source and
drain swap with the current has its gate stress at one end, then at the other, and the two
add up; 'limited by' gives each one's share and the union's), with and without 1 pF at the
pad; the overstress report gives each device's stress time after each edge, per quantity and
for the device (any of the three).
`scarp_lsbias` is drawn by the two-row placer (family <!--fig family scarp_lsbias-->rows<!--/fig-->) with several wells
(`layout/wells.py`, rows in its `placement.yaml`), and so is `scarp_rxtol3` (family
<!--fig family scarp_rxtol3-->rows<!--/fig-->; rows of seed 12 in its `placement.yaml`, fingers joined inside each device); VDD2 on the strap plan's Metal5 bands. Planted faults of a row
placer cell: gates swapped by drawing the layout with the two gate nets exchanged (placement
kept), contacts removed from the drawn layout.

The overstress checker (`char/overstress.py`) runs each mode as a transient (supplies on
or ramped, inputs stepped, last level held), then takes DC from the operating point reached
from that state. It fails on DC |Vgs|, |Vgd| or |Vds| above 1.2 V (lv) / 3.3 V (hv), both
read from the kit's Liberty names, judged at the report's 1 mV resolution; on static
current above the cell's stated limit (at DC and at the end of the hold); and on a stated
level (DIN, N1, G2...) not reached within the stated time after the last edge. Transient
peaks are reported, never failed. The pad swing at each corner is the kit's I/O supply at
that corner (3.3 V tt, 3.0 V ss, from the IO Liberty names). Edges are `edge_ps` (100 ps),
one every `step_ns`; a mode may set its own (`edge_ps`, `step_ns`, `hold_ns`: the pad cells'
`receive_high_slow` / `receive_low_slow` modes use 100 ns pad edges), and an edge not shorter
than its step is refused (its source's times would run backwards). Every mode is also run
*quasi-static*: the same sequence as one DC sweep (every source moved along the mode's path
in steps of at most 5 mV, each point continuing from the last), the state an infinitely slow
edge leaves; each held state of it after the first is judged for the DC limits, the last (as
the transient's DC) also for static current (every supply, VSS included) and the expected
levels (the report's "quasi-static worst DC" column). The first is not judged: a ramped mode
starts with every supply at 0, an unramped one at ngspice's first operating point for its
first levels, a state no power-up reaches (a latch sits wherever source stepping left it).
That start can be one the cell is not meant to survive: `scarp_trxtol3`'s `receive_low` and
`receive_low_slow` begin with the cell driving its pad high (OE, A = 1) into the bench's 50 ohm
source holding it at 0 V, contention that puts 1.98 V on MNR's Vgd (1.90 V at ss) for that
first step; a bus driven both ways at once is outside what the thin-oxide stack withstands.
Seen there and not failed (an intermediate state, as in the transient): in
`scarp_lsen_hv_1`'s `vdd_then_en`, with VDD and A brought down slowly while EN is still high,
the shifter rests drawing 31 uA (tt) / 25 uA (ss) from VDDH until EN falls; lower EN first
(`en_then_vdd`) where the input domain goes down slowly. A latch that
only an edge's coupling sets fails there (`tests/cases/overstress/scarp_tlatch`). The
input-current check also runs with a bus capacitance on the pad (`input_current.pads_pf`:
10 pF on the pad cells, so a 10 kOhm pull is a 100 ns edge). The shared case of issue 30
(`tests/test_52_slow_edge.py`, `tests/fixtures/c-slowedge`) runs both pad cells with pad
edges of 0.1 ns to 1 us and an open-drain pull-up (10 kOhm onto 10 pF) at tt and ss.

## The thin-oxide up-shifter (`scarp_lsup3_lv`)
0..1.2 V in, 0..3.3 V out, `sg13_lv` devices only (<!--fig devices scarp_lsup3_lv-->45<!--/fig--> devices; the hand-written schematic's
header explains the circuit): two cascaded voltage-limited cross-coupled shifters
(GND/VDD -> VDD/VDD2 -> VDD2/VDDH) make the gate levels of a stacked output (MN1-MN3 /
MP1-MP3), with every inner node of both stacks held in either state, so no device sees more
than VDD at DC. Drawn by the tile placer (family <!--fig family scarp_lsup3_lv-->tiles<!--/fig-->): <!--fig size scarp_lsup3_lv-->199.68 x 7.56<!--/fig--> um = <!--fig area scarp_lsup3_lv-->1509.6<!--/fig--> um^2.
- Overstress (`reports/overstress_scarp_lsup3_lv.md`): 8/8 modes pass at tt and ss: X low
  and X high after input edges, and both states with all three supplies ramped together from
  0 over 100 ns (input held): worst transient 1.202 V, no DC overstress, no static current.
- Supplies in another order (measured 2026-12-16 on the extracted cell with two extra modes,
  VDDH at its level from the start, VDD stepped on at 10 ns and VDD2 at 20 ns, A held low or
  high; not in cell.yaml): while VDD and VDD2 are still 0, thin-oxide devices see up to
  3.44 V (tt; MPL4's Vgs) / 3.10-3.14 V (ss); once all three are up there is no DC overstress,
  but with A low the second stage has not settled 2 ns after VDD2 (H 0.88 V off VDDH).
  So VDD and VDD2 must come up before or together with VDDH, as in the ramped modes; the
  cell does not tolerate the 3.3 V rail alone.
- Delay at 10 fF (`reports/lsup3_lv.md`): <!--fig report lsup3_lv.md | scarp_lsup3_lv | Magic-extracted | tt (1.2/3.3 V/25 C) | tpd rise (ns)-->0.775<!--/fig--> / <!--fig report lsup3_lv.md | scarp_lsup3_lv | Magic-extracted | tt (1.2/3.3 V/25 C) | tpd fall (ns)-->0.387<!--/fig--> ns rise / fall at tt,
  <!--fig report lsup3_lv.md | scarp_lsup3_lv | Magic-extracted | ss (1.08/3 V/125 C) | tpd rise (ns)-->1.308<!--/fig--> / <!--fig report lsup3_lv.md | scarp_lsup3_lv | Magic-extracted | ss (1.08/3 V/125 C) | tpd fall (ns)-->0.626<!--/fig--> ns at ss; the 0.6 ns goal (both edges, tt) is not met. On the schematic netlist
  without wiring the rise is 0.270 ns tt: the tile layout's wiring (82 fF on AB, 63 fF on
  G3, 40-50 fF on S1, S1B and H against the 10 fF load) makes most of it. A dense layout is
  the way to the goal: the wells placer finds legal rows but cannot route them yet
  (`wip/ls3rows.patch`; `docs/history.md`).
