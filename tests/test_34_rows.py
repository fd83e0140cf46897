"""Level 3: the two-row placer (layout/rows.py), the framed PNG and the area report."""
from pathlib import Path

import pytest

from scarpshift.layout import rows
from scarpshift.layout.draw import Canvas, new_layout
from scarpshift.verify.netlist import Device
from scarpshift.views.png import picture_size


def _dev(name, d, g, s, b, model, w="500n", ng="1", l="130n"):
    return Device(name, [d, g, s, b], model, {"w": w, "l": l, "ng": ng})


NAND = [  # series nMOS stack and parallel pMOS: one chain each side, no break
    _dev("MN1", "Y", "A", "M", "VSS", "sg13_lv_nmos"),
    _dev("MN2", "M", "B", "VSS", "VSS", "sg13_lv_nmos"),
    _dev("MP1", "Y", "A", "VDD", "VDD", "sg13_lv_pmos", w="750n"),
    _dev("MP2", "Y", "B", "VDD", "VDD", "sg13_lv_pmos", w="750n"),
]


def test_series_and_parallel_devices_share_diffusion():
    pairs = rows.pairs_of(rows.devices_of(NAND))
    rp, _ = rows.best_row(pairs)
    assert rp.gates == 2 and None not in rp.ng and None not in rp.pg
    assert rp.nd[1] == "M" and set(rp.nd) == {"Y", "M", "VSS"}
    assert rp.pd[1] == "Y" and rp.pd[0] == rp.pd[2] == "VDD"


def test_nand_is_drawn_in_one_row_of_two_gates():
    cv = Canvas(new_layout(), "t")
    meta = rows.place_and_route(cv, NAND, ["A", "B", "Y"])
    assert [len(r[1]) for r in meta["rows_plan"]] in ([2, 0], [0, 2])


def test_pmos_in_a_well_of_its_own_is_refused():
    bad = NAND + [_dev("MPX", "Y", "A", "VDD2", "VDD2", "sg13_lv_pmos")]
    with pytest.raises(rows.PlaceError, match="MPX: body VDD2"):
        rows.devices_of(bad)


def test_wide_device_is_folded_into_fingers_of_the_same_total_width():
    wide = [_dev("MN1", "Y", "A", "VSS", "VSS", "sg13_lv_nmos", w="3u"),
            _dev("MP1", "Y", "A", "VDD", "VDD", "sg13_lv_pmos")]
    meta = rows.place_and_route(Canvas(new_layout(), "t"), wide, ["A", "Y"])
    plan = next(r for r in meta["rows_plan"] if "MN1" in r[1])
    n = plan[1].count("MN1")
    assert n > 1 and abs(meta["folded"]["MN1"][1] * n - 3.0) < 1e-6


def test_fold_refuses_a_row_too_narrow_for_one_contact():
    d = rows.devices_of([_dev("MN1", "Y", "A", "VSS", "VSS", "sg13_lv_nmos", w="3u")])[0]
    with pytest.raises(rows.PlaceError, match="MN1: 3.000 um cannot be folded"):
        rows.fold(d, 0.2)


def test_picture_is_framed_on_the_cell():
    w, h = picture_size(126.0, 7.56, 1200)
    assert w == 1200 and h == max(60, round(1200 * 7.56 / 126))
    w, h = picture_size(2.88, 7.56, 600)
    assert h == 600 and w == round(600 * 2.88 / 7.56)
    with pytest.raises(ValueError):
        picture_size(0, 7.56, 600)


def test_area_report_refuses_a_cell_without_boundary(tmp_path):
    import klayout.db as kdb
    from scarpshift import cells
    from scarpshift.views.area import measure
    ly = kdb.Layout()
    c = ly.create_cell("t")
    c.shapes(ly.layer(1, 0)).insert(kdb.Box(0, 0, 100, 100))
    p = tmp_path / "t.gds"
    ly.write(str(p))
    with pytest.raises(cells.CellError, match="no prBoundary"):
        measure(p, "t")


def test_supply_on_the_far_rail_is_refused():
    # nMOS source on VDD would otherwise be drawn to the VSS rail: refuse it
    bad = [_dev("MN1", "Y", "A", "VDD", "VSS", "sg13_lv_nmos"),
           _dev("MP1", "Y", "A", "VDD", "VDD", "sg13_lv_pmos")]
    with pytest.raises(rows.PlaceError, match="VDD on a nMOS diffusion"):
        rows.place_and_route(Canvas(new_layout(), "t"), bad, ["A", "Y"])


