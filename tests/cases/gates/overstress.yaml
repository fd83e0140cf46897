# origin: written for scarp-shift (issue 34)
# The gates of the overstress checker (src/scarpshift/char/overstress.py), each at its limit.
# Judges: tests/gates_overstress.py, which plants a cell (cases/gates/overstress/scarp_gate: its
# cell.yaml states max_static_ua 1.0, level_tolerance 0.1, within_ns 2, as every library cell
# does) with a hand-written netlist and runs overstress.run on it, every mode at the row's corners
# (tt unless `corners` says otherwise). Values are absolute:
# - dc_* / qs_*overstress: the DC level in V of supply VX, across which one device is planted
#   (`plant: <quantity>-<polarity>`, e.g. vgd-neg: Vgd = -VX, the other two quantities below VX;
#   `plant: all`: six devices, one per quantity and polarity, all at VX at once). `vx`: a mode
#   per entry, VX at its level there (V, or an expression of the corner's core supply);
#   `steps`: VX stepped (0/1 of its level) in one mode, each held state judged.
# - *static_current*: uA drawn by the item under test, by current sources planted in the cell:
#   `split`: [from, to, share of the value] (default [[VDD, VSS, 1]]: VDD draws the value,
#   returned to VSS), or `sources`: [from, to, uA] as stated (the one-of-many rows).
# - settle_level / qs_settle: a node's offset from its expected level as a share of the
#   corner's core supply (`by`, signed: below the target is negative; `at_v`: a fixed level in
#   V); settle_within: ns after the last input edge (5.1 ns) at which the node reaches its level.
# - edge_step: a mode's edge in ps, its step 5 ns.
# `limits: default`: the cell states no max_static_ua / level_tolerance / within_ns (the
# checker's defaults are judged). `only`: the items the row plants past the limit; a failure
# naming another item is an error of the case, not a verdict.

dc_overstress:
  judge: scarpshift.char.overstress.run_mode
  stated: "DC |Vgs|, |Vgd| or |Vds| of a thin-oxide (sg13_lv) device above 1.2 V fails, judged at the report's 1 mV: 1.201 V fails, 1.2004 V is 1.200 V"
  limit: 1.2
  step: 0.001
  sides: [above]
  items: [steady@tt, steady@ss, over@tt, over@ss, ramped@tt, ramped@ss]
  rows:
    - {id: vgs-pos-1.201, side: above, value: 1.201, plant: vgs-pos, expect: fail}
    - {id: vgs-neg-1.201, side: above, value: 1.201, plant: vgs-neg, expect: fail}
    - {id: vgd-pos-1.201, side: above, value: 1.201, plant: vgd-pos, expect: fail}
    - {id: vgd-neg-1.201, side: above, value: 1.201, plant: vgd-neg, expect: fail}
    - {id: vds-pos-1.201, side: above, value: 1.201, plant: vds-pos, expect: fail}
    - {id: vds-neg-1.201, side: above, value: 1.201, plant: vds-neg, expect: fail}
    - {id: vgs-pos-1.202, side: above, value: 1.202, plant: vgs-pos, expect: fail}
    - {id: all-1.200, side: above, value: 1.2, plant: all, expect: pass, note: "all six at the limit"}
    - {id: all-1.2004, side: above, value: 1.2004, plant: all, expect: pass, note: "1.2004 V is 1.200 V at 1 mV"}
    - id: one-mode-one-corner
      side: one_of_many
      value: 1.202
      plant: all
      vx: {steady: 1.15, over: "core + 0.002", ramped: 1.1}
      corners: [tt, ss]
      only: [over@tt]
      expect: fail
      note: "one mode of several over the limit at one corner only (1.202 V at tt, 1.082 V at ss)"
    - id: one-mode-ss-only
      side: one_of_many
      value: 1.202
      plant: all
      vx: {steady: 1.15, over: "2.282 - core", ramped: 1.1}
      corners: [tt, ss]
      only: [over@ss]
      expect: fail
      note: "the same at the other corner: 1.202 V at ss only (1.082 V at tt)"
    - id: every-mode-inside
      side: inside
      value: 1.2
      plant: all
      vx: {steady: 1.15, over: "core", ramped: 1.1}
      corners: [tt, ss]
      expect: pass

