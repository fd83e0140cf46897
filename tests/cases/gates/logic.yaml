# origin: written for scarp-shift (issue 34). The logic check's levels (sim/logic.py level(),
# also used by sim/tristate.py): a sampled output at or above 80 % of its swing is 1, at or
# below 20 % is 0, between is X and fails. value: the fraction of the swing a planted buffer's
# output settles at (tests/gates_logic.py), at the corners tt and ss.
logic_high:
  judge: scarpshift.flow.logic_step
  stated: "at or above 80 % of the pin's swing is 1 (sim/logic.py; README: How the checks are judged)"
  limit: 0.80
  step: 0.01
  sides: [below]
  rows:
    - {side: below, value: 0.79, expect: fail}
    - {side: below, value: 0.80, expect: pass}
    - {side: below, value: 0.81, expect: pass}
    - {side: below, value: 0.50, expect: fail}
logic_low:
  judge: scarpshift.flow.logic_step
  stated: "at or below 20 % of the pin's swing is 0"
  limit: 0.20
  step: 0.01
  sides: [above]
  rows:
    - {side: above, value: 0.21, expect: fail}
    - {side: above, value: 0.20, expect: pass}
    - {side: above, value: 0.19, expect: pass}
    - {side: above, value: 0.50, expect: fail}
logic_corners:
  judge: scarpshift.flow.logic_step
  stated: "every corner the cell.yaml names must match the model"
  limit: 0.80
  step: 0.01
  sides: [below]
  items: [tt, ss]
  rows:
    - {side: one_of_many, value: 0.79, vdd: 1.08, expect: fail, note: "right at tt, wrong at ss only"}
    - {side: one_of_many, value: 0.79, vdd: 1.2, expect: fail, note: "right at ss, wrong at tt only"}
    - {side: below, value: 0.79, vdd: 1.08, expect: fail}
    - {side: below, value: 0.80, vdd: 1.08, expect: pass}
