"""Liberty views (issue 9): the corner table, the cell model derived from the sources, the
committed Liberty against the regenerated one, a read-back audit, arcs re-simulated against
the tables (with a halved delay that must be caught), OpenSTA reading and timing them.

`make all` characterises the library once (scarp liberty -> build/lib, build/char); these
tests only compare, audit and re-simulate one point per cell."""
from __future__ import annotations

import shutil
from pathlib import Path

import pytest

from scarpshift import cells
from scarpshift.char.lib import check, corners, model
from scarpshift.char.lib.corners import lib_corners

ROOT = cells.repo_root()
LIB = ROOT / "lib"
BUILT = ROOT / "build" / "lib"
CORNERS = list(lib_corners())


def _need_library():
    """Every corner's Liberty is committed: a missing one fails."""
    missing = [c for c in CORNERS if not (LIB / f"scarp_{c}.lib").is_file()]
    if missing:
        pytest.fail(f"{LIB}: no committed Liberty for {', '.join(missing)}; run `make libchar liberty` and commit it")


def _need_build():
    _need_library()
    missing = [c for c in CORNERS if not (BUILT / f"scarp_{c}.lib").is_file()]
    if missing:
        pytest.fail(f"{BUILT}: no regenerated Liberty for {', '.join(missing)}; run `make all` (scarp liberty) first")


# -- corner table -----------------------------------------------------------------------
def test_corners_from_kit_io_names():
    c = lib_corners()
    assert (c["tt"].core, c["tt"].io, c["tt"].temp) == (1.2, 3.3, 25.0)
    assert (c["ss"].core, c["ss"].io, c["ss"].temp) == (1.08, 3.0, 125.0)
    assert (c["ff"].core, c["ff"].io, c["ff"].temp) == (1.32, 3.6, -40.0)
    assert [c["ss"].volts(r) for r in ("VDD", "VDD2", "VDDH")] == [1.08, 2.16, 3.0]


def test_a_fourth_corner_is_one_line(monkeypatch):
    monkeypatch.setitem(corners.CORNERS, "tt15", ("sg13g2_io_typ_1p5V_3p3V_25C", "mos_tt"))
    corners.lib_corners.cache_clear()
    try:
        assert corners.lib_corner("tt15").volts("VDD2") == 3.0
    finally:
        corners.lib_corners.cache_clear()


def test_bad_corner_name_is_refused(monkeypatch):
    monkeypatch.setitem(corners.CORNERS, "xx", ("sg13g2_io_typ_9p9V", "mos_tt"))
    corners.lib_corners.cache_clear()
    try:
        with pytest.raises(corners.CornerError, match="not a kit sg13g2_io Liberty name"):
            corners.lib_corners()
    finally:
        corners.lib_corners.cache_clear()


# -- the cell model ---------------------------------------------------------------------
def test_sop_functions():
    assert model._sop(["A", "B"], [(0, 0), (0, 1), (1, 0)]) == "!A | !B"
    assert model._sop(["A", "B"], [(1, 1)]) == "A&B"
    assert model._sop(["A"], []) == "0"
    assert model._sop(["A", "B", "C"], [(1, 0, 0), (1, 0, 1), (1, 1, 0), (1, 1, 1)]) == "A"


def test_sop_with_dont_cares():
    # the pad's function: driven to A while OE is high, the OE-low rows free
    assert model._sop(["OE", "A"], [(1, 1)], [(0, 0), (0, 1)]) == "A"
    assert model._sop(["OE", "A"], [(1, 1)]) == "OE&A"


def test_tristate_model_of_the_transceiver(tmp_path):
    """PAD inout: function A, three_state !OE, data arc A->PAD, enable / disable arcs from OE
    for both driven levels, PAD->DIN; the released vectors are OE low."""
    names = {c.name for c in cells.discover()}
    assert "scarp_trxtol3" in names, "cells/scarp_trxtol3 is missing: the library's transceiver"
    c = model.lib_cell(cells.load("scarp_trxtol3"), tmp_path)
    assert c.inouts == ["PAD"] and c.in_dom("PAD") == "VIO" and c.domain["PAD"] == "VDD"
    assert c.functions == {"PAD": "A", "DIN": "PAD"} and c.three_state == {"PAD": "!OE"}
    assert c.released == {(0, 0), (1, 0)}
    got = {(a.pin, a.out, a.ttype, a.level) for a in c.arcs}
    assert got == {("A", "PAD", "combinational", 0), ("OE", "PAD", "tristate", 0),
                   ("OE", "PAD", "tristate", 1), ("PAD", "DIN", "combinational", 0)}
    assert c.arcs[0].pin == "A"