dc_overstress_hv:
  judge: scarpshift.char.overstress.run_mode
  stated: "DC |Vgs|, |Vgd| or |Vds| of a thick-oxide (sg13_hv) device above 3.3 V fails, judged at 1 mV"
  limit: 3.3
  step: 0.001
  sides: [above]
  items: [steady@tt, steady@ss, over@tt, over@ss, ramped@tt, ramped@ss]
  rows:
    - {id: vgs-pos-3.301, side: above, value: 3.301, plant: vgs-pos, expect: fail}
    - {id: vgs-neg-3.301, side: above, value: 3.301, plant: vgs-neg, expect: fail}
    - {id: vgd-pos-3.301, side: above, value: 3.301, plant: vgd-pos, expect: fail}
    - {id: vgd-neg-3.301, side: above, value: 3.301, plant: vgd-neg, expect: fail}
    - {id: vds-pos-3.301, side: above, value: 3.301, plant: vds-pos, expect: fail}
    - {id: vds-neg-3.301, side: above, value: 3.301, plant: vds-neg, expect: fail}
    - {id: vds-neg-3.302, side: above, value: 3.302, plant: vds-neg, expect: fail}
    - {id: all-3.300, side: above, value: 3.3, plant: all, expect: pass, note: "all six at the limit"}
    - {id: all-3.3004, side: above, value: 3.3004, plant: all, expect: pass, note: "3.3004 V is 3.300 V at 1 mV"}
    - {id: all-1.5, side: inside, value: 1.5, plant: all, expect: pass, note: "thick oxide is judged against 3.3 V, not the core's 1.2 V"}
    - id: one-mode-one-corner
      side: one_of_many
      value: 3.301
      plant: all
      vx: {steady: 3.2, over: "2.75*core + 0.001", ramped: 3.1}
      corners: [tt, ss]
      only: [over@tt]
      expect: fail
      note: "one mode of several over the limit at one corner only (3.301 V at tt, 2.971 V at ss)"
    - id: one-mode-ss-only
      side: one_of_many
      value: 3.301
      plant: all
      vx: {steady: 3.2, over: "4.381 - core", ramped: 3.1}
      corners: [tt, ss]
      only: [over@ss]
      expect: fail
      note: "the same at the other corner: 3.301 V at ss only (3.181 V at tt)"
    - id: every-mode-inside
      side: inside
      value: 3.3
      plant: all
      vx: {steady: 3.2, over: "2.75*core", ramped: 3.1}
      corners: [tt, ss]
      expect: pass

qs_overstress:
  judge: scarpshift.char.overstress.quasi_static
  stated: "every held state of the quasi-static sweep (the mode as one DC sweep) is judged for the DC limits: thin oxide above 1.2 V at 1 mV fails"
  limit: 1.2
  step: 0.001
  sides: [above]
  items: [state 0, state 1, state 2]
  rows:
    - {id: vgs-pos-1.201, side: above, value: 1.201, plant: vgs-pos, expect: fail}
    - {id: vgd-neg-1.201, side: above, value: 1.201, plant: vgd-neg, expect: fail}
    - {id: vds-pos-1.202, side: above, value: 1.202, plant: vds-pos, expect: fail}
    - {id: all-1.200, side: above, value: 1.2, plant: all, expect: pass}
    - {id: all-1.2004, side: above, value: 1.2004, plant: all, expect: pass}
    - {id: middle-state, side: one_of_many, value: 1.201, plant: vds-pos, steps: [0, 1, 0], only: [state 1 of 2], expect: fail,
       note: "the middle held state over the limit, the first and the last (the transient's DC) at 0 V"}
    - {id: middle-state-at-limit, side: inside, value: 1.2, plant: vds-pos, steps: [0, 1, 0], expect: pass}

qs_overstress_hv:
  judge: scarpshift.char.overstress.quasi_static
  stated: "every held state of the quasi-static sweep is judged for the DC limits: thick oxide above 3.3 V at 1 mV fails"
  limit: 3.3
  step: 0.001
  sides: [above]
  items: [state 0, state 1, state 2]
  rows:
    - {id: vds-neg-3.301, side: above, value: 3.301, plant: vds-neg, expect: fail}
    - {id: vgs-pos-3.301, side: above, value: 3.301, plant: vgs-pos, expect: fail}
    - {id: all-3.300, side: above, value: 3.3, plant: all, expect: pass}
    - {id: middle-state, side: one_of_many, value: 3.301, plant: vds-pos, steps: [0, 1, 0], only: [state 1 of 2], expect: fail,
       note: "the middle held state over the limit, the others at 0 V"}

