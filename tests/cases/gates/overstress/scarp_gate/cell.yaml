# origin: written for scarp-shift (issue 34). The planted cell of the overstress gates
# (tests/gates_overstress.py, tests/cases/gates/overstress.yaml): its limits stated here as
# every cell of the library states them (max_static_ua 1.0, level_tolerance 0.1, within_ns 2);
# for each row the judge adds the supplies, the drive, the modes and a hand-written netlist
# (scarp_gate.spice) in a copy of this folder. A row with `limits: default` drops the three
# limits, so the checker's own defaults are judged.
family: none
overstress:
  step_ns: 5
  hold_ns: 10
  ramp_ns: 10
  edge_ps: 100
  within_ns: 2
  max_static_ua: 1.0
  level_tolerance: 0.1
  modes: {}
