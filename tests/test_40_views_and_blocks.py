"""Level 4: views derived from the cells, and the cells among the kit's in an array."""
from pathlib import Path

import pytest

from scarpshift import cells
from scarpshift.block.abutment import build
from scarpshift.verify import drc
from scarpshift.views.lef import write_lef

ROOT = Path(__file__).resolve().parents[1]


def _macros(text: str) -> dict[str, str]:
    out, cur, buf = {}, None, []
    for line in text.splitlines():
        if line.startswith("MACRO "):
            cur, buf = line.split()[1], [line]
        elif cur:
            buf.append(line)
            if line.strip() == f"END {cur}":
                out[cur] = "\n".join(buf)
                cur = None
    return out


def _shape_free(macro: str) -> str:
    """CLASS, SIZE, SITE and pin names/directions, without geometry."""
    keep = [l for l in macro.splitlines() if l.strip().startswith(("MACRO", "CLASS", "SIZE", "SITE", "PIN", "DIRECTION", "USE"))]
    return "\n".join(keep)


# lclayout places differently on each run (it orders objects by identity), so its pieces'
# geometry is compared only as far as it is stable: class, size, site, pins
NONDETERMINISTIC = {"lcl"}


def test_committed_lef_is_what_the_generators_give(results):
    from scarpshift.flow import BUILD
    specs = cells.discover()
    fresh = _macros(write_lef(specs, BUILD / "gds", BUILD / "test_lef" / "scarp_dh.lef").read_text())
    committed = _macros((ROOT / "lib" / "scarp_dh.lef").read_text())
    assert set(fresh) == set(committed), "lib/scarp_dh.lef lists other cells: run `make lef`"
    for s in specs:
        if s.family in NONDETERMINISTIC:
            assert _shape_free(fresh[s.name]) == _shape_free(committed[s.name]), f"{s.name}: run `make lef`"
        else:
            assert fresh[s.name] == committed[s.name], f"{s.name} in lib/scarp_dh.lef is stale: run `make lef`"


def test_abutment_array_with_kit_cells_is_drc_clean(tmp_path):
    gds = build(ROOT / "tests" / "cases" / "abutment.yaml", tmp_path / "scarp_abut.gds")
    r = drc.run_drc(gds, "scarp_abut", tmp_path / "drc")
    assert r.errors == 0, r.by_rule


def test_cli_unknown_cell_is_one_line_and_exit_2(capsys):
    from scarpshift.cli import main
    assert main(["run", "scarp_no_such_cell"]) == 2
    err = capsys.readouterr().err.strip().splitlines()
    assert len(err) == 1 and "scarp_no_such_cell/cell.yaml" in err[0]
