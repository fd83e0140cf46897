"""Level 3: the lclayout pieces: our technology file, the runner and post-process on
known-bad inputs, and pieces placed in both rows of the double-height template."""
import json
import subprocess
from pathlib import Path

import klayout.db as kdb
import pytest

from scarpshift import cells, tech
from scarpshift.lclayout import run as lrun
from scarpshift.lclayout.post import PostError, complete
from scarpshift.verify.tools import ToolError

ROOT = cells.repo_root()
PIECES = [c.name for c in cells.discover() if c.family == "lcl"]


def test_the_pieces_are_there():
    for n in ["scarp_inv_1", "scarp_inv_2", "scarp_inv_4", "scarp_inv_8", "scarp_buf_1",
              "scarp_nand2_1", "scarp_nor2_1", "scarp_predrv_1"]:
        assert n in PIECES


def test_tech_file_takes_its_values_from_the_kit():
    code = ("import json, importlib.machinery, types, sys; "
            "l = importlib.machinery.SourceFileLoader('t', sys.argv[1]); t = types.ModuleType('t'); "
            "l.exec_module(t); print(json.dumps({k: getattr(t, k) for k in "
            "('unit_cell_height', 'power_rail_width', 'unit_cell_width', 'gate_length', 'db_unit')}))")
    out = subprocess.run([str(lrun.venv_python()), "-c", code, str(lrun.tech_file())], capture_output=True,
                         text=True, env={"SCARPSHIFT_SRC": str(ROOT / "src"), "PATH": "/usr/bin:/bin"}, check=True)
    t = json.loads(out.stdout)
    r = tech.row()
    assert t["unit_cell_height"] == round(r.height * 1000)
    assert t["power_rail_width"] == round(r.rail_w * 1000)
    assert t["gate_length"] == round(tech.rule("Gat_a") * 1000)
    assert t["db_unit"] * 1e6 == pytest.approx(tech.DBU)
    # a whole number of half sites, at least a contacted poly pitch
    assert t["unit_cell_width"] % round(r.site_w * 500) == 0
    assert t["unit_cell_width"] >= round((tech.rule("Gat_a") + 2 * tech.rule("Cnt_f") + tech.rule("Cnt_a")) * 1000)


def test_tech_file_without_its_source_path_says_so():
    out = subprocess.run([str(lrun.venv_python()), "-c",
                          "import importlib.machinery as m, sys; m.SourceFileLoader('t', sys.argv[1]).load_module()",
                          str(lrun.tech_file())], capture_output=True, text=True, env={"PATH": "/usr/bin:/bin"})
    assert out.returncode != 0 and "SCARPSHIFT_SRC" in out.stderr


def test_hv_device_in_a_piece_is_refused(tmp_path):
    cdl = tmp_path / "bad.cdl"
    cdl.write_text(".SUBCKT bad A Y VDD VSS\nMN0 Y A VSS VSS sg13_hv_nmos m=1 w=1u l=0.45u ng=1\n.ENDS\n")
    with pytest.raises(ToolError, match=r"bad\.cdl.*sg13_hv_nmos"):
        lrun.lclayout_netlist(cdl, "bad", tmp_path / "out.sp")


def test_folded_device_is_refused(tmp_path):
    cdl = tmp_path / "bad.cdl"
    cdl.write_text(".SUBCKT bad A Y VDD VSS\nMN0 Y A VSS VSS sg13_lv_nmos m=1 w=1u l=0.13u ng=2\n.ENDS\n")
    with pytest.raises(ToolError, match="own M device"):
        lrun.lclayout_netlist(cdl, "bad", tmp_path / "out.sp")


def test_missing_lclayout_venv_is_a_clear_error(tmp_path, monkeypatch):
    monkeypatch.setenv("SCARP_LCLAYOUT_VENV", str(tmp_path / "nowhere"))
    with pytest.raises(ToolError, match="make setup"):
        lrun.run_lclayout(ROOT / "cells/scarp_inv_1/scarp_inv_1.cdl", "scarp_inv_1", tmp_path / "w")


