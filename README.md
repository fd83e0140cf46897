# scarp-shift

    make setup && make all     # fresh machine: install every dependency, build every cell and view
    make test                  # what CI (.ci/run) runs

Double-height I/O and level-shifter cells for the IHP SG13G2 130 nm open process, built
only from the kit's devices, laid out by our own generators (KLayout `klayout.db`) and
proven with the kit's own DRC and LVS, Magic extraction, netgen and ngspice.

## What `make setup` needs and installs
- The machine: Debian 13 with `klayout`, `magic`, `netgen`, `ngspice` (with the kit's OSDI
  models) on PATH and the IHP kit at `$PDK_ROOT/ihp-sg13g2` (0.3.0). `make setup` ends with
  `scarp doctor`, which names anything missing.
- The project's Python (3.11) venv in `.venv/`: `klayout` (the Python module; it also runs
  the kit's `run_drc.py`/`run_lvs.py`, which need only it), `PyYAML`, `matplotlib`, `pytest`,
  all from the Python package index through `pip install -e .[test]`.

## Layout of the repository
```
src/scarpshift/
  tech.py            SG13G2 facts read from the kit: layers (.lyp), rules (tech json), row (LEF)
  layout/            drawing primitives, the double-height template, GDS writer
  cells/             one generator per cell family (fill, tap, tie), registered by decorator
  verify/            kit DRC, kit LVS (+ net check for device-less cells), Magic, netgen, CDL reader
  sim/               corners (from the kit's Liberty names), ngspice runner, tie DC test
  views/             LEF writer, layout PNGs
  block/             the abutment array with kit cells
  flow.py            all steps per cell, cells side by side (nproc), results table
  cli.py             the `scarp` command
cells/<cell>/        cell.yaml (family, parameters, stated tests), <cell>.cdl hand-written
                     schematic, <cell>.v Verilog model where the cell has logic
lib/scarp_dh.lef     generated (make lef), committed, checked by the tests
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
    scarp lef | scarp png | scarp gds | scarp doctor

Outputs: `build/gds/<cell>.gds`, `build/drc/<cell>/`, `build/lvs/<cell>/`,
`build/pex/<cell>.spice` (Magic, with parasitic caps), `build/sim/<cell>/`,
`build/reports/` (results table, abutment report, PNGs of every layout).

## The double-height template
Two kit rows (3.78 um each, from the kit LEF's CoreSite): 7.56 um tall cells on our own
site `scarp_dh_site` (0.48 x 7.56, declared in `lib/scarp_dh.lef`). VSS on both outer
rails, VDD on the shared middle rail; rails are Metal1 with the kit's width and position,
NWell spans the middle from the kit rows' own well edge, so kit cells abut above, below
and beside ours (proven by the abutment array). 2.4 V and 3.3 V never use the rails:
they arrive on Metal5 straps inside the cells that need them.

## How the checks are judged
- DRC: the kit's `run_drc.py --no_density`; violations are counted from the `*_full.lyrdb`,
  never from the exit code or the log.
- LVS: the kit's `run_lvs.py` against `cells/<cell>/<cell>.cdl`; the verdict is read from
  the `.lvsdb` cross-reference and must agree with the log. Cells without devices (fill,
  tap) leave the kit deck nothing to compare (it reports a mismatch for an empty cell), so
  they get a net check instead: no transistor, every pin one labelled net, no extra nets.
  Fill cells have no diffusion, so their two VSS rails are joined only by the row rails;
  their `cell.yaml` says so (`must_join: [VSS]`), and the LEF gives VSS one port per rail.
- Magic extraction + netgen are a second opinion on every cell with devices.
- Tie cells: DC output level on the Magic-extracted netlist (with parasitic caps) at tt
  (1.2 V, 25 C) and ss (1.08 V, 125 C), unloaded and loaded, against the levels stated in
  their `cell.yaml`.
- Every wrapper has a test that feeds it a known-bad input and asserts it reports it.

## Tap spacing
The kit's latch-up rules LU.a / LU.b (20 um in `sg13g2_tech_default.json`) bound the
distance from any diffusion to a tie. Tapless cells are placed between `scarp_tapdh`
cells at most twice that (40 um) apart; the results table prints the value read from the
kit. Our tie cells carry their own rail ties, as the kit's cells do; fill cells have no
diffusion.