def test_row_cells_abut_kit_cells_and_each_other_drc_clean(tmp_path):
    from scarpshift.block.abutment import build
    from scarpshift.verify import drc
    root = Path(__file__).resolve().parents[1]
    gds = build(root / "tests" / "cases" / "abutment_rows.yaml", tmp_path / "scarp_abut_rows.gds", "scarp_abut_rows")
    r = drc.run_drc(gds, "scarp_abut_rows", tmp_path / "drc")
    assert r.errors == 0, f"abutment DRC: {r.by_rule}"


HV = dict(l="450n")
ISLAND = [  # MNB-like VDD-gated nMOS and an hv inverter, every pMOS on VDDH
    _dev("MNB", "Q", "VDD", "A", "VSS", "sg13_hv_nmos", w="1u", **HV),
    _dev("MPB", "Q", "X", "VDDH", "VDDH", "sg13_hv_pmos", w="300n", **HV),
    _dev("MNO", "X", "Q", "VSS", "VSS", "sg13_hv_nmos", w="600n", **HV),
    _dev("MPO", "X", "Q", "VDDH", "VDDH", "sg13_hv_pmos", w="600n", **HV),
]


def test_pmos_on_two_nets_other_than_vdd_are_refused():
    bad = ISLAND + [_dev("MPX", "X", "A", "VDD2", "VDD2", "sg13_hv_pmos", **HV)]
    with pytest.raises(rows.PlaceError, match="one NWell per cell"):
        rows.devices_of(bad)


def test_gate_tied_to_vdd_above_a_pmos_is_refused():
    bad = [_dev("MN1", "Y", "VDD", "A", "VSS", "sg13_hv_nmos", **HV),
           _dev("MP1", "Y", "VDD", "VDD", "VDD", "sg13_hv_pmos", **HV),
           _dev("MN2", "A", "Y", "VSS", "VSS", "sg13_hv_nmos", **HV),
           _dev("MP2", "A", "Y", "VDD", "VDD", "sg13_hv_pmos", **HV)]
    with pytest.raises(rows.PlaceError, match="MP1: gate tied to VDD with a device"):
        rows.place_and_route(Canvas(new_layout(), "t"), bad, ["A", "Y"])


def test_well_island_cell_keeps_nw_b1_and_joins_its_strap(tmp_path):
    import klayout.db as kdb
    from scarpshift import tech
    from scarpshift.layout.straps import check_straps
    from scarpshift.tech import rule
    cv = Canvas(new_layout(), "t")
    meta = rows.place_and_route(cv, ISLAND, ["A", "X"])
    assert meta["well"] == "VDDH" and "VDDH" in meta["straps"]
    ly, c = cv.ly, cv.cell
    nw = kdb.Region(c.begin_shapes_rec(ly.layer(*tech.layer("NWell")))).merged()
    assert nw.count() == 1
    edge = (tech.kit_nwell_edge()[1] + rule("NW_b1")) / tech.DBU
    b = nw.bbox()
    assert b.left >= edge - 1 and b.right <= meta["width"] / tech.DBU - edge + 1
    # no VDD rail tie: no Activ under the middle rail
    r = tech.row()
    mid = kdb.Box(0, round((r.height - r.rail_w / 2) / tech.DBU), round(meta["width"] / tech.DBU),
                  round((r.height + r.rail_w / 2) / tech.DBU))
    act = kdb.Region(c.begin_shapes_rec(ly.layer(*tech.layer("Activ"))))
    assert (act & kdb.Region(mid)).is_empty()
    # ThickGateOx half of TGO.e from the top and bottom edges: hv cells stacked in
    # mirrored rows keep TGO.e between them (the block once found 0.84 um)
    tgo = kdb.Region(c.begin_shapes_rec(ly.layer(*tech.layer("ThickGateOx")))).bbox()
    half = rule("TGO_e") / 2 / tech.DBU
    assert tgo.bottom >= half - 1 and tgo.top <= r.dh / tech.DBU - half + 1
    p = tmp_path / "t.gds"
    ly.write(str(p))
    assert check_straps(p, "t", ["VDDH"]) == []
    assert check_straps(p, "t", []) != []   # the same check fails on a cell it does not describe


