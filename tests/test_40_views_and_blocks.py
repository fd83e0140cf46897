"""Level 4: views derived from the cells, and the cells among the kit's in an array."""
from pathlib import Path

import pytest

from scarpshift.views.lefcheck import macro_texts
from scarpshift import cells
from scarpshift.block.abutment import build
from scarpshift.verify import drc
from scarpshift.views.lef import write_lef

ROOT = Path(__file__).resolve().parents[1]




def test_committed_lef_is_what_the_generators_give(results):
    """Every macro, geometry included, byte for byte (lclayout pieces too: their GDS is
    repeatable, see test_gds_is_repeatable)."""
    from scarpshift.flow import BUILD
    specs = cells.discover()
    fresh = macro_texts(write_lef(specs, BUILD / "gds", BUILD / "test_lef" / "scarp_dh.lef").read_text())
    committed = macro_texts((ROOT / "lib" / "scarp_dh.lef").read_text())
    assert set(fresh) == set(committed), "lib/scarp_dh.lef lists other cells: run `make lef`"
    for s in specs:
        assert fresh[s.name] == committed[s.name], f"{s.name} in lib/scarp_dh.lef is stale: run `make lef`"


def _rebuild(name: str, out: str) -> str:
    import hashlib
    from scarpshift.layout.gds import write_gds
    p = write_gds(cells.load(name), Path(out) / f"{name}.gds")
    return hashlib.sha256(p.read_bytes()).hexdigest()


def test_gds_is_repeatable(results, tmp_path):
    """A second build of every cell (lclayout pieces included) gives the very bytes of the
    first (build/gds, current by its stamp): no time stamps, no run-to-run placement."""
    import hashlib
    from concurrent.futures import ProcessPoolExecutor
    from scarpshift.flow import BUILD, workers
    names = [s.name for s in cells.discover()]
    with ProcessPoolExecutor(max_workers=min(workers(), len(names))) as ex:
        again = dict(zip(names, ex.map(_rebuild, names, [str(tmp_path)] * len(names))))
    differ = [n for n in names
              if hashlib.sha256((BUILD / "gds" / f"{n}.gds").read_bytes()).hexdigest() != again[n]]
    assert not differ, f"GDS differs between two builds: {differ}"


def test_abutment_array_with_kit_cells_is_drc_clean(tmp_path):
    gds = build(ROOT / "tests" / "cases" / "abutment.yaml", tmp_path / "scarp_abut.gds")
    r = drc.run_drc(gds, "scarp_abut", tmp_path / "drc")
    assert r.errors == 0, r.by_rule


def test_cli_unknown_cell_is_one_line_and_exit_2(capsys):
    from scarpshift.cli import main
    assert main(["run", "scarp_no_such_cell"]) == 2
    err = capsys.readouterr().err.strip().splitlines()
    assert len(err) == 1 and "scarp_no_such_cell/cell.yaml" in err[0]