def test_models_of_every_cell(tmp_path):
    kinds = {}
    for spec in cells.discover():
        c = model.lib_cell(spec, tmp_path / spec.name)
        kinds[c.name] = c.kind
        if c.has_devices and c.kind != "tie":
            assert c.arcs, f"{c.name}: no timing arc derived"
            assert set(c.outputs) == set(c.functions)
    assert kinds["scarp_fill_1"] == "fill" and kinds["scarp_tapdh"] == "tap"
    assert kinds["scarp_tiehi"] == "tie" and kinds["scarp_isolo_1"] == "isolation"
    assert kinds["scarp_lsup_hv_1"] == "level_shifter" and kinds["scarp_inv_1"] == "combinational"


def test_model_rejects_undirected_pin(tmp_path):
    src = ROOT / "cells" / "scarp_inv_1"
    dst = tmp_path / "cells" / "scarp_inv_1"
    shutil.copytree(src, dst)
    y = dst / "cell.yaml"
    y.write_text(y.read_text().replace("pin_direction: {A: INPUT, Y: OUTPUT}", "pin_direction: {A: INPUT}")
                 .replace("  outputs: [Y]\n", "  outputs: []\n"))
    with pytest.raises(cells.CellError, match="no direction for pin"):
        model.lib_cell(cells.load("scarp_inv_1", tmp_path / "cells"), tmp_path / "w")


# -- committed equals regenerated -------------------------------------------------------
@pytest.mark.parametrize("corner", CORNERS)
def test_committed_liberty_equals_regenerated(corner):
    _need_build()
    built = (BUILT / f"scarp_{corner}.lib").read_text()
    committed = LIB / f"scarp_{corner}.lib"
    assert committed.is_file(), f"{committed}: not committed; run `make liberty`"
    if committed.read_text() != built:
        import difflib
        d = list(difflib.unified_diff(committed.read_text().splitlines(), built.splitlines(),
                                      str(committed), str(BUILT / f"scarp_{corner}.lib"), n=0, lineterm=""))
        pytest.fail(f"{committed} differs from the regenerated Liberty ({len(d)} diff lines; "
                    f"run `make liberty`):\n" + "\n".join(d[:20]))


def test_writer_is_repeatable(tmp_path):
    """Writing again from the same characterisation gives the same text (no dates, no order)."""
    _need_build()
    from scarpshift.char.lib.write import write_libraries
    names = [c.name for c in cells.discover()]
    out = write_libraries(names, ["tt"], tmp_path)[0]
    assert out.read_text() == (BUILT / "scarp_tt.lib").read_text()


# -- read back --------------------------------------------------------------------------
@pytest.mark.parametrize("corner", CORNERS)
def test_audit_committed(corner):
    _need_library()
    p = LIB / f"scarp_{corner}.lib"
    assert check.audit(p) == []


def test_audit_catches_missing_related_power_pin(tmp_path):
    _need_library()
    text = (LIB / "scarp_tt.lib").read_text()
    bad = tmp_path / "bad.lib"
    bad.write_text(text.replace("      related_power_pin : VDD;\n", "", 1))
    faults = check.audit(bad)
    assert any("related_power_pin" in f for f in faults)


def test_audit_catches_inout_without_three_state(tmp_path):
    _need_library()
    text = (LIB / "scarp_tt.lib").read_text()
    assert "direction : inout;" in text, "lib/scarp_tt.lib has no inout pin (scarp_trxtol3's PAD): make liberty"
    bad = tmp_path / "bad.lib"
    bad.write_text(text.replace('      three_state : "!OE";\n', "", 1))
    assert any("without three_state" in f for f in check.audit(bad))
    bad.write_text(text.replace("timing_type : three_state_disable;", "timing_type : combinational;", 1))
    assert any("three_state_disable" in f for f in check.audit(bad))


def test_header_names_generator_sources_kit():
    _need_library()
    text = (LIB / "scarp_tt.lib").read_text()
    assert "generator scarpshift.char.lib" in text and "sources sha256:" in text and "kit ihp-sg13g2" in text


# -- the entries are re-checked by an independent simulation: test_46_liberty_recheck.py


# -- OpenSTA ----------------------------------------------------------------------------
def test_opensta_reads_links_and_times_every_cell(tmp_path):
    _need_library()
    from scarpshift.char.lib.sta import run_sta
    names = {c.name for c in cells.discover()}
    r = run_sta([LIB / f"scarp_{c}.lib" for c in CORNERS], LIB / "scarp_dh.lef", tmp_path, names)
    assert r.paths, "no signal cell in the LEF"
    assert r.ok, "\n".join(r.problems[:20])


def test_opensta_check_catches_a_pin_the_lef_does_not_have(tmp_path):
    _need_library()
    from scarpshift.char.lib.sta import run_sta
    lef = tmp_path / "bad.lef"
    lef.write_text((LIB / "scarp_dh.lef").read_text().replace("PIN A\n", "PIN AX\n", 1)
                   .replace("END A\n", "END AX\n", 1))
    r = run_sta([LIB / "scarp_tt.lib"], lef, tmp_path / "sta", {c.name for c in cells.discover()})
    assert not r.ok


