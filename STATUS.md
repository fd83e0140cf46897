# views-lib (issue 9, Liberty part) — status

- 07:10 UTC: lib/scarp_tt.lib committed as an EARLY, INCOMPLETE file (`scarp liberty
  --write-only --partial`): 12 of 24 cells (those whose tt characterisation had finished:
  fills, tap, rxtol3, lsen_hv_1, lsup_hv_2, lsup_hv_4, inv_8, isolo_1, predrv_1 ...; see
  `grep "cell (" lib/scarp_tt.lib`). OpenSTA reads it with no warning on its cells and
  times a path through each. ss and ff are NOT characterised yet. The full tt run was
  still going (machine load average ~130); `scarp liberty` resumes from the finished
  ngspice runs (build/char deck cache).
- scarp_lsup_hv_1 tt: one slew row fails ("t1 out of interval": the output does not finish
  its transition inside the 5 ns window at the largest loads); needs liberty.period_ns or
  liberty.load_scale in its cell.yaml.
- Names: library `scarp_<corner>`, files lib/scarp_{tt,ss,ff}.lib; cell/pin names as in
  lib/scarp_dh.lef; pg_pins VDD, VDD2, VDDH, VSS with voltage_map.
- Header: `comment : "generator ...; sources sha256:<16 hex>; kit <kit version>"`,
  `revision : "sha256:..."` (hash of cells/<cell>/*, the extracted netlists, the
  characteriser's code: stable across unrelated commits).
- For ci (damage class 5): `scarpshift.char.lib.check.check_arcs(lib_path, names=None,
  corner="tt", tolerance=0.10) -> [ArcCheck]` (`.ok`, `.note`); halve a delay with
  `check.scale_delays(text, cell, 0.5)`.
