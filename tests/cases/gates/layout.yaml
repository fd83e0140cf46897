# origin: written for scarp-shift (issue 34). The layout family's gates, each at its limit:
# the kit DRC's count and one of its spacing rules, the kit LVS verdict (lvsdb circuit pairs,
# pin pairs, the log's agreement, contacts), netgen's verdict, the net check and the tie check
# of verify/netcheck.py, the LEF-vs-GDS check (views/lefcheck.py), the kit-equality XOR
# (verify/kitxor.py) and the abutment array's row fit (block/abutment.py).
# Judges: tests/gates_layout.py. Every row plants its input (a layout made with klayout.db, a
# copy of a built cell's GDS from build/gds, a planted .lyrdb / .lvsdb / run.log, a small SPICE
# netlist, a LEF text) and runs the project's own check on it (the kit's DRC, LVS and netgen
# where the gate is theirs). Values are absolute, in um unless said otherwise:
# - drc_count / lvs_pins / netcheck_labels / netgen_verdict: a count (items, broken pairs,
#   labels, planted differences);
# - drc_attempts: the kit DRC run (1st, 2nd, ...) that first leaves a report, the ones before
#   it crashing (a signal) or leaving none;
# - drc_spacing: the Metal1 gap (the other layers' gaps in `gaps`);
# - lvs_contacts / ties: the contacts left on one node or tie of a built cell;
# - netgen_w_*: the layout W of the nmos (the pmos's in `wp`) against the schematic's 0.74 um;
# - netcheck_*, tie_diffusion, welltap_regions, lef_*: a distance in um (gap, overlap, offset);
# - kitxor: the side of a square added on one layer to an exact kit copy (0: none added);
# - abutment_fit: how far a kit row's cells overhang the double-height row's width.
drc_count:
  judge: scarpshift.verify.drc.read_run
  stated: "verify/drc.py: violations are the items of the kit DRC's *_full.lyrdb; a cell passes with 0 (flow: drc_errors == 0)"
  limit: 0
  step: 1
  sides: [above]
  items: [M1.b, Gat.b, Act.b]
  rows:
    - {side: above, value: 0, expect: pass, per_rule: {M1.b: 0, Gat.b: 0, Act.b: 0}}
    - {side: above, value: 1, expect: fail, per_rule: {M1.b: 1, Gat.b: 0, Act.b: 0}}
    - {side: above, value: 2, expect: fail, per_rule: {M1.b: 2, Gat.b: 0, Act.b: 0}}
    - {side: above, value: 0, id: no-categories, expect: pass, per_rule: {}, note: "a report of no category at all: clean"}
    - {side: one_of_many, value: 1, expect: fail, per_rule: {M1.b: 0, Gat.b: 0, Act.b: 1}, note: "one marker of one rule, the other rules clean"}
    - {side: one_of_many, value: 1, id: gat, expect: fail, per_rule: {M1.b: 0, Gat.b: 1, Act.b: 0}}
    - {side: above, value: 0, id: flow-0, expect: pass, via: flow, per_rule: {M1.b: 0, Gat.b: 0, Act.b: 0}, note: "the count in the cell's record (flow.CellResult.ok), LVS and netgen matching"}
    - {side: above, value: 1, id: flow-1, expect: fail, via: flow, per_rule: {M1.b: 1, Gat.b: 0, Act.b: 0}}
    - {side: one_of_many, value: 1, id: flow-act, expect: fail, via: flow, per_rule: {M1.b: 0, Gat.b: 0, Act.b: 1}}
drc_attempts:
  judge: scarpshift.verify.drc.run_drc
  stated: "verify/drc.py DRC_ATTEMPTS = 3; README: a crash or missing report is retried, 3 runs at most"
  limit: 3
  step: 1
  sides: [above]
  rows:
    - {side: above, value: 1, id: first-run, expect: pass, before: crash}
    - {side: above, value: 3, id: crash-3, expect: pass, before: crash}
    - {side: above, value: 4, id: crash-4, expect: fail, before: crash}
    - {side: above, value: 3, id: noreport-3, expect: pass, before: no_report}
    - {side: above, value: 4, id: noreport-4, expect: fail, before: no_report}
