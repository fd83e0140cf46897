"""Level 5: the 3xVDD receiver and its bias converter, on their Magic-extracted netlists:
overstress in every mode at tt and ss, and the planted layout faults must be caught."""
import pytest

from scarpshift import cells
from scarpshift.char import faults, inputcurrent, overstress
from scarpshift.flow import BUILD, paths

# the schematic-driven cells (tile placers and two-row placer) that state overstress modes
CELLS = [c.name for c in cells.discover() if c.raw.get("overstress") and c.family in ("tiles", "tiles_planned", "rows")]


@pytest.mark.parametrize("name", CELLS)
def test_overstress_all_modes_pass(results, name):
    assert results[name].ok, results[name].error or results[name].lvs
    res = overstress.run(cells.load(name), paths(name)["pex"], BUILD / "test_overstress" / name, ("tt", "ss"))
    bad = {f"{r.corner}/{r.mode}": r.failures for r in res if not r.ok}
    assert not bad, bad


@pytest.mark.parametrize("name", [c.name for c in cells.discover() if c.raw.get("faults")])
def test_planted_faults_are_caught(results, name):
    res = faults.run(cells.load(name), BUILD / "test_faults" / name, ("tt",))
    assert len(res) >= 3
    missed = {r.name: r.reasons for r in res if not r.caught}
    assert not missed, missed


@pytest.mark.parametrize("name", [c.name for c in cells.discover() if c.raw.get("input_current")])
def test_the_cell_never_drives_its_pad(results, name):
    """The pad left to 10 k / 1 k to 0 and to the I/O supply (no other driver), starting from the
    opposite state: it ends at the pulled level and the cell passes at most max_ua through it."""
    assert results[name].ok, results[name].error or results[name].lvs
    res = inputcurrent.run(cells.load(name), paths(name)["pex"], BUILD / "test_input_current" / name, ("tt", "ss"))
    assert len(res) >= 8
    bad = {f"{r.corner}/{r.pin}->{r.pulled:g}V/{r.ohm:g}": r.failures for r in res if not r.ok}
    assert not bad, bad


def test_a_rate_fault_without_its_rate_is_an_error(tmp_path):
    """`expect: rate` is judged by the bench at `rate_ghz`: without it the fault is refused
    before anything is drawn or simulated (no rate, no verdict)."""
    from types import SimpleNamespace
    spec = SimpleNamespace(name="scarp_x", folder=tmp_path,
                           raw={"faults": [{"name": "plate cut", "remove_contacts": {"device": "MCP", "terminal": "G"},
                                            "expect": "rate"}]})
    with pytest.raises(cells.CellError, match="rate_ghz"):
        faults.run(spec, tmp_path / "work")
