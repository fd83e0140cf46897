# origin: written for scarp-shift (issue 34)
# The block's gates: the sign-off settings its SDC applies against the kit's (block/signoff.py,
# compared at signoff.EXACT = 1e-6 to the kit's files), and what `scarp block` exits with
# (block/pnr.py ok: setup and hold slack >= 0 at every sign-off corner of the kit, every
# slew / capacitance / fanout violator explained, the STA run at each of the kit's 12 corners,
# every row cell placed, kit DRC 0, LVS a match). Judges: tests/gates_block.py (no ORFS run:
# the settings are planted into OpenSTA's write_sdc text of block/scarp_block.sdc, the STA into
# the log pnr.sta's script prints, one per corner).
# Settings rows: value is the number the written SDC carries (ns, a derate factor, a fanout,
# pF, % of the 5 ns period, a cell/pin); write_sdc prints 4 decimals, so one step past is 1e-4
# (the rows 2e-6 past pin the 1e-6 tolerance itself). A one_of_many row puts `value` on one
# `item` (a port, or setup / hold) and leaves the rest at the kit's.
# Slack rows: value in ns at every corner, or at `corner` alone (the others at +0.5 / +0.2 ns).
signoff_clock_uncertainty:
  judge: scarpshift.block.signoff.compare
  stated: "clock uncertainty 0.25 ns, setup and hold (kit CLOCK_UNCERTAINTY_CONSTRAINT; README: The block)"
  limit: 0.25
  step: 0.0001
  sides: [above, below]
  items: [setup, hold]
  rows:
    - {side: above, value: 0.2501, expect: fail}
    - {side: above, value: 0.250002, expect: fail, note: "2e-6 past: past EXACT"}
    - {side: above, value: 0.25, expect: pass}
    - {side: below, value: 0.2499, expect: fail}
    - {side: below, value: 0.249998, expect: fail}
    - {side: below, value: 0.25, expect: pass}
    - {side: one_of_many, id: hold-alone, item: hold, value: 0.2501, expect: fail, note: "hold 0.2501, setup 0.25"}
    - {side: one_of_many, id: setup-alone, item: setup, value: 0.2499, expect: fail, note: "setup 0.2499, hold 0.25"}
signoff_derate_early:
  judge: scarpshift.block.signoff.compare
  stated: "timing derate 5 %: early 0.95 (kit TIME_DERATING_CONSTRAINT)"
  limit: 0.95
  step: 0.0001
  sides: [above, below]
  rows:
    - {side: above, value: 0.9501, expect: fail}
    - {side: above, value: 0.95, expect: pass}
    - {side: below, value: 0.9499, expect: fail}
    - {side: below, value: 0.949998, expect: fail}
    - {side: below, value: 0.95, expect: pass}
signoff_derate_late:
  judge: scarpshift.block.signoff.compare
  stated: "timing derate 5 %: late 1.05 (kit TIME_DERATING_CONSTRAINT)"
  limit: 1.05
  step: 0.0001
  sides: [above, below]
  rows:
    - {side: above, value: 1.0501, expect: fail}
    - {side: above, value: 1.050002, expect: fail}
    - {side: above, value: 1.05, expect: pass}
    - {side: below, value: 1.0499, expect: fail}
    - {side: below, value: 1.05, expect: pass}
signoff_max_fanout:
  judge: scarpshift.block.signoff.compare
  stated: "max fanout 10 (kit MAX_FANOUT_CONSTRAINT)"
  limit: 10
  step: 0.0001
  sides: [above, below]
  rows:
    - {side: above, value: 10.0001, expect: fail}
    - {side: above, value: 11, expect: fail}
    - {side: above, value: 10, expect: pass}
    - {side: below, value: 9.9999, expect: fail}
    - {side: below, value: 9, expect: fail}
    - {side: below, value: 10, expect: pass}
signoff_output_load:
  judge: scarpshift.block.signoff.compare
  stated: "output load 6 fF on every output (kit OUTPUT_CAP_LOAD)"
  limit: 0.006
  step: 0.0001
  sides: [above, below]
  items: [pad_io, hv_x1, hv_x2, hv_x3, hv_x4, hv_xen, bias_z, bias_zb, "q[0]", "q[1]"]
  rows:
    - {side: above, value: 0.0061, expect: fail}
    - {side: above, value: 0.006002, expect: fail}
    - {side: above, value: 0.006, expect: pass}
    - {side: below, value: 0.0059, expect: fail}
    - {side: below, value: 0.006, expect: pass}
    - {side: one_of_many, id: hv_x3-alone, item: hv_x3, value: 0.0061, expect: fail, note: "one output 6.1 fF, the rest 6 fF"}
