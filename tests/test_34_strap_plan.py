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


