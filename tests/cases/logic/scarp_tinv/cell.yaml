# Test input for sim/logic.py: a pre-layout inverter netlist (no generator).
family: none
logic:
  inputs: [A]
  outputs: [Y]
  load_ff: 10
  period_ns: 2
  corners: [tt, {name: ss_cold, model: ss, temp: -40, VDD: 1.08}]
