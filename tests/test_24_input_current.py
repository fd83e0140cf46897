"""The input-current check (char/inputcurrent.py), proven on a known-bad schematic: the
receiver as main had it at 5ba1e10 held its own pad up (a latch-gated pMOS restore of node 2
and a strong MP1 keeper). Left to 10 kohm or 1 kohm to ground it must fail, naming the pad
level and the current; pulled high it has nothing to fight and passes."""
from pathlib import Path

import pytest

from scarpshift import cells
from scarpshift.cells import CellError
from scarpshift.char import inputcurrent

CASE = Path(__file__).parent / "cases" / "input_current"


def test_a_receiver_that_drives_its_pad_fails(tmp_path):
    s = cells.load("scarp_rxold", CASE)
    res = inputcurrent.run(s, CASE / "scarp_rxold" / "scarp_rxold.spice", tmp_path, ("tt",))
    assert len(res) == 4
    low = [r for r in res if r.pulled == 0.0]
    high = [r for r in res if r.pulled > 0.0]
    for r in low:   # measured: 1.64 V / 164 uA through 10 kohm, 0.35 V / 351 uA through 1 kohm
        assert not r.ok, r
        assert r.i_dc > 100e-6 and r.v_dc > 0.3, r
        assert any("sits at" in f for f in r.failures) and any("uA" in f for f in r.failures), r.failures
    for r in high:
        assert r.ok and abs(r.v_dc - r.pulled) < 0.01, r


def test_the_current_bound_alone_fails(tmp_path):
    # pulled high, the old receiver passes nA; a bound below that must trip on the current alone
    import shutil
    import yaml
    root = tmp_path / "cells"
    shutil.copytree(CASE / "scarp_rxold", root / "scarp_rxold")
    y = root / "scarp_rxold" / "cell.yaml"
    c = yaml.safe_load(y.read_text())
    c["input_current"]["max_ua"] = 1e-9
    c["input_current"]["pulls_ohm"] = [10000]
    y.write_text(yaml.safe_dump(c))
    s = cells.load("scarp_rxold", root)
    res = inputcurrent.run(s, root / "scarp_rxold" / "scarp_rxold.spice", tmp_path / "w", ("tt",))
    hi = [r for r in res if r.pulled > 0]
    assert hi and all(not r.ok and all("uA" in f for f in r.failures) for r in hi), hi


def test_a_cell_without_the_block_is_told_what_to_add():
    s = cells.load("scarp_tstress", Path(__file__).parent / "cases" / "overstress")
    with pytest.raises(CellError, match="input_current"):
        inputcurrent.run(s, Path("unused.spice"), Path("unused"), ("tt",))
