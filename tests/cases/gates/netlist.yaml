# origin: written for scarp-shift (issue 34)
# The cells' own simulated checks of this part: the tie cells' DC level (sim/tie_dc.py), the
# three-state pad against its model (sim/tristate.py), the stress margin (char/margin.py) and
# the planted-fault verdict (char/faults.py); each section below says what its values mean.
# Judges: tests/gates_netlist.py (planted behavioural netlists, ngspice one run at a time).
# ---- sim/tie_dc.py run_tie_dc, judged by the flow at tt and ss, against the levels the tie
# cells' cell.yaml states (cells/scarp_tiehi, cells/scarp_tielo: dc_test max_offset 0.01
# unloaded, max_offset_loaded 0.05 at load_ua 10; the real cell.yaml is read). value: how far
# the planted output sits from its rail, as a fraction of the corner's VDD (0.011 = 1.1 %);
# side: which way (above / below the rail). Unloaded rows keep the loaded level equal to the
# unloaded one; loaded rows keep the unloaded output on the rail. A one_of_many row puts only
# `corner` past the limit (direction `dir`), the other corner on the rail.
tie_level_high:
  judge: scarpshift.sim.tie_dc.run_tie_dc
  stated: "tie-high L_HI unloaded within 1 % of VDD from VDD (cell.yaml dc_test max_offset 0.01), tt and ss"
  limit: 0.01
  step: 0.001
  sides: [below, above]
  items: [tt, ss]
  rows:
    - {side: below, value: 0.011, expect: fail}
    - {side: below, value: 0.0101, expect: fail}
    - {side: below, value: 0.01, expect: pass}
    - {side: above, value: 0.011, expect: fail}
    - {side: above, value: 0.01, expect: pass}
    - {side: one_of_many, id: ss-alone, corner: ss, dir: below, value: 0.011, expect: fail,
       note: "ss 1.1 % under VDD, tt on the rail"}
    - {side: one_of_many, id: tt-alone, corner: tt, dir: below, value: 0.011, expect: fail,
       note: "tt 1.1 % under VDD, ss on the rail"}
    - {side: inside, dir: below, value: 0.009, expect: pass, note: "both corners 0.9 % under VDD"}
tie_level_high_loaded:
  judge: scarpshift.sim.tie_dc.run_tie_dc
  stated: "tie-high L_HI sourcing 10 uA within 5 % of VDD from VDD (cell.yaml dc_test max_offset_loaded 0.05), tt and ss"
  limit: 0.05
  step: 0.001
  sides: [below, above]
  items: [tt, ss]
  rows:
    - {side: below, value: 0.051, expect: fail}
    - {side: below, value: 0.0501, expect: fail}
    - {side: below, value: 0.05, expect: pass}
    - {side: above, value: 0.051, expect: fail}
    - {side: above, value: 0.05, expect: pass}
    - {side: one_of_many, id: ss-alone, corner: ss, dir: below, value: 0.051, expect: fail,
       note: "ss 5.1 % under VDD at 10 uA, tt on the rail"}
    - {side: inside, dir: below, value: 0.049, expect: pass, note: "both corners 4.9 % under VDD at 10 uA"}
tie_level_low:
  judge: scarpshift.sim.tie_dc.run_tie_dc
  stated: "tie-low L_LO unloaded within 1 % of VDD from VSS (cell.yaml dc_test max_offset 0.01), tt and ss"
  limit: 0.01
  step: 0.001
  sides: [above, below]
  items: [tt, ss]
  rows:
    - {side: above, value: 0.011, expect: fail}
    - {side: above, value: 0.0101, expect: fail}
    - {side: above, value: 0.01, expect: pass}
    - {side: below, value: 0.011, expect: fail}
    - {side: below, value: 0.01, expect: pass}
    - {side: one_of_many, id: ss-alone, corner: ss, dir: above, value: 0.011, expect: fail,
       note: "ss 1.1 % over VSS, tt on the rail"}
    - {side: one_of_many, id: tt-alone, corner: tt, dir: above, value: 0.011, expect: fail,
       note: "tt 1.1 % over VSS, ss on the rail"}
    - {side: inside, dir: above, value: 0.009, expect: pass, note: "both corners 0.9 % over VSS"}