drc_spacing:
  judge: scarpshift.verify.drc.run_drc
  stated: "kit rule M1.b = 0.18 um (sg13g2_tech_default.json; also Gat.b 0.18, Mn.b 0.21 for Metal2: M2.b in the report), judged by the kit DRC; the drawing grid is 0.005 um"
  limit: 0.18
  step: 0.005
  sides: [below]
  items: [Metal1, GatPoly, Metal2]
  rows:
    - {side: below, value: 0.175, expect: fail, gaps: {GatPoly: 0.18, Metal2: 0.21}}
    - {side: below, value: 0.18, expect: pass, gaps: {GatPoly: 0.18, Metal2: 0.21}}
    - {side: one_of_many, value: 0.18, id: gatpoly, expect: fail, gaps: {GatPoly: 0.175, Metal2: 0.21}, note: "GatPoly one grid step under Gat.b, the others at their rule"}
    - {side: one_of_many, value: 0.18, id: metal2, expect: fail, gaps: {GatPoly: 0.18, Metal2: 0.205}, note: "Metal2 one grid step under Mn.b, the others at their rule"}
lvs_contacts:
  judge: scarpshift.verify.lvs.run_cell_lvs
  stated: "kit LVS (run_lvs.py) on a copy of build/gds/scarp_tiehi.gds: a source/drain keeping one of its contacts matches, none is a mismatch"
  limit: 1
  step: 1
  sides: [below]
  items: [source/drain piece 1, source/drain piece 2]
  rows:
    - {side: below, value: 1, expect: pass, cell: scarp_tiehi, piece: 1}
    - {side: below, value: 0, expect: fail, cell: scarp_tiehi, piece: 1}
    - {side: one_of_many, value: 0, expect: fail, cell: scarp_tiehi, piece: 2, note: "another piece loses all its contacts, the rest intact"}
lvs_status:
  judge: scarpshift.verify.lvs.read_lvsdb
  stated: "verify/lvs.py: every circuit pair of the lvsdb cross-reference must be Match or MatchWithWarning"
  limit: match
  step: one status
  sides: [status]
  rows:
    - {side: status, value: match, expect: pass}
    - {side: status, value: warning, expect: pass}
    - {side: status, value: mismatch, expect: fail}
    - {side: status, value: nomatch, expect: fail}
    - {side: status, value: skipped, expect: fail}
    - {side: status, value: none, expect: fail, note: "a cross-reference of no circuit pair"}
lvs_pins:
  judge: scarpshift.verify.lvs.read_lvsdb
  stated: "verify/lvs.py pin_faults: each schematic pin of the top circuit pairs with a layout pin of the same name (case aside)"
  limit: 0
  step: 1
  sides: [renamed, missing]
  items: [A, Y, VDD, VSS]
  rows:
    - {side: renamed, value: 0, expect: pass, pin: A, layout_name: A}
    - {side: renamed, value: 0, id: case-only, expect: pass, pin: A, layout_name: a, note: "same name but for case: CDL names are case-insensitive"}
    - {side: renamed, value: 1, expect: fail, pin: A, layout_name: B}
    - {side: missing, value: 0, expect: pass, pin: A, drop: false}
    - {side: missing, value: 1, expect: fail, pin: A, drop: true}
    - {side: one_of_many, value: 1, id: vss, expect: fail, pin: VSS, layout_name: VSS2, note: "one supply pin paired with another name, the other three exact"}
    - {side: one_of_many, value: 1, id: y-missing, expect: fail, pin: Y, drop: true}
lvs_log:
  judge: scarpshift.verify.lvs.read_run
  stated: "verify/lvs.py: the lvsdb's verdict must agree with the log's ('Netlists match' without \"don't match\"), else an error, never a verdict"
  limit: agree
  step: one disagreement
  sides: [log]
  rows:
    - {side: log, value: match-match, expect: pass, lvsdb: match, log: match.log}
    - {side: log, value: match-mismatch, expect: fail, lvsdb: match, log: mismatch.log}
    - {side: log, value: mismatch-match, expect: fail, lvsdb: mismatch, log: match.log}
    - {side: log, value: mismatch-mismatch, expect: fail, lvsdb: mismatch, log: mismatch.log}
    - {side: log, value: match-none, expect: fail, lvsdb: match, log: null, note: "a log without a summary line"}