# --- several wells (layout/wells.py)
TWO_WELLS = [  # an inverter in the VDD well and a pMOS whose body is its own source (net Z)
    _dev("MN1", "Y", "A", "VSS", "VSS", "sg13_lv_nmos"),
    _dev("MP1", "Y", "A", "VDD", "VDD", "sg13_lv_pmos"),
    _dev("MPZ", "Y", "B", "Z", "Z", "sg13_lv_pmos"),
]


def _wells_parts():
    from scarpshift.layout import wells
    ds = [rows.Dev(d.name, "pmos" in d.model, d.nodes[0], d.nodes[1], d.nodes[2], 1, 0.5, 0.13)
          for d in TWO_WELLS]
    wl = wells.well_map(ds, {d.name: d.nodes[3] for d in TWO_WELLS})
    return wells, ds, wl, rows.Geo(0.13)


def test_pmos_of_two_wells_side_by_side_are_charged_and_a_gap_stretches():
    wells, ds, wl, geo = _wells_parts()
    by = {d.name: d for d in ds}
    mp1, mpz, mn1 = (rows.Pair(by[n].g, None if by[n].pmos else by[n], by[n] if by[n].pmos else None)
                     for n in ("MP1", "MPZ", "MN1"))
    # the break between the wells (slot 1) is taken by the other row's nMOS: no stretch
    close = [[["P", mp1, False, False], ["P", mpz, False, False], ["T", "Z"]], [["E"], ["P", mn1, False, False]]]
    _, _, lg = wells.evaluate(close, wl, geo, 0.13, geo.site)
    assert lg.penalty > 0.5
    apart = [[["P", mp1, False, False], ["P", mpz, False, False], ["T", "Z"]], [["P", mn1, False, False]]]
    _, rps, lg = wells.evaluate(apart, wl, geo, 0.13, geo.site)
    assert lg.penalty == 0
    from scarpshift.tech import rule
    a, b = lg.islands["Z"]
    x_mp1 = lg.xs[2]                 # MP1's right diffusion column
    assert a - (x_mp1 + geo.half_act + rule("NW_c")) >= rule("NW_b1") - 1e-9


def test_island_without_its_tie_is_charged():
    wells, ds, wl, geo = _wells_parts()
    pairs = {p.p.name if p.p else p.n.name: p for p in wells.pairs_by_gate(ds)}
    st = [[["P", pairs["MP1"], False, False], ["E"], ["E"], ["E"], ["E"], ["E"], ["P", pairs["MPZ"], False, False]], []]
    assert wells.evaluate(st, wl, geo, 0.13, geo.site)[2].penalty > 0


def test_stored_placement_must_name_every_device_once():
    wells, ds, wl, _ = _wells_parts()
    with pytest.raises(rows.PlaceError, match=r"devices missing \['MPZ'\]"):
        wells.from_data([["MN1|MP1", "tie Z"], []], ds, wl, "placement.yaml")
    with pytest.raises(rows.PlaceError, match="no pMOS"):
        wells.from_data([["MN1|MN1"], []], ds, wl, "placement.yaml")


def test_two_wells_drawn_with_a_stored_placement():
    cv = Canvas(new_layout(), "t")
    data = [["MN1|MP1", "gap", "-|MPZ", "tie Z"], []]
    meta = rows.place_and_route(cv, TWO_WELLS, ["A", "B", "Y", "Z"], placement=(data, "t.yaml"))
    a, b = meta["wells"]["Z"]
    assert meta["wells"]["VDD"] is None and a < b <= meta["width"]
    with pytest.raises(rows.PlaceError, match="t.yaml: not a legal placement"):
        rows.place_and_route(Canvas(new_layout(), "u"), TWO_WELLS, ["A", "B", "Y", "Z"],
                             placement=([["-|MP1", "-|MPZ", "tie Z"], ["gap", "MN1|-"]], "t.yaml"))