# -- design limits (issue 32): a cell loaded to its max_capacitance meets its max_transition --
def _pin_attr(text: str, cell: str, pin: str, attr: str) -> tuple[int, int, float]:
    """(start, end, value) of `attr : value;` in pin of cell."""
    import re
    i = text.index(f"  cell ({cell}) {{")
    j = text.index(f"    pin ({pin}) {{", i)
    m = re.compile(rf"      {attr} : ([^;]+);").search(text, j)
    return m.start(1), m.end(1), float(m.group(1))


def _set(text: str, cell: str, pin: str, attr: str, factor: float | None) -> str:
    a, b, v = _pin_attr(text, cell, pin, attr)
    return text[:a] + (f"{v * factor:.6g}" if factor is not None else "") + text[b:]


def _limit_faults(tmp_path, text: str) -> list[str]:
    p = tmp_path / "lim.lib"
    p.write_text(text)
    return check.limits(p)


@pytest.mark.parametrize("corner", CORNERS)
def test_limits_hold_and_are_reached_in_every_corner(corner):
    """The case c-signoff's rule: at every output the transition tables within max_capacitance
    stay at or below max_transition; and every limit is reached, not merely respected."""
    _need_library()
    assert check.limits(LIB / f"scarp_{corner}.lib") == []


def _fast_and_slow() -> tuple[tuple[str, str], tuple[str, str]]:
    """An output pin within the library's transitions at its max_capacitance and a pin slower
    than that (max_transition its tables' own)."""
    from scarpshift.verify import libcheck
    lib = libcheck.read_lib(LIB / "scarp_tt.lib")
    fast = slow = None
    for name, c in sorted(lib.cells.items()):
        for p in c.get_groups("pin"):
            if str(p.get("direction")).strip('"') not in ("output", "inout") or p.get("max_transition") is None:
                continue
            if float(p["max_transition"]) > 2.5074:
                slow = slow or (name, str(p.args[0]).strip('"'))
            else:
                fast = fast or (name, str(p.args[0]).strip('"'))
    assert fast and slow, "lib/scarp_tt.lib: no fast or no slow output pin"
    return fast, slow


def test_limits_just_past_either_side_fail(tmp_path):
    _need_library()
    text = (LIB / "scarp_tt.lib").read_text()
    (cf, pf), (cs, ps) = _fast_and_slow()
    assert _limit_faults(tmp_path, text) == []
    # max_capacitance 1 % past the loads its tables hold, and 1 % short of them
    for c, p in ((cf, pf), (cs, ps)):
        assert any("outside its table" in f for f in _limit_faults(tmp_path, _set(text, c, p, "max_capacitance", 1.01)))
        assert any("short of its limit" in f for f in _limit_faults(tmp_path, _set(text, c, p, "max_capacitance", 0.99)))
    # a slow output's max_transition 1 % under what its tables reach, and 1 % over
    assert any("exceeds max_transition" in f for f in _limit_faults(tmp_path, _set(text, cs, ps, "max_transition", 0.99)))
    assert any("above both" in f for f in _limit_faults(tmp_path, _set(text, cs, ps, "max_transition", 1.01)))
    # a fast output's max_transition above the library's input transitions
    assert any("above both" in f for f in _limit_faults(tmp_path, _set(text, cf, pf, "max_transition", 1.01)))


def test_input_limits_are_checked(tmp_path):
    _need_library()
    text = (LIB / "scarp_tt.lib").read_text()
    a, b, v = _pin_attr(text, "scarp_inv_1", "A", "max_transition")
    assert v == 2.5074
    assert any("beyond its tables" in f for f in _limit_faults(tmp_path, _set(text, "scarp_inv_1", "A", "max_transition", 1.01)))
    gone = text[:a - len("      max_transition : ")] + text[b + 2:]
    assert "scarp_inv_1 pin A: input without max_transition" in "\n".join(_limit_faults(tmp_path, gone))


def test_writer_limits_on_known_tables():
    """The writer's rule (write.output_limits) on tables of known shape: the largest load of
    them all; the library's input transitions, or the largest transition up to that load,
    linear between loads (a shorter table's last load cuts a longer one)."""
    from scarpshift.char.lib.write import output_limits
    idx = [0.0, 0.1, 0.2, 0.3]
    rows = [[0.5, 1.0, 2.0, 3.0], [1.0, 1.5, 2.5, 3.5]]
    assert output_limits([(idx, rows)], 5.0) == (5.0, 0.3)
    assert output_limits([(idx, rows)], 3.5) == (3.5, 0.3)
    assert output_limits([(idx, rows)], 2.0) == (3.5, 0.3)
    assert output_limits([(idx, rows), ([0.0, 0.1, 0.25], [[0.1, 0.2, 0.3]])], 2.0) == (3.0, 0.25)
