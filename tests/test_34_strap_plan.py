"""Level 3: every cell's Metal5 is exactly the library's strap plan (tech.strap_plan()):
both bands of each strap net it uses, full width, joined inside the cell, nothing else."""
from pathlib import Path

import pytest

from scarpshift import cells, tech
from scarpshift.layout.straps import check_straps
from scarpshift.verify.netlist import top_subckt

NAMES = [c.name for c in cells.discover()]


def _strap_nets(spec):
    return [p for p in top_subckt(spec.cdl, spec.name).pins if p in tech.STRAP_NETS]


@pytest.mark.parametrize("name", NAMES)
def test_every_cells_metal5_is_exactly_the_strap_plan(results, name):
    from scarpshift.flow import paths
    spec = cells.load(name)
    assert check_straps(paths(name)["gds"], name, _strap_nets(spec)) == []


def test_strap_check_catches_a_band_off_the_plan_and_an_unjoined_band(tmp_path):
    import klayout.db as kdb
    from scarpshift.layout.gds import write_gds
    gds = write_gds(cells.load("scarp_lsbias"), tmp_path / "scarp_lsbias.gds")
    assert check_straps(gds, "scarp_lsbias", ["VDD2"]) == []
    ly = kdb.Layout(); ly.read(str(gds))
    c = ly.cell("scarp_lsbias")
    m5 = c.shapes(ly.layer(*tech.layer("Metal5")))
    m4 = c.shapes(ly.layer(*tech.layer("Metal4")))
    moved = [s for s in m5.each()][0]
    moved.box = moved.box.moved(0, round(0.5 / tech.DBU))  # one band half a micron up
    m4.clear()                                               # the join removed
    bad_gds = tmp_path / "bad.gds"
    ly.write(str(bad_gds))
    bad = check_straps(bad_gds, "scarp_lsbias", ["VDD2"])
    assert any("off the strap plan" in b for b in bad) and any("not covered" in b for b in bad)
    assert any("separate nets" in b for b in bad)
    # a cell without the net must keep its bands free: a VDD2-less cell with a VDD2 band
    assert check_straps(gds, "scarp_lsbias", []) != []




ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "abutment_straps.yaml"


def _strap_array_problems(gds: Path, top: str) -> list[str]:
    """Where two neighbouring cells of the array's middle row both use a strap net, its two
    bands must run across their common edge on Metal5."""
    import klayout.db as kdb
    ly = kdb.Layout(); ly.read(str(gds))
    t = ly.cell(top)
    m5 = kdb.Region(t.begin_shapes_rec(ly.layer(*tech.layer("Metal5")))).merged()
    dh = round(tech.row().dh / tech.DBU)
    placed = []
    for inst in t.each_inst():
        c = inst.cell
        if not c.name.startswith("scarp_"):
            continue
        b = kdb.Region(c.begin_shapes_rec(ly.layer(*tech.layer("prBoundary.boundary")))).bbox().transformed(inst.trans)
        if b.bottom == 0 and b.top == dh:
            placed.append((b.left, b.right, set(_strap_nets(cells.load(c.name)))))
    placed.sort()
    bad = []
    for (l0, r0, n0), (l1, r1, n1) in zip(placed, placed[1:]):
        for net in n0 & n1:
            for y0, y1 in tech.strap_plan()[net]:
                win = kdb.Region(kdb.Box(r0 - 10, round(y0 / tech.DBU), l1 + 10, round(y1 / tech.DBU)))
                if not (win - m5).is_empty():
                    bad.append(f"{net} band {y0}-{y1} broken at x={r0 * tech.DBU:.2f}")
    return bad


def test_strap_cells_abut_in_every_allowed_orientation_drc_clean(tmp_path):
    """The strap cells beside each other, upright, mirrored about X and (where the LEF
    allows it) about Y, between kit rows: kit DRC clean and every shared band continuous."""
    import yaml
    from scarpshift.block.abutment import build
    from scarpshift.verify import drc
    from scarpshift.views.lef import FAMILY_SYMMETRY
    for item in yaml.safe_load(CASE.read_text())["middle"]:
        name, o = (item, "R0") if isinstance(item, str) else item
        if o in ("MY", "R180"):
            assert "Y" in FAMILY_SYMMETRY.get(cells.load(name).family, "X Y"), f"{CASE}: {name} {o} not allowed by its LEF"
    gds = build(CASE, tmp_path / "scarp_abut_straps.gds", "scarp_abut_straps")
    assert _strap_array_problems(gds, "scarp_abut_straps") == []
    r = drc.run_drc(gds, "scarp_abut_straps", tmp_path / "drc")
    assert r.errors == 0, r.by_rule


def test_strap_array_check_catches_a_broken_band(tmp_path):
    import klayout.db as kdb
    from scarpshift.block.abutment import build
    gds = build(CASE, tmp_path / "a.gds", "scarp_abut_straps")
    ly = kdb.Layout(); ly.read(str(gds))
    c = ly.cell("scarp_lsbias")
    m5 = c.shapes(ly.layer(*tech.layer("Metal5")))
    for s in list(m5.each()):   # cut every band 0.5 um short of the right edge
        b = s.box
        s.box = kdb.Box(b.left, b.bottom, b.right - round(0.5 / tech.DBU), b.top)
    ly.write(str(tmp_path / "b.gds"))
    assert any("VDD2 band" in p for p in _strap_array_problems(tmp_path / "b.gds", "scarp_abut_straps"))
