# origin: written for scarp-shift (issue 34). A planted cell for the input-current gates
# (tests/gates_inputcurrent.py writes its netlist from each row: an element on its pad, beside
# one idle nMOS so that the check reads it as a cell). It states no tolerance / max_ua: the
# check's own defaults apply, unless a row names a real cell whose stated limits it takes.
family: none
overstress:
  supplies: {VDD: core, VDD2: 2*core}
  modes: {}
input_current:
  pins: [PAD]
  pulls_ohm: [10000, 1000]
