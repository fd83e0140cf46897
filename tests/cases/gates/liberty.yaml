# origin: written for scarp-shift (issue 34). The Liberty's gates: the independent re-check
# (verify/libcheck.py: an entry passes within 10 % of its simulation, or within the floor of
# its kind; a max_transition the pin does not reach is passed by at most 10 %) and the design
# limits (char/lib/check.py limits: the worst output transition within max_capacitance at or
# below max_transition and reached to its 5 written digits; max_capacitance within the tables'
# loads; an input's max_transition within its tables' input transitions).
# recheck_*: value = the planted Liberty entry / what the re-check simulates for it (a planted
# copy of lib/scarp_tt.lib, re-checked from scratch: tests/gates_liberty.py); the entries not
# named are planted exactly at their simulation.
recheck_tolerance:
  judge: scarpshift.verify.libcheck.failed
  stated: "README: an entry passes within 10 % of the simulation, or within 1 ps, 1 fJ, 0.1 fF, 0.01 pW"
  limit: {above: 1.10, below: 0.90}
  step: 0.01
  sides: [above, below]
  items: [delay, transition, internal power, capacitance, leakage]
  rows:
    - {side: above, cell: scarp_inv_4, pin: "A", entry: "cell_rise", value: 1.11, expect: fail}
    - {side: above, cell: scarp_inv_4, pin: "A", entry: "cell_rise", value: 1.1, expect: pass}
    - {side: above, cell: scarp_inv_4, pin: "A", entry: "cell_rise", value: 1.09, expect: pass}
    - {side: below, cell: scarp_inv_4, pin: "A", entry: "cell_rise", value: 0.89, expect: fail}
    - {side: below, cell: scarp_inv_4, pin: "A", entry: "cell_rise", value: 0.9, expect: pass}
    - {side: below, cell: scarp_inv_4, pin: "A", entry: "cell_rise", value: 0.91, expect: pass}
    - {side: above, cell: scarp_inv_4, pin: "A", entry: "fall_transition", value: 1.11, expect: fail}
    - {side: above, cell: scarp_inv_4, pin: "A", entry: "fall_transition", value: 1.1, expect: pass}
    - {side: above, cell: scarp_inv_4, pin: "A", entry: "fall_transition", value: 1.09, expect: pass}
    - {side: below, cell: scarp_inv_4, pin: "A", entry: "fall_transition", value: 0.89, expect: fail}
    - {side: below, cell: scarp_inv_4, pin: "A", entry: "fall_transition", value: 0.9, expect: pass}
    - {side: below, cell: scarp_inv_4, pin: "A", entry: "fall_transition", value: 0.91, expect: pass}
    - {side: above, cell: scarp_inv_4, pin: "A", entry: "internal_power VDD rise", value: 1.11, expect: fail}
    - {side: above, cell: scarp_inv_4, pin: "A", entry: "internal_power VDD rise", value: 1.1, expect: pass}
    - {side: above, cell: scarp_inv_4, pin: "A", entry: "internal_power VDD rise", value: 1.09, expect: pass}
    - {side: below, cell: scarp_inv_4, pin: "A", entry: "internal_power VDD rise", value: 0.89, expect: fail}
    - {side: below, cell: scarp_inv_4, pin: "A", entry: "internal_power VDD rise", value: 0.9, expect: pass}
    - {side: below, cell: scarp_inv_4, pin: "A", entry: "internal_power VDD rise", value: 0.91, expect: pass}
    - {side: above, cell: scarp_inv_4, pin: "A", entry: "rise_capacitance A", value: 1.11, expect: fail}
    - {side: above, cell: scarp_inv_4, pin: "A", entry: "rise_capacitance A", value: 1.1, expect: pass}
    - {side: above, cell: scarp_inv_4, pin: "A", entry: "rise_capacitance A", value: 1.09, expect: pass}
    - {side: below, cell: scarp_inv_4, pin: "A", entry: "rise_capacitance A", value: 0.89, expect: fail}
    - {side: below, cell: scarp_inv_4, pin: "A", entry: "rise_capacitance A", value: 0.9, expect: pass}
    - {side: below, cell: scarp_inv_4, pin: "A", entry: "rise_capacitance A", value: 0.91, expect: pass}
    - {side: above, cell: scarp_inv_4, pin: "-", entry: "leakage A", value: 1.11, expect: fail}
    - {side: above, cell: scarp_inv_4, pin: "-", entry: "leakage A", value: 1.1, expect: pass}
    - {side: above, cell: scarp_inv_4, pin: "-", entry: "leakage A", value: 1.09, expect: pass}
    - {side: below, cell: scarp_inv_4, pin: "-", entry: "leakage A", value: 0.89, expect: fail}
    - {side: below, cell: scarp_inv_4, pin: "-", entry: "leakage A", value: 0.9, expect: pass}
    - {side: below, cell: scarp_inv_4, pin: "-", entry: "leakage A", value: 0.91, expect: pass}
    - {side: one_of_many, cell: scarp_inv_4, pin: "-", entry: "leakage !A", value: 1.11, expect: fail, note: "one leakage state of two off by 11 %"}
    - {side: above, cell: scarp_inv_4, pin: "A", entry: "cell_rise", value: 2.0, expect: fail, note: "a factor of 2"}
    - {side: below, cell: scarp_inv_4, pin: "A", entry: "cell_rise", value: 0.5, expect: fail, note: "halved"}