netgen_verdict:
  judge: scarpshift.verify.netgen.compare
  stated: "verify/netgen.py: netgen's report says 'Circuits match uniquely.', not 'Netlists do not match', and no property errors"
  limit: 0
  step: 1
  sides: [above]
  rows:
    - {side: above, value: 0, expect: pass}
    - {side: above, value: 1, id: no-nmos, expect: fail, drop: X0}
    - {side: above, value: 1, id: gate-on-y, expect: fail, rewire: {X0: "Y Y VSS VSS"}}
    - {side: above, value: 1, id: no-port-a, expect: fail, ports: "VSS VDD Y"}
    - {side: above, value: 0, id: two-levels, expect: pass, top: scarp_gbuf2, layout: scarp_gbuf2.spice}
    - {side: above, value: 1, id: sub-flattened, expect: fail, top: scarp_gbuf2, layout: scarp_gbuf2_split.spice, note: "a subcircuit that matches only flattened: 'Netlists do not match' before the final 'Circuits match uniquely.'"}
netgen_w_wide:
  judge: scarpshift.verify.netgen.compare
  stated: "kit netgen setup: tolerance {w 0.01}, of the pair's mean: 0.7474 um is the widest W (0.1 nm steps) matching the schematic's 0.74"
  limit: 0.7474
  step: 0.0001
  sides: [above]
  items: [X0 nmos, X1 pmos]
  rows:
    - {side: above, value: 0.7474, expect: pass}
    - {side: above, value: 0.7475, expect: fail}
    - {side: above, value: 0.745, id: grid, expect: pass, note: "one drawing grid step wider"}
    - {side: above, value: 0.75, id: grid2, expect: fail, note: "two drawing grid steps wider"}
    - {side: one_of_many, value: 0.74, expect: fail, wp: 1.1313, note: "the pmos 1.1313 um for 1.12 (one step past), the nmos exact"}
    - {side: inside, value: 0.74, expect: pass, wp: 1.1312}
netgen_w_narrow:
  judge: scarpshift.verify.netgen.compare
  stated: "kit netgen setup: tolerance {w 0.01}, of the pair's mean: 0.7327 um is the narrowest W (0.1 nm steps) matching 0.74"
  limit: 0.7327
  step: 0.0001
  sides: [below]
  items: [X0 nmos, X1 pmos]
  rows:
    - {side: below, value: 0.7327, expect: pass}
    - {side: below, value: 0.7326, expect: fail}
    - {side: one_of_many, value: 0.74, expect: fail, wp: 1.1088, note: "the pmos 1.1088 um for 1.12 (one step past), the nmos exact"}
    - {side: inside, value: 0.74, expect: pass, wp: 1.1089}
netcheck_split:
  judge: scarpshift.verify.netcheck.check
  stated: "verify/netcheck.py: each pin is one net (except must_join pins): rail halves touching are one net, 1 nm apart two"
  limit: 0.0
  step: 0.001
  sides: [above]
  items: [VDD, VSS]
  rows:
    - {side: above, value: 0.0, expect: pass, pin: VSS}
    - {side: above, value: 0.001, expect: fail, pin: VSS}
    - {side: one_of_many, value: 0.001, expect: fail, pin: VDD, note: "VDD split, VSS whole"}
    - {side: inside, value: 0.001, id: must-join, expect: pass, pin: VSS, must_join: [VSS], note: "a must_join pin may be split"}
netcheck_labels:
  judge: scarpshift.verify.netcheck.check
  stated: "verify/netcheck.py: every schematic pin is a labelled net, no label names a net the schematic lacks (a label on its metal's edge labels it)"
  limit: 0
  step: 1
  sides: [off_metal, extra]
  items: [VDD, VSS]
  rows:
    - {side: off_metal, value: 0, expect: pass, pin: VSS, label_off: 0.0}
    - {side: off_metal, value: 1, expect: fail, pin: VSS, label_off: 0.001, note: "the only VSS label 1 nm off its rail's edge"}
    - {side: off_metal, value: 1, id: must-join, expect: fail, pin: VSS, label_off: 0.001, must_join: [VSS], note: "a must_join pin must still be present"}
    - {side: extra, value: 0, expect: pass, extra: 0}
    - {side: extra, value: 1, expect: fail, extra: 1}
    - {side: one_of_many, value: 1, expect: fail, pin: VDD, label_off: 0.001, note: "the VDD label off its rail, VSS on its edge"}
netcheck_fet:
  judge: scarpshift.verify.netcheck.check
  stated: "verify/netcheck.py: no transistor (GatPoly over Activ) in a cell without devices"
  limit: 0.0
  step: 0.001
  sides: [above]
  rows:
    - {side: above, value: 0.0, expect: pass, note: "GatPoly abutting the Activ"}
    - {side: above, value: 0.001, expect: fail}
