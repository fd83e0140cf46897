origin: written for scarp-shift (issue 34); planted inputs of tests/gates_layout.py.

- (no file) the kit LVS's database of scarp_inv_1 is read from build/lvs/scarp_inv_1 as `make
  all` leaves it (run again when absent): a tool's output is not committed. The judges edit
  the top pair's status, one layout pin's name or one pin pair of its cross-reference.
- lvs/match.log, lvs/mismatch.log: the summary tails of the kit LVS's run.log of a matching
  run (scarp_inv_1) and of a mismatching one (scarp_inv_1 with one source/drain's contact
  removed), the "Results Dir" line left out.
- netgen/scarp_inv_1.cdl: the inverter's schematic (a copy of cells/scarp_inv_1, so that the
  rows' W values stay absolute); the layout netlists are written by the judge.
- netgen/scarp_gbuf2.cdl, scarp_gbuf2.spice, scarp_gbuf2_split.spice: a two-level buffer
  and two extractions of it: the same two levels, and one whose subcircuit holds only the
  nmos (the pmos at the top level), which matches only flattened.
