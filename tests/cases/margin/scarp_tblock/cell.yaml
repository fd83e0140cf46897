# Test input for char/margin.py: one blocking nMOS (gate VDD) between the pad and node M.
# Its |Vgd| = PAD - VDD passes 1.2 V at a pad of 2 VDD = 2.4 V (tt): the margin must say so.
family: none
overstress:
  supplies: {VDD: core}
  drive: {PAD: io}
  step_ns: 5
  hold_ns: 10
  within_ns: 2
  max_static_ua: 1.0
  modes:
    receive_high: {PAD: [0, 1]}
