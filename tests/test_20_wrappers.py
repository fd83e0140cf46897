"""Level 2: each verification wrapper, proven on known-bad inputs (it must report them)."""
import shutil
from pathlib import Path

import klayout.db as kdb
import pytest

from scarpshift import cells, tech
from scarpshift.flow import paths
from scarpshift.layout.draw import Canvas, new_layout
from scarpshift.layout.gds import write_gds
from scarpshift.sim.corners import corner
from scarpshift.sim.ngspice import header, simulate
from scarpshift.verify import drc, lvs, magic, netcheck, netgen
from scarpshift.verify.netlist import NetlistError, read_cdl
from scarpshift.verify.tools import ToolError

CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="module")
def tiehi(tmp_path_factory):
    d = tmp_path_factory.mktemp("tiehi")
    spec = cells.load("scarp_tiehi")
    return spec, write_gds(spec, d / "scarp_tiehi.gds")


def _m1_pair(tmp_path, gap):
    ly = new_layout()
    cv = Canvas(ly, "m1_pair")
    w = tech.rule("M1_a")
    cv.box("Metal1", 0, 0, w, 2)
    cv.box("Metal1", w + gap, 0, 2 * w + gap, 2)
    out = tmp_path / "m1_pair.gds"
    ly.write(str(out))
    return out


def test_drc_counts_a_spacing_below_the_rule(tmp_path):
    bad = drc.run_drc(_m1_pair(tmp_path, tech.rule("M1_b") - 0.02), "m1_pair", tmp_path / "bad")
    assert bad.errors >= 1 and "M1.b" in bad.by_rule, bad.by_rule


def test_drc_passes_the_same_pair_at_the_rule(tmp_path):
    ok = drc.run_drc(_m1_pair(tmp_path, tech.rule("M1_b")), "m1_pair", tmp_path / "ok")
    assert ok.errors == 0, ok.by_rule


def test_drc_missing_gds_is_an_error(tmp_path):
    with pytest.raises(ToolError, match="no such GDS"):
        drc.run_drc(tmp_path / "none.gds", "x", tmp_path / "r")


def _changed_schematic(tmp_path, old, new):
    src = cells.load("scarp_tiehi").cdl.read_text()
    assert old in src
    p = tmp_path / "scarp_tiehi.cdl"
    p.write_text(src.replace(old, new, 1))
    return p


def test_lvs_matches_the_hand_written_schematic(tiehi, tmp_path):
    spec, gds = tiehi
    assert lvs.run_lvs(gds, spec.cdl, spec.name, tmp_path / "lvs").match


def test_lvs_reports_one_device_changed(tiehi, tmp_path):
    spec, gds = tiehi
    bad = _changed_schematic(tmp_path, "MN0 A B VSS VSS sg13_lv_nmos m=1 w=640.00n",
                             "MN0 A B VSS VSS sg13_lv_nmos m=1 w=900.00n")
    r = lvs.run_lvs(gds, bad, spec.name, tmp_path / "lvs")
    assert not r.match and r.method == "kit LVS"


def test_lvs_reports_a_swapped_connection(tiehi, tmp_path):
    spec, gds = tiehi
    bad = _changed_schematic(tmp_path, "MP1 L_HI A VDD", "MP1 L_HI B VDD")
    assert not lvs.run_lvs(gds, bad, spec.name, tmp_path / "lvs").match


def test_malformed_schematic_names_file_and_line(tmp_path):
    p = tmp_path / "bad.cdl"
    p.write_text(".SUBCKT x A B\nM1 A B VSS sg13_lv_nmos w=1u\n.ENDS\n")
    with pytest.raises(NetlistError, match=r"bad.cdl:2: MOS M1 needs 4 nodes"):
        read_cdl(p)
    p.write_text(".SUBCKT x A B\n")
    with pytest.raises(NetlistError, match="has no .ENDS"):
        read_cdl(p)


def test_netcheck_reports_a_split_rail_unless_declared(tmp_path):
    spec = cells.load("scarp_fill_2")
    gds = write_gds(spec, tmp_path / "f.gds")
    ok, why = netcheck.check(gds, spec.name, ["VDD", "VSS"], must_join=())
    assert not ok and "VSS split into 2 nets" in why
    assert netcheck.check(gds, spec.name, ["VDD", "VSS"], must_join=("VSS",))[0]
    ok, why = netcheck.check(gds, spec.name, ["VDD", "VSS", "X"], must_join=("VSS",))
    assert not ok and "pin X not found" in why


