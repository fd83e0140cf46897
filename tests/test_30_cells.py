"""Level 3: every cell of the library generated and proven (DRC, LVS, extraction, DC)."""
import pytest

from scarpshift import cells
from scarpshift.verify.netlist import read_cdl

NAMES = [c.name for c in cells.discover()]


def test_the_seven_first_cells_are_there():
    for n in ["scarp_tapdh", "scarp_tiehi", "scarp_tielo", "scarp_fill_1", "scarp_fill_2", "scarp_fill_4", "scarp_fill_8"]:
        assert n in NAMES


@pytest.mark.parametrize("name", NAMES)
def test_cell_runs_without_tool_error(results, name):
    assert results[name].error == ""


@pytest.mark.parametrize("name", NAMES)
def test_cell_is_drc_clean(results, name):
    assert results[name].drc_errors == 0, results[name].drc_rules


@pytest.mark.parametrize("name", NAMES)
def test_cell_lvs_matches(results, name):
    assert results[name].lvs.startswith("MATCH"), results[name].lvs


@pytest.mark.parametrize("name", NAMES)
def test_cell_netgen_second_opinion(results, name):
    r = results[name]
    spec = cells.load(name)
    has_devices = bool(read_cdl(spec.cdl)[name].devices)
    assert r.netgen == "MATCH" if has_devices else r.netgen.startswith("n/a")


@pytest.mark.parametrize("name", [n for n in NAMES if cells.load(n).raw.get("dc_test")])
def test_tie_levels_after_extraction(results, name):
    assert results[name].sim.startswith("PASS"), results[name].sim


@pytest.mark.parametrize("name", NAMES)
def test_cell_height_is_what_its_yaml_declares(results, name):
    """Double height (the default) for every cell, except the lclayout pieces, which say
    'rows: 1' and are exactly one kit row."""
    import klayout.db as kdb
    from scarpshift import tech
    from scarpshift.flow import paths
    spec = cells.load(name)
    rows = spec.raw.get("rows", 2)
    assert rows == 2 or (rows == 1 and spec.family == "lcl"), f"{name}: rows {rows!r} for family {spec.family}"
    gds = paths(name)["gds"]   # the built GDS, current by its stamp (results fixture)
    ly = kdb.Layout(); ly.read(str(gds))
    b = kdb.Region(ly.cell(name).begin_shapes_rec(ly.layer(*tech.layer("prBoundary.boundary")))).bbox()
    assert b.height() * tech.DBU == pytest.approx(rows * tech.row().height)
    assert round(b.width() * tech.DBU / tech.row().site_w, 6).is_integer()


def test_results_table_written(results):
    from scarpshift.flow import BUILD
    md = (BUILD / "reports" / "results.md").read_text()
    for n in NAMES:
        assert f"| {n} |" in md