ties:
  judge: scarpshift.verify.lvs.run_cell_lvs
  stated: "verify/netcheck.py tie_faults, run by the cell's LVS step: every tie joins its rail through its own contacts (a cell with devices: a well tie has a contact); one contact is enough"
  limit: 1
  step: 1
  sides: [below]
  items: [lower substrate tie, well tie, upper substrate tie]
  rows:
    - {side: below, value: 1, expect: pass, cell: scarp_tapdh, tie: 0}
    - {side: below, value: 0, expect: fail, cell: scarp_tapdh, tie: 0}
    - {side: below, value: 0, id: tap-sub-0-tiecheck, expect: fail, cell: scarp_tapdh, tie: 0, via: tie_check}
    - {side: below, value: 1, id: tap-well-1, expect: pass, cell: scarp_tapdh, tie: 2}
    - {side: below, value: 0, id: tap-well-0, expect: fail, cell: scarp_tapdh, tie: 2}
    - {side: below, value: 0, id: tap-well-0-tiecheck, expect: fail, cell: scarp_tapdh, tie: 2, via: tie_check}
    - {side: below, value: 1, id: tiehi-sub-1, expect: pass, cell: scarp_tiehi, tie: 1, note: "a cell with devices: the kit LVS, and the tie check beside it"}
    - {side: below, value: 0, id: tiehi-sub-0, expect: fail, cell: scarp_tiehi, tie: 1, note: "the kit LVS matches (one substrate): the tie check fails it"}
    - {side: below, value: 1, id: tiehi-well-1, expect: pass, cell: scarp_tiehi, tie: 2}
    - {side: below, value: 0, id: tiehi-well-0, expect: fail, cell: scarp_tiehi, tie: 2}
    - {side: below, value: 1, id: tiehi-well-1-tiecheck, expect: pass, cell: scarp_tiehi, tie: 2, via: tie_check}
    - {side: below, value: 0, id: tiehi-well-0-tiecheck, expect: fail, cell: scarp_tiehi, tie: 2, via: tie_check, note: "the well tie without a contact (the kit LVS fails this one too)"}
    - {side: one_of_many, value: 0, expect: fail, cell: scarp_tapdh, tie: 1, note: "the upper substrate tie cut, the other two intact"}
    - {side: one_of_many, value: 0, id: upper-tiecheck, expect: fail, cell: scarp_tapdh, tie: 1, via: tie_check}
    - {side: inside, value: 1, expect: pass, cell: scarp_tapdh, tie: all, note: "every tie down to one contact"}
    - {side: inside, value: 1, id: all-tiecheck, expect: pass, cell: scarp_tapdh, tie: all, via: tie_check}
tie_diffusion:
  judge: scarpshift.verify.lvs.run_cell_lvs
  stated: "verify/netcheck.py tie_faults, run by the cell's LVS step: a cell without devices has no diffusion but ties (Activ in pSD outside NWell, outside pSD in NWell, neither under GatPoly)"
  limit: 0.0
  step: 0.001
  sides: [psd_short, poly_over]
  rows:
    - {side: psd_short, value: 0.0, expect: pass, note: "pSD edge on the substrate tie's edge"}
    - {side: psd_short, value: 0.001, expect: fail, note: "pSD 1 nm short: that sliver is n+ in the substrate"}
    - {side: psd_short, value: 0.001, id: psd-tiecheck, expect: fail, via: tie_check}
    - {side: poly_over, value: 0.0, expect: pass, note: "GatPoly abutting the tie"}
    - {side: poly_over, value: 0.001, expect: fail, note: "the net check fails it too (a transistor)"}
    - {side: poly_over, value: 0.001, id: poly-tiecheck, expect: fail, via: tie_check}