static_current:
  judge: scarpshift.char.overstress.run_mode
  stated: "static current of each supply (VSS too) and each driven input above the cell's max_static_ua (1.0 uA, cell.yaml; 1.0 by default) at DC fails: 1.1 fails, 1.0 and 0.9 pass"
  limit: 1.0
  step: 0.1
  sides: [above]
  items: [VDD, VDDA, VDDB, VSS, A]
  rows: &current_rows
    - {id: VDD-1.1, side: above, value: 1.1, expect: fail}
    - {id: VDD-1.0, side: above, value: 1.0, expect: pass}
    - {id: VDD-0.9, side: above, value: 0.9, expect: pass}
    - {id: VDDB-sinks-1.1, side: above, value: 1.1, split: [[VSS, VDDB, 1]], expect: fail, note: "a supply that takes current in"}
    - {id: VDDB-sinks-1.0, side: above, value: 1.0, split: [[VSS, VDDB, 1]], expect: pass}
    - {id: input-A-1.1, side: above, value: 1.1, split: [[A, VDD, 0.5], [A, VSS, 0.5]], only: [A], expect: fail, note: "the driven input draws it"}
    - {id: input-A-1.0, side: above, value: 1.0, split: [[A, VDD, 0.5], [A, VSS, 0.5]], expect: pass}
    - {id: default-1.1, side: above, value: 1.1, limits: default, expect: fail}
    - {id: default-1.0, side: above, value: 1.0, limits: default, expect: pass}
    - {id: ss-1.1, side: above, value: 1.1, corners: [ss], split: [[VDDA, VSS, 1]], expect: fail}
    - {id: ss-1.0, side: above, value: 1.0, corners: [ss], split: [[VDDA, VSS, 1]], expect: pass}
    - id: one-supply-of-three
      side: one_of_many
      value: 1.1
      sources: [[VDDB, VDD, 0.4], [VDDB, VDDA, 0.4], [VDDB, VSS, 0.3]]
      only: [VDDB]
      expect: fail
      note: "one supply of three over the limit (VDDB 1.1 uA), the others under (0.4, 0.4, VSS 0.3)"
    - id: VSS-alone
      side: one_of_many
      value: 1.1
      sources: [[VDD, VSS, 0.55], [VDDA, VSS, 0.55]]
      only: [VSS]
      expect: fail
      note: "the return supply alone over the limit (1.1 uA), VDD and VDDA at 0.55"
    - id: one-supply-at-the-limit
      side: inside
      value: 1.0
      sources: [[VDDB, VDD, 0.35], [VDDB, VDDA, 0.35], [VDDB, VSS, 0.3]]
      expect: pass

static_current_hold:
  judge: scarpshift.char.overstress.run_mode
  stated: "static current of each supply and driven input above max_static_ua (1.0 uA) at the end of the final hold (the transient, inputs held) fails"
  limit: 1.0
  step: 0.1
  sides: [above]
  items: [VDD, VDDA, VDDB, VSS, A]
  rows: *current_rows

qs_static_current:
  judge: scarpshift.char.overstress.quasi_static
  stated: "static current of each supply (VSS too) and driven input above max_static_ua (1.0 uA) in the quasi-static sweep's end state fails"
  limit: 1.0
  step: 0.1
  sides: [above]
  items: [VDD, VDDA, VDDB, VSS, A]
  rows: *current_rows

