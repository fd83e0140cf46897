# Test input for the logic gates (tests/gates_logic.py, issue 34): a buffer whose netlist is
# written per case (a behavioural source settling at a planted fraction of the swing).
family: none
logic:
  inputs: [A]
  outputs: [Y]
  load_ff: 10
  period_ns: 2
  corners: [tt, ss]
