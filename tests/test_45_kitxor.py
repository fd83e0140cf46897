"""Kit-equality XOR: no cell of ours equals a kit cell; the check finds a kit copy."""
import klayout.db as kdb
import pytest

from scarpshift import cells, tech
from scarpshift.flow import BUILD, paths
from scarpshift.layout.gds import save_top
from scarpshift.verify import kitxor

NAMES = [c.name for c in cells.discover()]


def _kit_copy(tmp_path, placements, name="fake"):
    """A layout 'fake' made of kit cells placed by (kit cell, Trans) pairs."""
    kit = kdb.Layout()
    kit.read(str(tech.kit_file(tech.STD_GDS)))
    ly = kdb.Layout()
    ly.dbu = kit.dbu
    top = ly.create_cell(name)
    for kname, t in placements:
        src = kit.cell(kname)
        c = ly.create_cell(f"part{len(list(ly.each_cell()))}")
        c.copy_tree(src)
        top.insert(kdb.CellInstArray(c.cell_index(), t))
    top.flatten(True)
    return save_top(ly, top, tmp_path / f"{name}.gds")


def test_a_mirrored_kit_cell_is_found_equal(tmp_path):
    gds = _kit_copy(tmp_path, [("sg13g2_nand2_1", kdb.Trans(kdb.Trans.M90, 5000, 0))])
    r = kitxor.compare(gds, "fake")
    assert any(e.startswith("sg13g2_stdcell:sg13g2_nand2_1 ") for e in r.equal), r


def test_a_kit_cell_in_one_row_of_a_double_height_cell_is_found(tmp_path):
    h = int(round(tech.row().height / tech.DBU))
    gds = _kit_copy(tmp_path, [("sg13g2_inv_1", kdb.Trans(0, 0)),
                               ("sg13g2_buf_1", kdb.Trans(kdb.Trans.M0, 0, 2 * h))])
    # make both rows the same width (inv_1 is narrower than buf_1): the upper row alone
    r = kitxor.compare(gds, "fake")
    assert any("sg13g2_buf_1" in e and "upper row" in e for e in r.equal), r


def test_one_changed_shape_is_no_longer_equal(tmp_path):
    gds = _kit_copy(tmp_path, [("sg13g2_nand2_1", kdb.Trans(0, 0))])
    ly = kdb.Layout(); ly.read(str(gds))
    ly.top_cell().shapes(ly.layer(*tech.layer("Metal1"))).insert(kdb.Box(0, 1000, 50, 1050))
    out = save_top(ly, ly.top_cell(), tmp_path / "changed.gds")
    r = kitxor.compare(out, "fake")
    assert not any("sg13g2_nand2_1 (R0)" == e.split(":", 1)[1] for e in r.equal), r


def test_no_cell_of_ours_equals_a_kit_cell(results):
    res = [kitxor.compare(paths(n)["gds"], n) for n in NAMES]
    kitxor.report(res, BUILD / "reports" / "kitxor.md")
    equal = {r.cell: r.equal for r in res if r.equal}
    assert not equal, f"cells equal to kit cells: {equal}"
