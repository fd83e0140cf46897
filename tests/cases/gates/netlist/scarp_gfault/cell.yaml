# origin: written for scarp-shift (issue 34). Test input for char/faults.py's verdict
# (faults.verdict: a fault is caught when the overstress check fails the damaged cell for the
# reason the fault states). tests/gates_netlist.py writes the "damaged" netlist per row: a
# thin-oxide nMOS whose drain a behavioural source holds at a set voltage (its DC |Vds| and
# |Vgd|), a set static current drawn from VDD, an input A on a 1 GOhm resistor to VDD (no current
# once A is high).
family: none
overstress:
  supplies: {VDD: core}
  drive: {A: core}
  step_ns: 2
  hold_ns: 4
  within_ns: 1
  max_static_ua: 1.0
  modes:
    hold: {A: [0, 1]}
faults:
  - name: drain held past the oxide limit
    expect: overstress
  - name: supply leak
    expect: static current