def test_an_lclayout_attempt_is_bounded_by_a_count(tmp_path):
    """scarp_inv_8's smt placement needs a z3 call of about 3.4e7 resource units (measured,
    lclayout.run.RLIMIT): with the default limit it completes, with 1e6 it fails and the
    error names the count."""
    cdl = ROOT / "cells/scarp_inv_8/scarp_inv_8.cdl"
    assert lrun.run_lclayout(cdl, "scarp_inv_8", tmp_path / "ok", "smt").is_file()
    with pytest.raises(ToolError, match="z3 rlimit 1000000"):
        lrun.run_lclayout(cdl, "scarp_inv_8", tmp_path / "low", "smt", rlimit=1_000_000)


def test_piece_without_rows_1_is_refused(tmp_path):
    d = tmp_path / "scarp_x"
    d.mkdir()
    (d / "cell.yaml").write_text("family: lcl\n")
    spec = cells.load("scarp_x", tmp_path)
    with pytest.raises(cells.CellError, match=r"cell\.yaml.*rows: 1"):
        spec.generate(kdb.Layout())


def test_post_process_refuses_a_boundary_off_the_row(tmp_path):
    ly = kdb.Layout()
    ly.dbu = tech.DBU
    c = ly.create_cell("odd")
    c.shapes(ly.layer(*tech.layer("prBoundary.boundary"))).insert(kdb.Box(0, 0, 1440, 3000))
    ly.write(str(tmp_path / "odd.gds"))
    with pytest.raises(PostError, match="unit_cell_height"):
        complete(tmp_path / "odd.gds", "odd", kdb.Layout())


def test_pieces_in_both_rows_of_the_template_are_drc_clean(tmp_path):
    """inv_1 and nand2_1, upright and mirrored, in the lower and the upper row of one
    double-height frame: the kit's DRC finds nothing."""
    from scarpshift.layout.draw import Canvas, new_layout
    from scarpshift.layout.template import draw_frame
    from scarpshift.lclayout.place import place
    from scarpshift.verify.drc import run_drc
    ly = new_layout()
    inv = cells.load("scarp_inv_1").generate(ly)
    nand = cells.load("scarp_nand2_1").generate(ly)
    wi, wn = (kdb.Region(x.begin_shapes_rec(ly.layer(*tech.layer("prBoundary.boundary")))).bbox().width() * tech.DBU
              for x in (inv, nand))
    cv = Canvas(ly, "scarp_dh_pieces")
    draw_frame(cv, wi + wn, taps=False)
    place(cv.cell, inv, 0, 0.0)
    place(cv.cell, nand, 0, wi, mirror_x=True)
    place(cv.cell, nand, 1, 0.0)
    place(cv.cell, inv, 1, wn, mirror_x=True)
    gds = tmp_path / "scarp_dh_pieces.gds"
    ly.write(str(gds))
    r = run_drc(gds, "scarp_dh_pieces", tmp_path / "drc")
    assert r.errors == 0, r.by_rule


def test_a_double_height_cell_is_refused_as_a_piece():
    from scarpshift.layout.draw import Canvas, new_layout
    from scarpshift.layout.template import draw_frame
    from scarpshift.lclayout.place import place
    ly = new_layout()
    fill = Canvas(ly, "f")
    draw_frame(fill, 0.48, taps=False)
    parent = ly.create_cell("p")
    with pytest.raises(ValueError, match="single-height"):
        place(parent, fill.cell, 0, 0.0)


def test_lv_report_lists_every_piece():
    md = (ROOT / "reports" / "lv_pieces.md").read_text()
    assert "scarp lvreport" in md
    for n in PIECES:
        assert f"| {n} |" in md, f"reports/lv_pieces.md lacks {n}: run `make lvreport`"
