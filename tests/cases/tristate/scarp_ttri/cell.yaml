# Test input for sim/tristate.py: a pre-layout tri-state buffer with an input buffer on its
# pad (no generator), in Magic's extracted style.
family: none
logic:
  inputs: [OE, A]
  inout: PAD
  outputs: [DIN]
  domains: {PAD: VDD}
  keeper_ohm: 10000
  load_ff: 10
  period_ns: 2
  corners: [tt]