settle_level:
  judge: scarpshift.char.overstress.run_mode
  stated: "an expected level (a share of its domain's supply, or a named supply) off its target at DC by more than level_tolerance (0.1, cell.yaml; 0.1 by default) of the corner's core supply fails"
  limit: 0.1
  step: 0.01
  sides: [below, above]
  items: [Y, Z, tt, ss]
  rows: &level_rows
    - {id: high-0.11-below, side: below, value: 0.11, nodes: {Y: {want: 1, by: -0.11}}, expect: fail}
    - {id: high-0.10-below, side: below, value: 0.1, nodes: {Y: {want: 1, by: -0.1}}, expect: pass}
    - {id: VDDH-0.11-below, side: below, value: 0.11, nodes: {Y: {want: VDDH, by: -0.11}}, expect: fail, note: "a named supply's level (2.4 V at tt)"}
    - {id: VDDH-0.10-below, side: below, value: 0.1, nodes: {Y: {want: VDDH, by: -0.1}}, expect: pass}
    - {id: low-0.11-above, side: above, value: 0.11, nodes: {Y: {want: 0, by: 0.11}}, expect: fail}
    - {id: low-0.10-above, side: above, value: 0.1, nodes: {Y: {want: 0, by: 0.1}}, expect: pass}
    - {id: high-0.11-above, side: above, value: 0.11, nodes: {Y: {want: 1, by: 0.11}}, expect: fail, note: "above the rail"}
    - {id: high-0.10-above, side: above, value: 0.1, nodes: {Y: {want: 1, by: 0.1}}, expect: pass}
    - {id: high-0.11-below-ss, side: below, value: 0.11, corners: [ss], nodes: {Y: {want: 1, by: -0.11}}, expect: fail}
    - {id: high-0.10-below-ss, side: below, value: 0.1, corners: [ss], nodes: {Y: {want: 1, by: -0.1}}, expect: pass}
    - {id: default-0.11-below, side: below, value: 0.11, limits: default, nodes: {Y: {want: 1, by: -0.11}}, expect: fail}
    - {id: default-0.10-below, side: below, value: 0.1, limits: default, nodes: {Y: {want: 1, by: -0.1}}, expect: pass}
    - id: one-node-of-two
      side: one_of_many
      value: 0.11
      nodes: {Y: {want: 1, by: 0}, Z: {want: 0, by: 0.11}}
      only: [Z]
      expect: fail
      note: "Z 0.11 of the supply above 0, Y on its level"
    - id: one-corner-of-two
      side: one_of_many
      value: 0.111
      nodes: {Y: {want: 1, at_v: 1.2}}
      corners: [tt, ss]
      only: [m@ss]
      expect: fail
      note: "Y held at 1.2 V: on its level at tt, 0.12 V (0.111 of 1.08 V) above it at ss"
    - id: both-nodes-at-the-limit
      side: inside
      value: 0.1
      nodes: {Y: {want: 1, by: -0.1}, Z: {want: 0, by: 0.1}}
      corners: [tt, ss]
      expect: pass

qs_settle:
  judge: scarpshift.char.overstress.quasi_static
  stated: "an expected level off its target in the quasi-static sweep's end state by more than level_tolerance (0.1) of the corner's core supply fails"
  limit: 0.1
  step: 0.01
  sides: [below, above]
  items: [Y, Z, tt, ss]
  rows: *level_rows

settle_within:
  judge: scarpshift.char.overstress.run_mode
  stated: "an expected level not reached (within level_tolerance) by within_ns (2 ns, cell.yaml; 2 by default) after the last input edge, and held from then on, fails"
  limit: 2.0
  step: 0.1
  sides: [above]
  items: [Y, Z]
  rows:
    - {id: high-2.1, side: above, value: 2.1, nodes: {Y: {want: 1, arrive_ns: 2.1}}, expect: fail}
    - {id: high-2.0, side: above, value: 2.0, nodes: {Y: {want: 1, arrive_ns: 2.0}}, expect: pass}
    - {id: high-1.9, side: above, value: 1.9, nodes: {Y: {want: 1, arrive_ns: 1.9}}, expect: pass}
    - {id: low-2.1, side: above, value: 2.1, nodes: {Y: {want: 0, arrive_ns: 2.1}}, expect: fail}
    - {id: low-2.0, side: above, value: 2.0, nodes: {Y: {want: 0, arrive_ns: 2.0}}, expect: pass}
    - {id: default-2.1, side: above, value: 2.1, limits: default, nodes: {Y: {want: 1, arrive_ns: 2.1}}, expect: fail}
    - {id: default-2.0, side: above, value: 2.0, limits: default, nodes: {Y: {want: 1, arrive_ns: 2.0}}, expect: pass}
    - {id: high-2.0-tt-ss, side: above, value: 2.0, corners: [tt, ss], nodes: {Y: {want: 1, arrive_ns: 2.0}}, expect: pass}
    - id: one-node-of-two
      side: one_of_many
      value: 2.1
      nodes: {Y: {want: 1, arrive_ns: 1.0}, Z: {want: 0, arrive_ns: 2.1}}
      only: [Z]
      expect: fail
      note: "Z reaches its level 2.1 ns after the last edge, Y after 1.0 ns"

edge_step:
  judge: scarpshift.char.overstress._timing
  stated: "an edge not shorter than its step is refused (the steps would overlap): with step_ns 5, 5000 ps is refused, 4999 ps taken"
  limit: 4999
  step: 1
  sides: [above]
  rows:
    - {id: edge-5000, side: above, value: 5000, step_ns: 5, expect: fail}
    - {id: edge-5001, side: above, value: 5001, step_ns: 5, expect: fail}
    - {id: edge-4999, side: above, value: 4999, step_ns: 5, expect: pass}
