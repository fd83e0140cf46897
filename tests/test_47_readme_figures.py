"""Issue 36, shared case c-readme: README figures are written from the build they describe.

`scarp readme` (scarpshift/views/readme.py; `make all` runs it and `.ci/run` fails when it
changed README.md) rewrites every figure tagged with its source and refuses a figure of the
build written without one. Here: the committed README agrees with the build; for every source
a figure one last digit off either way fails and the build's own passes; every untagged kind
fails; a damaged build (a cell grown by one site, a cell moved to another family, a cell
without a row in the table) turns the committed README red; bad tags get one-line errors;
and the case's claims (README of 323f1f8) fail, with the build's figures read the case's way
(KLayout bbox of prBoundary 189/4; the run count `scarp liberty` printed, kept by it in
build/char/run.json) equal to what the sources give."""
from __future__ import annotations

import dataclasses
import json
import re
from pathlib import Path

import pytest
import yaml

from scarpshift import cells, flow, tech
from scarpshift.views import readme

HERE = Path(__file__).parent
SHARED = cells.repo_root().parent / "shared" / "cases" / "c-readme" / "figures.yaml"
FIXTURE = HERE / "fixtures" / "c-readme" / "figures.yaml"
CASE = yaml.safe_load((SHARED if SHARED.is_file() else FIXTURE).read_text())
OLD = (HERE / "fixtures" / "c-readme" / "readme_323f1f8.md").read_text()
TEXT = readme.README.read_text()


@pytest.fixture(autouse=True)
def fresh():
    """Each test reads the build afresh (the sources cache what they read)."""
    for f in (readme._spec, readme._box, readme._liberty):
        f.cache_clear()
    yield
    for f in (readme._spec, readme._box, readme._liberty):
        f.cache_clear()


def stale(text: str, whole: bool = False) -> list[str]:
    """Every problem of ``text``: figures that differ from the build, then the others."""
    _, differ, other = readme.problems(text, "case.md", whole)
    return differ + other


def test_the_committed_readme_agrees_with_the_build(results):
    new, differ, bad = readme.problems(TEXT)
    assert not differ + bad, "\n".join(differ + bad)
    assert new == TEXT
    assert len(readme.TAG.findall(TEXT)) > 100


def _nudge(v: str, sign: int) -> str:
    """The figure with its last digit one up or down (a size: its width)."""
    m = list(re.finditer(r"\d+(?:\.\d+)?", v))[0]
    num = m[0]
    dec = len(num.split(".")[1]) if "." in num else 0
    new = f"{float(num) + sign * 10 ** -dec:.{dec}f}"
    return v[:m.start()] + new + v[m.end():]


SOURCES = ["area scarp_lsup_hv_4", "size scarp_lsup_hv_4", "width scarp_trxtol3", "devices scarp_lsup3_lv",
           "runs", "gates", "cases", "ncells rows", "lib tt scarp_trxtol3 PAD max_capacitance .3f",
           "report receiver.md | tt | 0 pF | rate, fixed latency"]


@pytest.mark.parametrize("src", SOURCES)
def test_each_source_passes_its_figure_and_fails_one_digit_off(results, src):
    v = readme.value(src)
    assert stale(f"x <!--fig {src}-->{v}<!--/fig--> y\n") == []
    for sign in (1, -1):
        bad = stale(f"x <!--fig {src}-->{_nudge(v, sign)}<!--/fig--> y\n")
        assert len(bad) == 1 and f"the build gives {v!r}" in bad[0], bad


def test_family_and_cells_sources_fail_a_wrong_name(results):
    assert readme.value("family scarp_lsup_hv_4") == "lsup_hvx"
    assert stale("<!--fig family scarp_lsup_hv_4-->rows<!--/fig-->\n")
    rows = readme.value("cells rows")
    assert "`scarp_lsen_hv_1`" in rows and "scarp_lsup_hv_4" not in rows
    assert stale(f"<!--fig cells rows-->{rows}, `scarp_lsup_hv_4`<!--/fig-->\n")
    assert stale("<!--fig cells rows-->" + rows.replace("`scarp_lsen_hv_1`, ", "") + "<!--/fig-->\n")


UNTAGGED = {
    "area": "a cell of 123.4 um^2", "size": "it is 16.32 x 7.56 um", "width": "the 381.60 um wide cell",
    "runs": "714 ngspice runs", "gates": "105 gates", "cases": "710 cases", "devices": "45 devices",
    "cells": "26/26 row cells",
}


