# origin: written for scarp-shift (issue 34). The input-current check (char/inputcurrent.py:
# a receiver never drives its pad): left to a pull resistor alone, the pad must end within
# tolerance x level (default 0.1 x the kit's I/O supply: 0.33 V at tt, 0.30 V at ss) of the
# pulled level, and at most max_ua (default 1 uA) may flow through the pull, both at the end of
# the transient and at DC. Run through ngspice on a planted cell (tests/gates_inputcurrent.py).
# input_current_pad_*: value = the pad's level in volts (a voltage source on the pad; pulled
#   through 1 Mohm to 0 or to the I/O supply, one case at tt unless `corner`).
# input_current_sourced / _sunk: value = the current in uA the cell sources into its pad
#   (negative: sinks from it), every case of a run (tt, ss; pulled to 0 and up; 10 k and 1 k).
# cell: take the limits that real cell's input_current block states (else the check's defaults).
# element: the pad's element(s) as ngspice lines (n: a node that only DC charges: 1 Gohm from
#   VDD onto 1 mF, still at 0 V when the transient ends).
input_current_pad_pulled_low:
  judge: scarpshift.char.inputcurrent.run_case
  stated: "the pad ends within tolerance x level of the pulled level (cell.yaml tolerance: 0.1 of the I/O supply, 3.3 V at tt)"
  limit: 0.33
  step: 0.001
  sides: [above]
  items: [end of transient, DC]
  rows:
    - {id: above-0.331, side: above, value: 0.331, expect: fail}
    - {id: above-0.33, side: above, value: 0.33, expect: pass}
    - {id: above-0.329, side: above, value: 0.329, expect: pass}
    - {id: above-0.331-cell=rxtol3, side: above, value: 0.331, cell: scarp_rxtol3, expect: fail}
    - {id: above-0.33-cell=rxtol3, side: above, value: 0.33, cell: scarp_rxtol3, expect: pass}
    - {id: above-0.331-cell=trxtol3, side: above, value: 0.331, cell: scarp_trxtol3, expect: fail}
    - {id: above-0.33-cell=trxtol3, side: above, value: 0.33, cell: scarp_trxtol3, expect: pass}
    - {id: above-0.301-corner=ss, side: above, value: 0.301, corner: ss, expect: fail, note: "ss: 0.1 x 3.0 V"}
    - {id: above-0.3-corner=ss, side: above, value: 0.30, corner: ss, expect: pass}
    - {id: one_of_many-dc-only, side: one_of_many, element: ["RS VDD n 1G", "CS n VSS 1m", "BF PAD VSS V=0.2+0.131*V(n)/1.2"], expect: fail,
       note: "0.2 V at the end of the transient, 0.331 V at DC"}
    - {id: inside-dc-0.3, side: inside, element: ["RS VDD n 1G", "CS n VSS 1m", "BF PAD VSS V=0.2+0.1*V(n)/1.2"], expect: pass}
input_current_pad_pulled_low_under:
  judge: scarpshift.char.inputcurrent.run_case
  stated: "within tolerance x level of the pulled level, on either side of it"
  limit: -0.33
  step: 0.001
  sides: [below]
  rows:
    - {id: below--0.331, side: below, value: -0.331, expect: fail}
    - {id: below--0.33, side: below, value: -0.33, expect: pass}
input_current_pad_pulled_high:
  judge: scarpshift.char.inputcurrent.run_case
  stated: "the pad ends within tolerance x level of the pulled level (pulled to the I/O supply: at least 2.97 V at tt)"
  limit: 2.97
  step: 0.001
  sides: [below]
  items: [end of transient, DC]
  rows:
    - {id: below-2.969, side: below, value: 2.969, expect: fail}
    - {id: below-2.97, side: below, value: 2.97, expect: pass}
    - {id: below-2.969-cell=rxtol3, side: below, value: 2.969, cell: scarp_rxtol3, expect: fail}
    - {id: below-2.97-cell=rxtol3, side: below, value: 2.97, cell: scarp_rxtol3, expect: pass}
    - {id: below-2.699-corner=ss, side: below, value: 2.699, corner: ss, expect: fail, note: "ss: 3.0 V - 0.30 V"}
    - {id: below-2.7-corner=ss, side: below, value: 2.70, corner: ss, expect: pass}
    - {id: one_of_many-dc-only, side: one_of_many, element: ["RS VDD n 1G", "CS n VSS 1m", "BF PAD VSS V=3.1-0.131*V(n)/1.2"], expect: fail,
       note: "3.1 V at the end of the transient, 2.969 V at DC"}