tie_level_low_loaded:
  judge: scarpshift.sim.tie_dc.run_tie_dc
  stated: "tie-low L_LO sinking 10 uA within 5 % of VDD from VSS (cell.yaml dc_test max_offset_loaded 0.05), tt and ss"
  limit: 0.05
  step: 0.001
  sides: [above, below]
  items: [tt, ss]
  rows:
    - {side: above, value: 0.051, expect: fail}
    - {side: above, value: 0.0501, expect: fail}
    - {side: above, value: 0.05, expect: pass}
    - {side: below, value: 0.051, expect: fail}
    - {side: below, value: 0.05, expect: pass}
    - {side: one_of_many, id: ss-alone, corner: ss, dir: above, value: 0.051, expect: fail,
       note: "ss 5.1 % over VSS at 10 uA, tt on the rail"}
    - {side: inside, dir: above, value: 0.049, expect: pass, note: "both corners 4.9 % over VSS at 10 uA"}
# ---- sim/tristate.py (check_tristate): the planted three-state pad tests/cases/gates/netlist/
# scarp_gtri (pad in a 3.3 V domain VIO, 3.0 V at ss; keeper 10 kOhm). value: the level the row
# plants, a fraction of the supply check_tristate judges it on (a driven pad: VDD; a released
# pad: VIO, its domain; DIN: VDD), at tt and ss, or with `corner` at that one only (the rest
# nominal: driven to the rail, released to the keeper's level). Levels as sim/logic.py level():
# at or above 80 % is 1, at or below 20 % is 0.
tristate_driven_high:
  judge: scarpshift.sim.tristate.check_tristate
  stated: "a driven pad at or above 80 % of VDD is 1 (sim/tristate.py: the pad's supply is VDD while driven)"
  limit: 0.8
  step: 0.01
  sides: [below]
  items: [tt, ss]
  rows:
    - {side: below, value: 0.79, expect: fail}
    - {side: below, value: 0.8, expect: pass}
    - {side: one_of_many, id: ss-alone, corner: ss, value: 0.79, expect: fail}
    - {side: one_of_many, id: tt-alone, corner: tt, value: 0.79, expect: fail}
tristate_driven_low:
  judge: scarpshift.sim.tristate.check_tristate
  stated: "a driven pad at or below 20 % of VDD is 0"
  limit: 0.2
  step: 0.01
  sides: [above]
  items: [tt, ss]
  rows:
    - {side: above, value: 0.21, expect: fail}
    - {side: above, value: 0.2, expect: pass}
    - {side: one_of_many, id: ss-alone, corner: ss, value: 0.21, expect: fail}
tristate_released_high:
  judge: scarpshift.sim.tristate.check_tristate
  stated: "a released pad must reach the keeper's level: with the keeper high, at or above 80 % of its domain's supply (VIO, not VDD)"
  limit: 0.8
  step: 0.01
  sides: [below]
  items: [tt, ss]
  rows:
    - {side: below, value: 0.79, expect: fail, note: "2.607 V of 3.3 V: far above VDD, still not VIO's 1"}
    - {side: below, value: 0.8, expect: pass}
    - {side: one_of_many, id: ss-alone, corner: ss, value: 0.79, expect: fail}
    - {side: one_of_many, id: tt-alone, corner: tt, value: 0.79, expect: fail}
tristate_released_low:
  judge: scarpshift.sim.tristate.check_tristate
  stated: "a released pad with the keeper low must reach at or below 20 % of its domain's supply"
  limit: 0.2
  step: 0.01
  sides: [above]
  items: [tt, ss]
  rows:
    - {side: above, value: 0.21, expect: fail}
    - {side: above, value: 0.2, expect: pass}
    - {side: one_of_many, id: ss-alone, corner: ss, value: 0.21, expect: fail}