signoff_io_delay:
  judge: scarpshift.block.signoff.compare
  stated: "input / output delay 20 % of the clock period on every port (kit IO_DELAY_CONSTRAINT)"
  limit: 20
  step: 0.002
  sides: [above, below]
  items: ["d[0]", "d[1]", "d[2]", "d[3]", hv_en, hv_in, pad_in, pad_io, rst_n, bias_z, bias_zb, hv_x1, hv_x2, hv_x3, hv_x4, hv_xen, "q[0]", "q[1]"]
  rows:
    - {side: above, value: 20.002, expect: fail, note: "1.0001 ns of 5 ns: write_sdc's last digit"}
    - {side: above, value: 20.00004, expect: fail, note: "1.000002 ns: past EXACT"}
    - {side: above, value: 20, expect: pass}
    - {side: below, value: 19.998, expect: fail}
    - {side: below, value: 20, expect: pass}
    - {side: one_of_many, id: rst_n-alone, item: rst_n, value: 20.002, expect: fail, note: "one input's delay 1.0001 ns"}
    - {side: one_of_many, id: q1-alone, item: "q[1]", value: 19.998, expect: fail, note: "one output's delay 0.9999 ns"}
signoff_driving_cell:
  judge: scarpshift.block.signoff.compare
  stated: "driving cell sg13g2_buf_4/X on every input (kit SYNTH_DRIVING_CELL / _PIN)"
  limit: sg13g2_buf_4/X
  step: null
  sides: [other]
  items: ["d[0]", "d[1]", "d[2]", "d[3]", hv_en, hv_in, pad_in, pad_io, rst_n]
  rows:
    - {side: other, value: sg13g2_buf_2/X, expect: fail}
    - {side: other, value: sg13g2_buf_8/X, expect: fail}
    - {side: other, value: sg13g2_buf_4/X, expect: pass}
    - {side: one_of_many, id: pad_in-alone, item: pad_in, value: sg13g2_buf_2/X, expect: fail}
signoff_setup_slack:
  judge: scarpshift.block.pnr.ok
  stated: "worst setup slack >= 0 at every sign-off corner of the kit (README: The block; pnr.ok)"
  limit: 0.0
  step: 0.001
  sides: [below]
  items: [nom_fast_1p32V_m40C, nom_slow_1p08V_125C, nom_typ_1p20V_25C, nom_fast_1p32V_m40C_alt,
          nom_slow_1p08V_125C_alt, nom_typ_1p20V_25C_alt, min_fast_1p32V_m40C_alt, min_slow_1p08V_125C_alt,
          min_typ_1p20V_25C_alt, max_fast_1p32V_m40C_alt, max_slow_1p08V_125C_alt, max_typ_1p20V_25C_alt]
  rows:
    - {side: below, value: -0.001, expect: fail}
    - {side: below, value: -0.0001, expect: fail}
    - {side: below, value: -0.000001, expect: fail, note: "1 fs short"}
    - {side: below, value: 0.0, expect: pass}
    - {side: one_of_many, id: nom_slow-alone, corner: nom_slow_1p08V_125C, value: -0.001, expect: fail,
       note: "the kit's slow corner alone 1 ps short"}
    - {side: one_of_many, id: nom_fast-alone, corner: nom_fast_1p32V_m40C, value: -0.001, expect: fail}
    - {side: one_of_many, id: max_slow_alt-alone, corner: max_slow_1p08V_125C_alt, value: -0.001, expect: fail,
       note: "an alternative corner alone"}
    - {side: inside, id: nom_slow-at-0, corner: nom_slow_1p08V_125C, value: 0.0, expect: pass}
