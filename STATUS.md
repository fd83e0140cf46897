# views-lib (issue 9, Liberty part) — status

- 05:58 UTC: characteriser committed on branch `views-lib` (src/scarpshift/char/lib/,
  `scarp liberty`, `make libchar` -> build/lib, `make liberty` -> lib/). First full run at
  three corners is under way; lib/scarp_{tt,ss,ff}.lib will be committed here as soon as
  it finishes (tt first). This file says when.
- Liberty names: library `scarp_<corner>`, files `lib/scarp_tt.lib`, `lib/scarp_ss.lib`,
  `lib/scarp_ff.lib`; cell and pin names as in lib/scarp_dh.lef; supplies VDD, VDD2, VDDH,
  VSS as pg_pins with voltage_map.
- Header: `comment : "generator ...; sources sha256:<16 hex>; kit <kit version>"` and
  `revision : "sha256:..."`. The hash covers cells/<cell>/* of every cell, the extracted
  netlists characterised and the characteriser's code, so it does not change on unrelated
  commits (views-lef: same idea would keep the LEF stable too).