welltap_regions:
  judge: scarpshift.verify.lvs.run_cell_lvs
  stated: "verify/netcheck.py tie_faults, run by the cell's LVS step: a well-tap cell ties every NWell region and every substrate region inside its boundary"
  limit: 0.0
  step: 0.001
  sides: [nwell_island, substrate_island]
  items: [NWell, lower substrate, upper substrate]
  rows:
    - {side: nwell_island, value: 0.0, expect: pass, note: "an NWell box touching the tied NWell: one region"}
    - {side: nwell_island, value: 0.001, expect: fail, note: "1 nm apart: an untied NWell island"}
    - {side: nwell_island, value: 0.001, id: nwell-tiecheck, expect: fail, via: tie_check}
    - {side: substrate_island, value: 0.0, expect: pass, note: "a hole in the NWell open to the lower substrate region"}
    - {side: substrate_island, value: 0.001, expect: fail, note: "closed by 1 nm of NWell: an untied substrate island"}
    - {side: substrate_island, value: 0.001, id: substrate-tiecheck, expect: fail, via: tie_check}
    - {side: one_of_many, value: 0.0, expect: fail, cut_tie: 1, note: "the upper substrate region's tie cut off, the NWell and the lower region tied"}
    - {side: one_of_many, value: 0.0, id: upper-region-tiecheck, expect: fail, cut_tie: 1, via: tie_check}
lef_pin:
  judge: scarpshift.views.lefcheck.check
  stated: "views/lefcheck.py: every pin RECT lies on drawn metal of the net carrying the pin's label"
  limit: 0.0
  step: 0.001
  sides: [left, right, down, up, net]
  items: [A Metal1, Y Metal1, Y Metal2, second macro]
  rows:
    - {side: left, value: 0.0, expect: pass, pin: A}
    - {side: left, value: 0.001, expect: fail, pin: A}
    - {side: right, value: 0.0, expect: pass, pin: A}
    - {side: right, value: 0.001, expect: fail, pin: A}
    - {side: down, value: 0.0, expect: pass, pin: A}
    - {side: down, value: 0.001, expect: fail, pin: A}
    - {side: up, value: 0.0, expect: pass, pin: A}
    - {side: up, value: 0.001, expect: fail, pin: A}
    - {side: net, value: own, expect: pass, pin: A}
    - {side: net, value: other, expect: fail, pin: A, note: "A has a RECT on Y's Metal1 shape beside its own"}
    - {side: one_of_many, value: 0.001, id: y-metal2, expect: fail, pin: Y, layer: Metal2, grow: right, note: "Y's Metal2 RECT 1 nm past its shape, its Metal1 RECT and pin A exact"}
    - {side: one_of_many, value: 0.001, id: second-macro, expect: fail, pin: A, macro: 1, grow: up, note: "the second of two macros off, the first exact"}
lef_obs:
  judge: scarpshift.views.lefcheck.check
  stated: "views/lefcheck.py (issue 34): every drawn metal and via cut inside the boundary lies under a PIN or OBS RECT of its layer (value: how far the RECT falls short of its metal)"
  limit: 0.0
  step: 0.001
  sides: [left, right, down, up]
  items: [Metal1, Via1]
  rows:
    - {side: left, value: 0.0, expect: pass}
    - {side: left, value: 0.001, expect: fail, note: "the OBS RECT 1 nm short of its metal"}
    - {side: right, value: 0.0, expect: pass}
    - {side: right, value: 0.001, expect: fail}
    - {side: down, value: 0.0, expect: pass}
    - {side: down, value: 0.001, expect: fail}
    - {side: up, value: 0.0, expect: pass}
    - {side: up, value: 0.001, expect: fail}
    - {side: inside, value: -0.001, expect: pass, grow: all, note: "an OBS RECT 1 nm larger all round covers"}
    - {side: left, value: 0.001, id: pin-short, expect: fail, of: pin, note: "pin A's RECT 1 nm short of its metal: a rim no RECT tells the router of"}
    - {side: up, value: 0.001, id: pin-short, expect: fail, of: pin}
    - {side: one_of_many, value: 0.001, expect: fail, layer: Via1, grow: left, note: "the Via1 cut's OBS 1 nm short, the Metal1 OBS exact"}
    - {side: one_of_many, value: none, id: dropped, expect: fail, layer: Metal1, grow: drop, note: "the Metal1 OBS left out"}
lef_size_width:
  judge: scarpshift.views.lefcheck.check
  stated: "views/lefcheck.py: SIZE is the prBoundary (2.88 x 7.56 um here), to 1e-6 um"
  limit: 2.88
  step: 0.001
  sides: [above, below]
  rows:
    - {side: above, value: 2.881, expect: fail}
    - {side: above, value: 2.88, expect: pass}
    - {side: below, value: 2.879, expect: fail}
    - {side: below, value: 2.88, expect: pass}