@pytest.mark.parametrize("kind", sorted(UNTAGGED))
def test_a_figure_of_the_build_without_its_source_fails(results, kind):
    bad = stale(UNTAGGED[kind] + ".\n")
    assert len(bad) == 1 and f"({kind})" in bad[0], bad
    fenced = stale("```\n" + UNTAGGED[kind] + "\n```\n")
    assert fenced == [], "a fenced code block is not prose"


def test_a_list_of_figures_sharing_a_unit_fails_unless_each_is_sourced(results):
    a = readme.value("area scarp_lsen_hv_1")
    tagged = f"<!--fig area scarp_lsen_hv_1-->{a}<!--/fig-->"
    assert stale(f"({tagged} / 101.6 / {tagged} um^2)\n")
    assert stale(f"(79.8 / {tagged} um^2)\n")
    assert stale(f"({tagged} / {tagged} um^2)\n") == []


def test_a_sentence_saying_how_a_cell_is_drawn_needs_its_family(results):
    s = "`scarp_lsen_hv_1` is drawn by the two-row placer."
    assert any("`scarp_lsen_hv_1` is drawn" in b for b in stale(s + "\n"))
    fam = readme.value("family scarp_lsen_hv_1")
    assert stale(f"`scarp_lsen_hv_1` is drawn by the two-row placer (family "
                 f"<!--fig family scarp_lsen_hv_1-->{fam}<!--/fig-->).\n") == []
    rows = readme.value("cells rows")
    assert stale(f"The cells drawn this way: <!--fig cells rows-->{rows}<!--/fig-->.\n") == []


def test_every_cell_needs_its_row_in_the_cell_table(results):
    row = next(ln for ln in TEXT.splitlines(keepends=True) if "<!--fig area scarp_tapdh-->" in ln)
    bad = stale(TEXT.replace(row, ""), whole=True)
    assert len(bad) == 1 and "no area figure of `scarp_tapdh`" in bad[0], bad


@pytest.mark.parametrize("tag, says", [
    ("<!--fig volume scarp_tapdh-->1<!--/fig-->", "unknown source 'volume'"),
    ("<!--fig area nokit_cell-->1<!--/fig-->", "no such cell 'nokit_cell'"),
    ("<!--fig area scarp_tapdh scarp_tiehi-->1<!--/fig-->", "needs one CELL"),
    ("<!--fig runs 3-->1<!--/fig-->", "takes no argument"),
    ("<!--fig cells nofamily-->1<!--/fig-->", "no cell of family nofamily"),
    ("<!--fig lib nokit scarp_tapdh A max_transition .2f-->1<!--/fig-->", "scarp_nokit.lib: no such Liberty"),
    ("<!--fig lib tt scarp_inv_1 Q max_transition .2f-->1<!--/fig-->", "scarp_inv_1 has no pin Q"),
    ("<!--fig report receiver.md | zz | rate, fixed latency-->1<!--/fig-->", "no table row zz"),
    ("<!--fig report nosuch.md | tt | rate-->1<!--/fig-->", "nosuch.md: no such report"),
    ("<!--fig area scarp_tapdh-->7.3", "without its <!--/fig-->"),
])
def test_a_bad_tag_gets_a_one_line_error(results, tag, says):
    bad = stale(f"x {tag} y\n")
    assert any(says in b for b in bad), bad
    assert all("\n" not in b and b.startswith("case.md:1: ") for b in bad), bad


def test_a_cell_grown_by_one_site_turns_the_readme_red(results, tmp_path, monkeypatch):
    import klayout.db as kdb
    name = "scarp_lsup_hv_4"
    gds = flow.paths(name)["gds"]
    ly = kdb.Layout()
    ly.read(str(gds))
    top = ly.cell(name)
    li = ly.layer(*tech.layer("prBoundary.boundary"))
    box = kdb.Region(top.begin_shapes_rec(li)).bbox()
    site = int(round(tech.row().site_w / ly.dbu))
    top.shapes(li).clear()
    top.shapes(li).insert(kdb.Box(box.left, box.bottom, box.right + site, box.top))
    grown = tmp_path / f"{name}.gds"
    ly.write(str(grown))
    real = flow.paths
    monkeypatch.setattr(flow, "paths", lambda n: {**real(n), "gds": grown} if n == name else real(n))
    bad = stale(TEXT, whole=True)
    assert any(f"area {name} says" in b for b in bad) and any(f"size {name} says" in b for b in bad), bad
    assert all(name in b for b in bad), bad