input_current_pad_pulled_high_over:
  judge: scarpshift.char.inputcurrent.run_case
  stated: "within tolerance x level of the pulled level, on either side of it (at most 3.63 V at tt)"
  limit: 3.63
  step: 0.001
  sides: [above]
  rows:
    - {id: above-3.631, side: above, value: 3.631, expect: fail}
    - {id: above-3.63, side: above, value: 3.63, expect: pass, note: "|3.63 - 3.3| is 0.33000000000000007 in binary"}
input_current_sourced:
  judge: scarpshift.char.inputcurrent.run
  stated: "at most max_ua (cell.yaml: 1.0 uA) through the pull, end of the transient and DC"
  limit: 1.0
  step: 0.01
  sides: [above]
  items: [tt, ss, pulled to 0, pulled to the I/O supply, 10 kohm, 1 kohm, end of transient, DC]
  rows:
    - {id: above-1.01, side: above, value: 1.01, expect: fail}
    - {id: above-1.0, side: above, value: 1.0, expect: pass}
    - {id: above-0.99, side: above, value: 0.99, expect: pass}
    - {id: above-1.01-cell=rxtol3, side: above, value: 1.01, cell: scarp_rxtol3, expect: fail}
    - {id: above-1.0-cell=rxtol3, side: above, value: 1.0, cell: scarp_rxtol3, expect: pass}
    - {id: above-1.01-cell=trxtol3, side: above, value: 1.01, cell: scarp_trxtol3, expect: fail}
    - {id: above-1.0-cell=trxtol3, side: above, value: 1.0, cell: scarp_trxtol3, expect: pass}
    - {id: one_of_many-ss-only, side: one_of_many, element: ["BF VSS PAD I=0.5u+0.51u*(1.2-V(VDD,VSS))/0.12"], expect: fail,
       note: "0.5 uA at tt, 1.01 uA at ss (VDD 1.08 V)"}
    - {id: inside-ss-0.99, side: inside, element: ["BF VSS PAD I=0.5u+0.49u*(1.2-V(VDD,VSS))/0.12"], expect: pass}
    - {id: one_of_many-dc-only, side: one_of_many, element: ["RS VDD n 1G", "CS n VSS 1m", "BF VSS PAD I=1.5u*V(n)/1.2"], expect: fail,
       note: "nothing at the end of the transient, 1.5 uA at DC"}
    - {id: one_of_many-pulled-up-only, side: one_of_many, element: ["BF VSS PAD I=1.01u*V(PAD,VSS)/3.0"], expect: fail,
       note: "nothing pulled to 0, 1.01 uA (ss, 3.0 V) / 1.11 uA (tt, 3.3 V) pulled to the I/O supply"}
input_current_sunk:
  judge: scarpshift.char.inputcurrent.run
  stated: "at most max_ua through the pull, either way (the cell sinking from its pad)"
  limit: -1.0
  step: 0.01
  sides: [below]
  items: [tt, ss, pulled to 0, pulled to the I/O supply, end of transient, DC]
  rows:
    - {id: below--1.01, side: below, value: -1.01, expect: fail}
    - {id: below--1.0, side: below, value: -1.0, expect: pass}
    - {id: below--1.01-cell=rxtol3, side: below, value: -1.01, cell: scarp_rxtol3, expect: fail}
    - {id: below--1.0-cell=rxtol3, side: below, value: -1.0, cell: scarp_rxtol3, expect: pass}
    - {id: one_of_many-dc-only, side: one_of_many, element: ["BF PAD VSS I=1.5u*V(n)/1.2", "RS VDD n 1G", "CS n VSS 1m"], expect: fail,
       note: "nothing at the end of the transient, 1.5 uA out of the pad at DC"}
