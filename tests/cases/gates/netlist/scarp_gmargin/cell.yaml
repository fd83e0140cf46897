# origin: written for scarp-shift (issue 34). Test input for char/margin.py at its limits
# (tests/gates_netlist.py writes the netlist per row): one thin-oxide nMOS from the pad to a
# node G that a behavioural source holds at a set voltage per corner, so that the device's
# |Vds| = |Vgd| = PAD - G and the margin is G + the limit. The receive-high mode and the margin
# sweep as tests/cases/margin/scarp_tblock has them (sweep defaults: 2.0 .. 4.5 V in 10 mV).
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
