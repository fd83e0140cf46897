# views-lib (issue 9, Liberty part) — status

- 06:25 UTC: characteriser committed on branch `views-lib` (src/scarpshift/char/lib/,
  `scarp liberty`, `make libchar` -> build/lib, `make liberty` -> lib/). The full run at
  three corners is under way on a machine at load average ~100 (ngspice gets ~10 % of a
  core per process): tt is characterised first and lib/scarp_tt.lib will be committed
  on this branch as soon as tt is done; ss and ff follow. This file says when.
- Liberty names: library `scarp_<corner>`, files `lib/scarp_tt.lib`, `lib/scarp_ss.lib`,
  `lib/scarp_ff.lib`; cell and pin names as in lib/scarp_dh.lef; supplies VDD, VDD2, VDDH,
  VSS as pg_pins with voltage_map; fill/tap cells `dont_use`; tie cells function "1"/"0".
- Header: `comment : "generator ...; sources sha256:<16 hex>; kit <kit version>"` and
  `revision : "sha256:..."`. The hash covers cells/<cell>/* of every cell, the extracted
  netlists characterised and the characteriser's code, so it does not change on unrelated
  commits.
- For ci (damage class 5): `scarpshift.char.lib.check.check_arcs(lib_path, names=None,
  corner="tt", tolerance=0.10) -> [ArcCheck]` (`.ok`, `.note`); a halved delay:
  `check.scale_delays(text, cell, 0.5)`; tests/test_45_liberty.py::test_halved_delay_is_caught.