def test_netcheck_reports_a_transistor(tiehi):
    spec, gds = tiehi
    ok, why = netcheck.check(gds, spec.name, ["VDD", "VSS", "L_HI"])
    assert not ok and "transistor" in why


def test_magic_and_netgen_agree_and_catch_a_change(tiehi, tmp_path):
    spec, gds = tiehi
    ex = magic.extract(gds, spec.name, tmp_path / "mag")
    assert magic.count_devices(ex.lvs) == 3
    assert " C" in ex.pex.read_text() or "\nC" in ex.pex.read_text()  # parasitic caps present
    assert netgen.compare(ex.lvs, spec.cdl, spec.name, tmp_path / "ng_ok").match
    bad = _changed_schematic(tmp_path, "MP1 L_HI A VDD", "MP1 L_HI B VDD")
    assert not netgen.compare(ex.lvs, bad, spec.name, tmp_path / "ng_bad").match


def test_magic_on_a_missing_file_is_an_error(tmp_path):
    with pytest.raises(ToolError, match="no such GDS"):
        magic.extract(tmp_path / "none.gds", "x", tmp_path / "w")


def test_ngspice_gives_results_and_reports_errors(tmp_path):
    c = corner("tt")
    deck = f"* divider\n{header(c)}V1 a 0 1.2\nR1 a b 1k\nR2 b 0 1k\n.control\nop\necho RESULT vb $&v(b)\n.endc\n.end\n"
    assert simulate(deck, tmp_path, "ok", ["vb"])["vb"] == pytest.approx(0.6)
    with pytest.raises(ToolError, match="no result for vb|ngspice error"):
        simulate(deck.replace("R2 b 0 1k", "X9 b 0 nosuchsubckt"), tmp_path, "bad", ["vb"])


def test_ngspice_point_limit_at_and_past_it(tmp_path):
    """max_points is a count (ngspice's own ``stop after``): a transient that needs P time
    points completes with the limit at P and is an error naming the limit at P - 1; a
    deck without a .control block cannot take the limit."""
    deck = ("* rc\nV1 a 0 PULSE(0 1 0 1n 1n 5n 12n)\nR1 a b 1k\nC1 b 0 1p\n.control\n"
            "tran 10p 30n\nlet n = length(time)\necho RESULT n $&n\n.endc\n.end\n")
    p = int(simulate(deck, tmp_path / "free", "rc", ["n"])["n"])
    assert p > 100
    assert simulate(deck, tmp_path / "at", "rc", ["n"], max_points=p)["n"] == p
    with pytest.raises(ToolError, match=f"stopped at its limit of {p - 1} time points"):
        simulate(deck, tmp_path / "past", "rc", ["n"], max_points=p - 1)
    with pytest.raises(ValueError, match="one .control block"):
        simulate("* x\nV1 a 0 1\nR1 a 0 1k\n.op\n.end\n", tmp_path / "nc", "x", [], max_points=10)


def test_missing_tool_is_one_clear_error(monkeypatch, tmp_path, tiehi):
    spec, gds = tiehi
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ToolError, match="magic: not found"):
        magic.extract(gds, spec.name, tmp_path / "w")
    with pytest.raises(ToolError, match="ngspice: not found"):
        simulate("* x\n.end\n", tmp_path, "x", [])


def test_lvs_names_the_pins_of_swapped_labels(tiehi, tmp_path):
    """The kit's lvsdb pairs the circuit as 'match' when two labels are swapped (it pairs
    nets by topology); its log says the netlists do not match (strict ports). The wrapper
    reports an LVS mismatch naming the pins, not a tool error."""
    from scarpshift.verify.damage import damage_swap
    spec, gds = tiehi
    bad = damage_swap(gds, spec.name, ("VDD", "L_HI"), tmp_path / "swap" / f"{spec.name}.gds")
    r = lvs.run_lvs(bad, spec.cdl, spec.name, tmp_path / "lvs")
    assert not r.match and "pin" in r.detail and "L_HI" in r.detail and "VDD" in r.detail, r.detail