signoff_hold_slack:
  judge: scarpshift.block.pnr.ok
  stated: "worst hold slack >= 0 at every sign-off corner of the kit (README: The block; pnr.ok)"
  limit: 0.0
  step: 0.001
  sides: [below]
  items: [nom_fast_1p32V_m40C, nom_slow_1p08V_125C, nom_typ_1p20V_25C, nom_fast_1p32V_m40C_alt,
          nom_slow_1p08V_125C_alt, nom_typ_1p20V_25C_alt, min_fast_1p32V_m40C_alt, min_slow_1p08V_125C_alt,
          min_typ_1p20V_25C_alt, max_fast_1p32V_m40C_alt, max_slow_1p08V_125C_alt, max_typ_1p20V_25C_alt]
  rows:
    - {side: below, value: -0.001, expect: fail}
    - {side: below, value: -0.0001, expect: fail}
    - {side: below, value: -0.000001, expect: fail, note: "1 fs short"}
    - {side: below, value: 0.0, expect: pass}
    - {side: one_of_many, id: nom_fast-alone, corner: nom_fast_1p32V_m40C, value: -0.001, expect: fail,
       note: "the kit's fast corner alone 1 ps short"}
    - {side: one_of_many, id: nom_typ-alone, corner: nom_typ_1p20V_25C, value: -0.001, expect: fail}
    - {side: one_of_many, id: min_fast_alt-alone, corner: min_fast_1p32V_m40C_alt, value: -0.001, expect: fail}
signoff_corners:
  judge: scarpshift.block.pnr.ok
  stated: "STA at each of the kit's 12 sign-off corners: STA_CORNERS (3) and the alternative openrcx set (9) (README: The block)"
  limit: 12
  step: 1
  sides: [below, above]
  rows:
    - {side: below, value: 11, drop: [nom_slow_1p08V_125C], expect: fail, note: "the kit's slow corner not run"}
    - {side: below, value: 11, id: alt-dropped, drop: [max_slow_1p08V_125C_alt], expect: fail}
    - {side: below, value: 12, expect: pass}
    - {side: above, value: 13, extra: [nom_typ_1p20V_25C], expect: fail, note: "a corner run twice"}
    - {side: above, value: 12, expect: pass}
    - {side: one_of_many, id: one-swapped, value: 12, drop: [nom_fast_1p32V_m40C], extra: [nom_typ_1p20V_25C],
       expect: fail, note: "12 runs, but fast missing and typ twice"}
pnr_violators:
  judge: scarpshift.block.pnr.ok
  stated: "a slew / capacitance / fanout violator fails `scarp block` unless the STA shows its reason (it goes with the three-state disable arcs out) (README: The block)"
  limit: 0
  step: 1
  sides: [above]
  items: [slew, capacitance, fanout]
  rows:
    - {side: above, value: 1, check: slew, expect: fail}
    - {side: above, value: 1, check: capacitance, expect: fail}
    - {side: above, value: 1, check: fanout, expect: fail}
    - {side: above, value: 0, check: slew, expect: pass}
    - {side: inside, id: explained-each, value: 0, check: capacitance, explained: 1, expect: pass,
       note: "a capacitance violator with its reason, beside the pad's slew"}
    - {side: inside, id: explained-fanout, value: 0, check: fanout, explained: 2, expect: pass}
    - {side: one_of_many, id: ss-alone, value: 1, check: slew, corner: nom_slow_1p08V_125C, expect: fail,
       note: "one unexplained slew violator at one corner of 12"}
    - {side: one_of_many, id: alt-fanout-alone, value: 1, check: fanout, corner: min_typ_1p20V_25C_alt, expect: fail}
block_row_cells:
  judge: scarpshift.block.pnr.ok
  stated: "every row cell of the library placed in the block (README: 26/26 row cells)"
  limit: 0
  step: 1
  sides: [above]
  rows:
    - {side: above, value: 1, expect: fail}
    - {side: above, value: 0, expect: pass}
block_drc_errors:
  judge: scarpshift.block.pnr.ok
  stated: "kit DRC of the merged block: 0 errors"
  limit: 0
  step: 1
  sides: [above]
  rows:
    - {side: above, value: 1, expect: fail}
    - {side: above, value: 0, expect: pass}
block_lvs:
  judge: scarpshift.block.pnr.ok
  stated: "kit LVS of the merged block: a match"
  limit: match
  step: null
  sides: [other]
  rows:
    - {side: other, value: mismatch, expect: fail}
    - {side: other, value: match, expect: pass}