tristate_output_high:
  judge: scarpshift.sim.tristate.check_tristate
  stated: "an output (DIN) at or above 80 % of its domain's supply (VDD) is 1"
  limit: 0.8
  step: 0.01
  sides: [below]
  items: [tt, ss]
  rows:
    - {side: below, value: 0.79, expect: fail}
    - {side: below, value: 0.8, expect: pass}
    - {side: one_of_many, id: tt-alone, corner: tt, value: 0.79, expect: fail}
tristate_output_low:
  judge: scarpshift.sim.tristate.check_tristate
  stated: "an output (DIN) at or below 20 % of its domain's supply is 0"
  limit: 0.2
  step: 0.01
  sides: [above]
  items: [tt, ss]
  rows:
    - {side: above, value: 0.21, expect: fail}
    - {side: above, value: 0.2, expect: pass}
    - {side: one_of_many, id: ss-alone, corner: ss, value: 0.21, expect: fail}
# ---- char/margin.py: the planted cell tests/cases/gates/netlist/scarp_gmargin. value: the
# limiting device's |Vds| / |Vgd| (V) at the corner's pad swing (3.3 / 3.0 / 3.6 V at tt / ss /
# ff), every corner or `corner` alone (the others 1.0 V). The gate: the margin reported (to 10 mV)
# reaches the pad swing, i.e. the swing itself is a passing point of the sweep (every device
# within the limit, judged as overstress does, to the millivolt).
margin_thin_oxide:
  judge: scarpshift.char.margin.run
  stated: "highest pad V with every device <= 1.2 V, the thin-oxide limit (the kit's typ core supply; reports/stress_margin.md)"
  limit: 1.2
  step: 0.001
  sides: [above]
  items: [tt, ss, ff]
  rows:
    - {side: above, value: 1.201, expect: fail}
    - {side: above, value: 1.2, expect: pass}
    - {side: one_of_many, id: ss-alone, corner: ss, value: 1.201, expect: fail}
margin_corner_vdd:
  judge: scarpshift.char.margin.run
  stated: "at ff, highest pad V with every device <= the corner's own VDD, 1.32 V (margin.py: max(1.2 V, the corner's VDD))"
  limit: 1.32
  step: 0.001
  sides: [above]
  rows:
    - {side: above, value: 1.321, expect: fail}
    - {side: above, value: 1.32, expect: pass}
# ---- char/faults.py (faults.verdict): the planted cell tests/cases/gates/netlist/scarp_gfault
# and its two faults (expect: overstress; expect: static current), judged at tt and ss on a
# "damaged" netlist. The judge's verdict is the check's on the damaged cell: pass = it passes
# the cell as far as the fault's reason goes (the fault is NOT caught), fail = caught. value: a
# device's DC |Vds| (V) or the static current from VDD (uA) at every corner, or `corner` alone;
# `other`: the other quantity (default inside its limit: drain 0.5 V, no current).
faults_overstress:
  judge: scarpshift.char.faults.verdict
  stated: "a fault that expects overstress is caught by a device's DC voltage above 1.2 V (thin oxide; judged to 1 mV)"
  limit: 1.2
  step: 0.001
  sides: [above]
  items: [tt, ss]
  rows:
    - {side: above, value: 1.201, expect: fail}
    - {side: above, value: 1.2, expect: pass}
    - {side: one_of_many, id: ss-alone, corner: ss, value: 1.201, expect: fail, note: "caught at ss alone"}
    - {side: inside, id: other-reason, value: 1.2, other: 2.0, expect: pass,
       note: "the cell fails for static current (2 uA), not overstress: the overstress fault is not caught by it"}
faults_static_current:
  judge: scarpshift.char.faults.verdict
  stated: "a fault that expects static current is caught by a supply drawing more than the cell's max_static_ua (1 uA)"
  limit: 1.0
  step: 0.1
  sides: [above]
  items: [tt, ss]
  rows:
    - {side: above, value: 1.1, expect: fail}
    - {side: above, value: 1.01, expect: fail}
    - {side: above, value: 1.0, expect: pass}
    - {side: one_of_many, id: tt-alone, corner: tt, value: 1.1, expect: fail}
    - {side: inside, id: other-reason, value: 1.0, other: 1.3, expect: pass,
       note: "the cell fails for overstress (1.3 V), not static current: not caught by it"}
