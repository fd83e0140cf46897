"""Level 4: views derived from the cells, and the cells among the kit's in an array."""
from pathlib import Path

import pytest

from scarpshift import cells
from scarpshift.block.abutment import build
from scarpshift.layout.gds import write_gds
from scarpshift.verify import drc
from scarpshift.views.lef import write_lef

ROOT = Path(__file__).resolve().parents[1]


def test_committed_lef_is_what_the_generators_give(tmp_path):
    specs = cells.discover()
    for s in specs:
        write_gds(s, tmp_path / f"{s.name}.gds")
    fresh = write_lef(specs, tmp_path, tmp_path / "scarp_dh.lef").read_text()
    committed = (ROOT / "lib" / "scarp_dh.lef").read_text()
    assert fresh == committed, "lib/scarp_dh.lef is stale: run `make lef` and review the diff"


def test_abutment_array_with_kit_cells_is_drc_clean(tmp_path):
    gds = build(ROOT / "tests" / "cases" / "abutment.yaml", tmp_path / "scarp_abut.gds")
    r = drc.run_drc(gds, "scarp_abut", tmp_path / "drc")
    assert r.errors == 0, r.by_rule


def test_cli_unknown_cell_is_one_line_and_exit_2(capsys):
    from scarpshift.cli import main
    assert main(["run", "scarp_no_such_cell"]) == 2
    err = capsys.readouterr().err.strip().splitlines()
    assert len(err) == 1 and "scarp_no_such_cell/cell.yaml" in err[0]