lef_size_height:
  judge: scarpshift.views.lefcheck.check
  stated: "views/lefcheck.py: SIZE is the prBoundary (2.88 x 7.56 um here), to 1e-6 um"
  limit: 7.56
  step: 0.001
  sides: [above, below]
  rows:
    - {side: above, value: 7.561, expect: fail}
    - {side: above, value: 7.56, expect: pass}
    - {side: below, value: 7.559, expect: fail}
    - {side: below, value: 7.56, expect: pass}
lef_origin:
  judge: scarpshift.views.lefcheck.check
  stated: "views/lefcheck.py: the prBoundary and the LEF ORIGIN both at 0 0"
  limit: 0.0
  step: 0.001
  sides: [boundary_x, boundary_y, origin_x, origin_y]
  rows:
    - {side: boundary_x, value: 0.0, expect: pass}
    - {side: boundary_x, value: 0.001, expect: fail}
    - {side: boundary_x, value: -0.001, id: neg, expect: fail}
    - {side: boundary_y, value: 0.0, expect: pass}
    - {side: boundary_y, value: 0.001, expect: fail}
    - {side: origin_x, value: 0.0, expect: pass}
    - {side: origin_x, value: 0.001, expect: fail}
    - {side: origin_y, value: 0.0, expect: pass}
    - {side: origin_y, value: 0.001, expect: fail}
    - {side: origin_y, value: -0.001, id: neg, expect: fail}
kitxor:
  judge: scarpshift.verify.kitxor.compare
  stated: "verify/kitxor.py: a cell equal to a kit cell (every XOR of Activ, GatPoly, Metal1 empty) in any orientation, or a row of it, fails; any difference passes"
  limit: 0.001
  step: 0.001
  sides: [Activ, GatPoly, Metal1]
  items: [R0, R90, R180, R270, MR0, MR90, MR180, MR270, lower row, upper row]
  rows:
    - {side: Activ, value: 0.0, expect: fail}
    - {side: Activ, value: 0.001, expect: pass}
    - {side: GatPoly, value: 0.0, expect: fail}
    - {side: GatPoly, value: 0.001, expect: pass}
    - {side: Metal1, value: 0.0, expect: fail}
    - {side: Metal1, value: 0.001, expect: pass}
    - {side: inside, value: 0.005, id: grid, expect: pass, layer: Metal1, note: "one drawing grid step square"}
    - {side: one_of_many, value: 0.0, id: r90, expect: fail, orient: [1, false]}
    - {side: one_of_many, value: 0.0, id: r180, expect: fail, orient: [2, false]}
    - {side: one_of_many, value: 0.0, id: r270, expect: fail, orient: [3, false]}
    - {side: one_of_many, value: 0.0, id: mr0, expect: fail, orient: [0, true]}
    - {side: one_of_many, value: 0.0, id: mr90, expect: fail, orient: [1, true]}
    - {side: one_of_many, value: 0.0, id: mr180, expect: fail, orient: [2, true]}
    - {side: one_of_many, value: 0.0, id: mr270, expect: fail, orient: [3, true]}
    - {side: inside, value: 0.001, id: mr180-diff, expect: pass, layer: GatPoly, orient: [2, true]}
    - {side: one_of_many, value: 0.0, id: lower-row, expect: fail, row: lower, note: "a double-height cell whose lower row is the kit cell, the upper row not"}
    - {side: one_of_many, value: 0.0, id: upper-row, expect: fail, row: upper}
    - {side: inside, value: 0.001, id: upper-row-diff, expect: pass, layer: Activ, row: upper}
abutment_fit:
  judge: scarpshift.block.abutment.build
  stated: "block/abutment.py: a kit cell of the rows above and below is placed while it ends within the double-height row's width, else left out (fill_1 squares the row off)"
  limit: 0.0
  step: 0.48
  sides: [above]
  items: [below, above]
  rows:
    - {side: above, value: 0.0, expect: pass, below: [sg13g2_nand2_1, sg13g2_inv_1], above: [sg13g2_inv_1]}
    - {side: above, value: 0.48, expect: fail, below: [sg13g2_nand2_1, sg13g2_inv_2], above: [sg13g2_inv_1]}
    - {side: one_of_many, value: 0.48, expect: fail, below: [sg13g2_nand2_1, sg13g2_inv_1], above: [sg13g2_inv_2, sg13g2_inv_2], note: "the row above overhangs by one site, the row below is flush"}
