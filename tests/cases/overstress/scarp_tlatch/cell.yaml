# Test input for the overstress checker's edge rates (issue 30): a hand-written netlist in
# Magic's extracted style (no generator). A latch that only an edge's coupling sets: A's
# rising edge kicks Q high through C0, nothing static does. Once Q is high, X4 (gate Q, both
# terminals on VHI = 2 VDD) holds 1.2 V; left low, it holds 2.4 V. A fast edge passes, a slow
# one and the quasi-static reading must fail. With `set_path` the test adds X5 (A high pulls
# QB low): the same cell then passes at every rate.
family: none
overstress:
  supplies: {VDD: core, VHI: 2*core}
  drive: {A: core}
  step_ns: 5
  hold_ns: 10
  within_ns: 2
  max_static_ua: 1.0
  modes:
    a_high: {A: [0, 1], expect: {Q: 1}}