def test_devices_of_a_gate_swap_fault_keep_gate_lines_of_their_own():
    wells, ds, wl, _ = _wells_parts()
    paired = wells.pairs_by_gate(ds)
    assert any(p.n and p.p and p.n.name == "MN1" for p in paired)
    alone = wells.pairs_by_gate(ds, alone={"MN1"})
    assert not any(p.n and p.p and "MN1" in (p.n.name, p.p.name) for p in alone)
    st = wells.from_data([["MN1|MP1", "gap", "-|MPZ", "tie Z"], []], ds, wl, "p.yaml", alone={"MN1"})
    assert [it[1].n and it[1].n.name for it in st[0][:2]] == ["MN1", None]


# --- a device's fingers joined inside the device (join_fingers)
JOIN = TWO_WELLS + [  # MNQ: four fingers between two signal nets, its gate line shared with MPZ
    _dev("MNQ", "P", "B", "Q", "VSS", "sg13_lv_nmos", w="3.2u", ng="4"),
    _dev("MNR", "Q", "A", "VSS", "VSS", "sg13_lv_nmos"),
]
JOIN_ROWS = [["MN1|MP1", "gap", "MNQ|MPZ", "tie Z", "gap", "MNR|-"], []]


def test_joined_fingers_are_one_terminal_per_net_drc_and_lvs_clean(tmp_path):
    from scarpshift.verify import drc, lvs
    pins = ["A", "B", "Y", "Z", "P"]
    apart = rows.place_and_route(Canvas(new_layout(), "t"), JOIN, pins, placement=(JOIN_ROWS, "t.yaml"))
    cv = Canvas(new_layout(), "t")
    joined = rows.place_and_route(cv, JOIN, pins, placement=(JOIN_ROWS, "t.yaml"), join=True)
    # MNQ's columns Q P Q P Q and its four gate fingers (one line with MPZ's gate)
    assert (apart["terminals"]["P"], apart["terminals"]["Q"], apart["terminals"]["B"]) == (2, 4, 4)
    assert (joined["terminals"]["P"], joined["terminals"]["Q"], joined["terminals"]["B"]) == (1, 2, 1)
    assert len(joined["devices"]["MNQ"]["G"]["contacts"]) == 4   # a planted fault can still cut the gate
    gds = tmp_path / "t.gds"
    cv.ly.write(str(gds))
    r = drc.run_drc(gds, "t", tmp_path / "drc")
    assert r.errors == 0, r.by_rule
    cdl = tmp_path / "t.cdl"
    cdl.write_text(".SUBCKT t A B Y Z P VDD VSS\n"
                   "MN1 Y A VSS VSS sg13_lv_nmos m=1 w=0.5u l=0.13u ng=1\n"
                   "MP1 Y A VDD VDD sg13_lv_pmos m=1 w=0.5u l=0.13u ng=1\n"
                   "MPZ Y B Z Z sg13_lv_pmos m=1 w=0.5u l=0.13u ng=1\n"
                   "MNQ P B Q VSS sg13_lv_nmos m=1 w=3.2u l=0.13u ng=4\n"
                   "MNR Q A VSS VSS sg13_lv_nmos m=1 w=0.5u l=0.13u ng=1\n.ENDS\n")
    res = lvs.run_lvs(gds, cdl, "t", tmp_path / "lvs")
    assert res.match, res.detail
    with pytest.raises(rows.PlaceError, match="several wells only"):
        rows.place_and_route(Canvas(new_layout(), "u"), NAND, ["A", "B", "Y"], join=True)


def _one_device_row(w, nf, nets=("Q", "P")):
    d = rows.Dev("MNQ", False, nets[1], "B", nets[0], nf, w, 0.13)
    rp = rows.RowPlan()
    rp.ng, rp.pg = [d] * nf, [None] * nf
    rp.nd = [nets[0] if k % 2 == 0 else nets[1] for k in range(nf + 1)]
    rp.pd = [None] * (nf + 1)
    return rp