def test_lvs_names_a_pin_whose_only_contacts_are_gone(tiehi, tmp_path):
    """L_HI's Metal1 keeps its label but loses its contacts: the kit's lvsdb still pairs
    the circuit; the wrapper reports a mismatch naming the pin."""
    from scarpshift.layout.gds import save_top
    spec, gds = tiehi
    ly = kdb.Layout()
    ly.read(str(gds))
    c = ly.cell(spec.name)
    c.flatten(True)
    m1 = kdb.Region(c.begin_shapes_rec(ly.layer(*tech.layer("Metal1")))).merged()
    at = [s.text.trans.disp for li in ly.layer_indexes() for s in c.shapes(li).each()
          if s.is_text() and s.text_string == "L_HI"]
    pin = kdb.Region([p for p in m1.each() if p.inside(kdb.Point(at[0].x, at[0].y))])
    cl = ly.layer(*tech.layer("Cont"))
    gone = [s for s in c.shapes(cl).each() if not pin.interacting(kdb.Region(s.polygon)).is_empty()]
    assert gone
    for s in gone:
        c.shapes(cl).erase(s)
    bad = save_top(ly, c, tmp_path / "cut" / f"{spec.name}.gds")
    r = lvs.run_lvs(bad, spec.cdl, spec.name, tmp_path / "lvs")
    assert not r.match and "schematic pin L_HI has no layout pin" in r.detail, r.detail


def test_drc_runs_again_after_a_crash_and_reads_only_a_complete_report(tmp_path, monkeypatch):
    """A KLayout table that crashes leaves no report: the run is repeated, and the verdict
    comes from the report of the run that finished; three crashes are an error."""
    import klayout.rdb as rdb
    from scarpshift.verify import tools
    gds = _m1_pair(tmp_path, tech.rule("M1_b"))
    calls = []

    def crash_then_report(cmd, log, **kw):
        calls.append(cmd)
        log.write_text("")
        if len(calls) == 1:
            raise tools.ToolError(f"{cmd[0]}: crashed (signal 11); see {log}")
        run_dir = Path(next(a for a in cmd if a.startswith("--run_dir=")).split("=", 1)[1])
        db = rdb.ReportDatabase("t")
        cat = db.create_category("M1.b")
        db.create_item(db.create_cell("m1_pair").rdb_id(), cat.rdb_id())
        db.save(str(run_dir / "x_full.lyrdb"))
        return 0
    monkeypatch.setattr(drc, "run", crash_then_report)
    r = drc.run_drc(gds, "m1_pair", tmp_path / "retry")
    assert len(calls) == 2 and r.errors == 1 and r.by_rule == {"M1.b": 1}

    def always_crash(cmd, log, **kw):
        log.write_text("")
        raise tools.ToolError(f"{cmd[0]}: crashed (signal 11); see {log}")
    monkeypatch.setattr(drc, "run", always_crash)
    with pytest.raises(tools.ToolError, match="failed 3 times"):
        drc.run_drc(gds, "m1_pair", tmp_path / "crash")


def test_extracted_caps_come_out_in_one_order():
    """Magic's capacitor order changes between runs: the canonical text must not."""
    from scarpshift.verify.magic import canonical_caps
    a = ".subckt x A Y VDD\nX0 Y A VDD VDD sg13_lv_pmos w=1u l=0.13u\nC0 Y A 0.19f\nC1 Y VDD 0.12f\n.ends\n"
    b = ".subckt x A Y VDD\nX0 Y A VDD VDD sg13_lv_pmos w=1u l=0.13u\nC0 VDD Y 0.12f\nC1 A Y 0.19f\n.ends\n"
    assert canonical_caps(a) == canonical_caps(b)
    assert "C0 A Y 0.19f\nC1 VDD Y 0.12f" in canonical_caps(a)
    # a changed value is still a different netlist
    assert canonical_caps(a) != canonical_caps(a.replace("0.19f", "0.2f"))


def test_a_floating_capacitor_comment_does_not_split_the_run():
    """Magic marks a capacitor on a floating node with '$ **FLOATING'; the line stays in
    its run (two runs numbered from C0 gave ngspice a capacitor named twice)."""
    from scarpshift.verify.magic import canonical_caps
    a = (".subckt x A Y VDD\nC0 Y A 0.19f\nC1 w_1_2# VSS 0.01f $ **FLOATING\nC2 Y VDD 0.12f\n.ends\n")
    out = canonical_caps(a)
    names = [ln.split()[0] for ln in out.splitlines() if ln.startswith("C")]
    assert names == ["C0", "C1", "C2"]
    assert "VSS w_1_2# 0.01f $ **FLOATING" in out