def test_a_cell_moved_to_another_family_turns_the_readme_red(results, monkeypatch):
    real = readme._spec.__wrapped__
    monkeypatch.setattr(readme, "_spec", lambda n: dataclasses.replace(real(n), family="rows")
                        if n == "scarp_lsup_hv_4" else real(n))
    bad = stale(TEXT, whole=True)
    assert any("family scarp_lsup_hv_4 says 'lsup_hvx', the build gives 'rows'" in b for b in bad), bad


# ------------------------------------------------------------------ the shared case c-readme

def test_the_case_claims_of_323f1f8_fail(results):
    bad = stale(OLD)
    assert any("101.6" in b and "(area)" in b for b in bad), bad
    assert any("447 ngspice runs" in b for b in bad), bad
    assert any("`scarp_lsup_hv_2` is drawn" in b for b in bad), bad
    assert any("`scarp_lsen_hv_1` is drawn" in b for b in bad), bad
    # the same figures sourced: stale, each naming what the build gives
    for src, old in (("area scarp_lsup_hv_4", "101.6"), ("runs", "447"), ("family scarp_lsup_hv_4", "rows")):
        got = stale(f"<!--fig {src}-->{old}<!--/fig-->\n")
        assert len(got) == 1 and f"says {old!r}, the build gives {readme.value(src)!r}" in got[0], got


def test_the_build_read_the_case_way_is_what_the_sources_give(results):
    import klayout.db as kdb
    assert [c["readme"].split()[0] for c in CASE] == ["scarp_lsup_hv_4", "Liberty"]
    # "KLayout: bbox of layer 189/4 in build/gds/scarp_lsup_hv_4.gds"
    layer = re.search(r"layer (\d+)/(\d+)", CASE[0]["read_with"])
    assert tech.layer("prBoundary.boundary") == (int(layer[1]), int(layer[2]))
    ly = kdb.Layout()
    ly.read(str(flow.paths("scarp_lsup_hv_4")["gds"]))
    b = ly.cell("scarp_lsup_hv_4").dbbox(ly.layer(int(layer[1]), int(layer[2])))
    assert readme.value("size scarp_lsup_hv_4") == f"{b.width():.2f} x {b.height():.2f}"
    assert readme.value("area scarp_lsup_hv_4") == f"{b.width() * b.height():.1f}"
    fam = re.search(r"family (\w+)", CASE[0]["build"])[1]
    assert readme.value("family scarp_lsup_hv_4") == fam == cells.load("scarp_lsup_hv_4").family
    # "the first line scarp liberty prints": make all's run of every cell at every corner
    runs = json.loads((flow.BUILD / "char" / "run.json").read_text())["runs"]
    from scarpshift.char.lib.corners import lib_corners
    full = [r for r in runs if r["cells"] == len(cells.discover()) and r["corners"] == list(lib_corners())]
    assert full, "build/char/run.json holds no run of every cell at every corner; run `make all`"
    assert readme.value("runs") == str(full[-1]["jobs"])
    assert re.search(r"\d+ ngspice run\(s\)", CASE[1]["build"])


def test_scarp_readme_rewrites_a_stale_figure_and_refuses_an_unsourced_one(results, tmp_path, capsys):
    f = tmp_path / "README.md"
    tag = f"<!--fig area scarp_lsup_hv_4-->{readme.value('area scarp_lsup_hv_4')}<!--/fig-->"
    assert TEXT.count(tag) == 1
    f.write_text(TEXT.replace(tag, "<!--fig area scarp_lsup_hv_4-->101.6<!--/fig-->"))
    assert readme.run(f, check=True) == 1
    assert "the build gives" in capsys.readouterr().err
    assert "-->101.6<" in f.read_text(), "--check changes nothing"
    assert readme.run(f) == 0
    assert f.read_text() == TEXT
    f.write_text(TEXT + "\nArea 101.6 um^2.\n")
    assert readme.run(f) == 1
    assert f.read_text() == TEXT + "\nArea 101.6 um^2.\n", "nothing is written while a figure has no source"
    assert "'101.6 um^2': a figure of the build (area)" in capsys.readouterr().err


def test_scarp_readme_names_a_missing_file(tmp_path):
    with pytest.raises(readme.ReadmeError, match=r"nokit\.md: no such file; give the README with --file"):
        readme.run(tmp_path / "nokit.md")