recheck_multi_arc:
  judge: scarpshift.verify.libcheck.failed
  stated: "every arc of a cell is re-checked; one arc off fails the file"
  limit: 1.10
  step: 0.01
  sides: [above]
  items: ["A->Y", "B->Y"]
  rows:
    - {side: above, cell: scarp_nand2_1, entry: cell_rise, pins: [B], value: 1.11, expect: fail}
    - {side: above, cell: scarp_nand2_1, entry: cell_rise, pins: [B], value: 1.10, expect: pass}
    - {side: one_of_many, cell: scarp_nand2_1, entry: cell_fall, pins: [A], value: 1.11, expect: fail, note: "A->Y off by 11 %, B->Y exact"}
    - {side: inside, cell: scarp_nand2_1, entry: cell_fall, pins: [A, B], value: 1.09, expect: pass}
recheck_floor:
  judge: scarpshift.verify.libcheck.Row.ok
  stated: "README: or within 1 ps, 1 fJ, 0.1 fF, 0.01 pW (value: the entry beside a simulation of 0, in Liberty units: ns, pJ, pF, pW)"
  limit: {above: 1.0, below: -1.0}
  step: 0.01
  sides: [above, below]
  rows:
    - {side: above, kind: time, value: 1.01, scale: 0.001, expect: fail}
    - {side: above, kind: time, value: 1.0, scale: 0.001, expect: pass}
    - {side: below, kind: time, value: -1.01, scale: 0.001, expect: fail}
    - {side: below, kind: time, value: -1.0, scale: 0.001, expect: pass}
    - {side: above, kind: energy, value: 1.01, scale: 0.001, expect: fail}
    - {side: above, kind: energy, value: 1.0, scale: 0.001, expect: pass}
    - {side: below, kind: energy, value: -1.01, scale: 0.001, expect: fail}
    - {side: below, kind: energy, value: -1.0, scale: 0.001, expect: pass}
    - {side: above, kind: cap, value: 1.01, scale: 0.0001, expect: fail}
    - {side: above, kind: cap, value: 1.0, scale: 0.0001, expect: pass}
    - {side: below, kind: cap, value: -1.01, scale: 0.0001, expect: fail}
    - {side: below, kind: cap, value: -1.0, scale: 0.0001, expect: pass}
    - {side: above, kind: leak, value: 1.01, scale: 0.01, expect: fail}
    - {side: above, kind: leak, value: 1.0, scale: 0.01, expect: pass}
    - {side: below, kind: leak, value: -1.01, scale: 0.01, expect: fail}
    - {side: below, kind: leak, value: -1.0, scale: 0.01, expect: pass}
recheck_bound:
  judge: scarpshift.verify.libcheck.Row.ok
  stated: "README: a max_transition the pin does not reach holds if the simulation passes it by at most 10 % of itself (value: the bound / the simulated transition)"
  limit: 0.90
  step: 0.001
  sides: [below]
  rows:
    - {side: below, value: 0.899, expect: fail}
    - {side: below, value: 0.90, expect: pass}
    - {side: inside, value: 0.5, expect: fail}
    - {side: inside, value: 3.0, expect: pass}
# limits_*: a one-cell Liberty (tests/gates_liberty.py _lib_text): its output's worst
# transition is 1.0 ns at 0.0505 pF, 1.5 ns at its largest load 0.1 pF, 0.5 ns at 0.001 pF;
# its tables' input transitions end at 1.0 ns. value: the limit written.
limits_max_transition:
  judge: scarpshift.char.lib.check.limits
  stated: "README: a cell loaded to its max_capacitance meets its own max_transition, and the limit is reached (to its 5 written digits)"
  limit: {below: 1.0, above: 1.0001}
  step: 0.0001
  sides: [below, above]
  rows:
    - {side: below, value: 0.9999, mc: 0.0505, expect: fail}
    - {side: below, value: 1.0, mc: 0.0505, expect: pass}
    - {side: above, value: 1.0001, mc: 0.0505, expect: pass}
    - {side: above, value: 1.0002, mc: 0.0505, expect: fail}
    - {side: below, value: 1.4999, mc: 0.1, expect: fail}
    - {side: inside, value: 1.5001, mc: 0.1, expect: pass}
    - {side: above, value: 1.5003, mc: 0.1, expect: fail, note: "at the largest load: above both the input transitions and what it reaches"}
limits_max_capacitance:
  judge: scarpshift.char.lib.check.limits
  stated: "README: each output's max_capacitance is within its tables' loads (0.001 .. 0.1 pF here)"
  limit: {above: 0.1, below: 0.001}
  step: 0.00001
  sides: [above, below]
  rows:
    - {side: above, value: 0.10001, mt: 1.5, expect: fail}
    - {side: above, value: 0.1, mt: 1.5, expect: pass}
    - {side: below, value: 0.00099, mt: 0.5, expect: fail}
    - {side: below, value: 0.001, mt: 0.5, expect: pass}
limits_input_transition:
  judge: scarpshift.char.lib.check.limits
  stated: "README: every input pin states max_transition within the input transitions its tables cover (1.0 ns here)"
  limit: 1.0
  step: 0.0001
  sides: [above]
  rows:
    - {side: above, value: 1.0001, mt: 1.5, mc: 0.1, expect: fail}
    - {side: above, value: 1.0, mt: 1.5, mc: 0.1, expect: pass}
audit_table_size:
  judge: scarpshift.char.lib.check.audit
  stated: "check.audit: every arc 4 NLDM tables of at least 5x5 (value: input transitions; loads: loads)"
  limit: 5
  step: 1
  sides: [below]
  items: [input transitions, loads]
  rows:
    - {side: below, value: 4, loads: 5, expect: fail}
    - {side: below, value: 5, loads: 5, expect: pass}
    - {side: one_of_many, value: 5, loads: 4, expect: fail, note: "enough input transitions, one load short"}
    - {side: inside, value: 7, loads: 5, expect: pass}
