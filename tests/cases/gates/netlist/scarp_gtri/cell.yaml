# origin: written for scarp-shift (issue 34). Test input for sim/tristate.py's levels at their
# limits (tests/gates_netlist.py writes the netlist per row: a behavioural three-state pad).
# The pad is in a 3.3 V domain (VIO, 3.0 V at ss), so a released pad is judged against VIO and
# a driven one against VDD, as check_tristate does.
family: none
logic:
  inputs: [OE, A]
  inout: PAD
  outputs: [DIN]
  domains: {PAD: VIO}
  supplies: {VIO: 3.3}
  keeper_ohm: 10000
  load_ff: 1
  pad_load_ff: 0
  period_ns: 1
  corners: [tt, {name: ss, model: ss, VIO: 3.0}]
