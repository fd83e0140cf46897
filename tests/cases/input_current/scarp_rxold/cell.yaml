# Test input for the input-current check (known bad): the receiver schematic that drove its
# own pad (pad pulled to 0 through 10 kohm sat at 1.64 V). Schematic netlist, no generator.
family: none
overstress:
  supplies: {VDD: core, VDD2: 2*core}
  modes: {}
input_current:
  pins: [PAD]
  pulls_ohm: [10000, 1000]
  tolerance: 0.1
  max_ua: 1.0
