# Test input for the overstress checker: a hand-written netlist in Magic's extracted style
# (no generator). An nMOS stack holds node M; with VHI above 2*VDD the lower device is
# overstressed at DC by exactly the excess.
family: none
overstress:
  supplies: {VDD: core, VHI: 2*core}
  drive: {A: core}
  step_ns: 5
  hold_ns: 10
  within_ns: 2
  max_static_ua: 1.0
  modes:
    a_high: {A: [0, 1], expect: {Y: 0}}