def test_join_plan_bars_both_nets_and_keeps_other_columns_off_them():
    geo = rows.Geo(0.13)
    grid = [round(geo.y_g + j * geo.ystep, 4) for j in range(-10, 10)]
    plan = rows._join_plan(_one_device_row(0.8, 4), geo, grid, "n", {"Q": 3, "P": 2}, [], False)
    assert sorted((n, L, a, b) for n, L, a, b in plan["bars"]) == [("P", "out", 1, 3), ("Q", "in", 0, 4)]
    assert plan["blocked"] == {1: {"in"}, 2: {"out"}, 3: {"in"}}
    g = plan["group"]
    assert g[0] == g[2] == g[4] and g[1] == g[3] and g[0] != g[1]
    # a column under another net's bar keeps its contact M1.b and an endcap off that bar
    from scarpshift.tech import rule
    c0, c1 = rows._cont_range(geo, False, "P", 0.8)
    _, c1b, _, zhi = rows._join_clip(geo, False, c0, c1, {"in"})
    lv = rows._join_levels(geo, False)
    assert zhi <= lv["in"][0] - rule("M1_b") + 1e-9 and c1b <= zhi - rule("M1_c1") + 1e-9


def test_join_plan_narrow_fingers_join_one_net_only():
    geo = rows.Geo(0.13)
    grid = [round(geo.y_g + j * geo.ystep, 4) for j in range(-10, 10)]
    # 0.5 um fingers leave no contact room beside two bars: only the net with more columns
    plan = rows._join_plan(_one_device_row(0.5, 4), geo, grid, "n", {"Q": 3, "P": 2}, [], False)
    assert [(n, L) for n, L, _, _ in plan["bars"]] == [("Q", "in")]
    # a net on the side's rail is joined by the rail: the other net alone gets a bar
    plan = rows._join_plan(_one_device_row(0.8, 4, ("VSS", "P")), geo, grid, "n", {"VSS": 3, "P": 2}, [], False)
    assert [(n, L) for n, L, _, _ in plan["bars"]] == [("P", "in")]


def test_vdd_well_sliver_without_tie_or_device_is_left_out():
    """An island near the cell edge leaves a piece of the VDD well beyond it, wide enough to
    keep (NW.a) but too narrow for a rail tie: it would float (seen on the dense receiver,
    a '$ **FLOATING' well node in its extracted netlist)."""
    import klayout.db as kdb
    from scarpshift import tech
    from scarpshift.layout import wells
    cv = Canvas(new_layout(), "t")
    w = 9.6
    isl = (4.0, round(w - 2 * tech.rule("NW_e") - tech.rule("NW_b1") + 0.02, 3))   # sliver 0.70 um incl. overhang
    wells.draw_wells(cv, wells.Legal([], w, 0.0, {"Z": isl}, []), [], [], w, rows.Geo(0.13), [])
    ly, c = cv.ly, cv.cell
    nw = kdb.Region(c.shapes(ly.layer(*tech.layer("NWell")))).merged()
    act = kdb.Region(c.shapes(ly.layer(*tech.layer("Activ"))))
    pieces = sorted((round(p.bbox().left * tech.DBU, 3), round(p.bbox().right * tech.DBU, 3)) for p in nw.each())
    assert pieces[-1] == isl and len(pieces) == 2          # the VDD well left of the island, the island
    left = next(p for p in nw.each() if p.bbox().left * tech.DBU < isl[0])
    assert not (kdb.Region(left) & act).is_empty()         # it keeps its rail tie


def test_span_weight_of_a_named_net_raises_the_cost():
    """place_net_weights: a named net's span costs 0.02 + w per um (others 0.02), so the
    annealer keeps it short; without weights the cost is the one it always was."""
    wells, ds, wl, geo = _wells_parts()
    pairs = {p.p.name: p for p in wells.pairs_by_gate(ds)}     # MN1|MP1 and -|MPZ
    st = [[["P", pairs["MP1"], False, False], ["E"], ["E"], ["E"], ["P", pairs["MPZ"], False, False], ["T", "Z"]], []]
    c0 = wells.evaluate(st, wl, geo, 0.13, geo.site)[0]
    assert wells.evaluate(st, wl, geo, 0.13, geo.site, net_w={})[0] == c0
    c1 = wells.evaluate(st, wl, geo, 0.13, geo.site, net_w={"Y": 0.3})[0]
    rps = wells.padded([wells.build(r, wl) for r in st])
    lg = wells.legalize(rps, wl, geo, 0.13)
    ys = [lg.xs[2 * k] for rp in rps for diffs in (rp.nd, rp.pd) for k, n in enumerate(diffs) if n == "Y"]
    assert max(ys) - min(ys) > 1.0
    assert abs((c1 - c0) - 0.3 * (max(ys) - min(ys))) < 1e-6
