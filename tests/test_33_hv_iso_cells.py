"""Level 3: the hv shifters and isolation cells (issue 5): extracted logic at their stated
corners (incl. the enable shifter's switched-off input domain) and the overstress checker
at tt and ss on the Magic-extracted netlists."""
import re

import pytest

from scarpshift import cells
from scarpshift.char import overstress
from scarpshift.flow import BUILD

PATTERN = re.compile(r"scarp_(ls(up|dn|en)_hv|iso(lo|hi))_\d+$")
NAMES = [c.name for c in cells.discover() if PATTERN.match(c.name)]


def test_issue5_cells_are_there():
    for n in ["scarp_isolo_1", "scarp_isohi_1", "scarp_lsdn_hv_1", "scarp_lsen_hv_1", "scarp_lsup_hv_1"]:
        assert n in NAMES


@pytest.mark.parametrize("name", NAMES)
def test_extracted_logic_matches_model(results, name):
    assert results[name].sim.startswith("PASS"), results[name].sim


def test_enable_shifter_is_tested_with_its_input_domain_off():
    corners = cells.load("scarp_lsen_hv_1").raw["logic"]["corners"]
    off = [c for c in corners if isinstance(c, dict) and c.get("VDD") == 0]
    assert off and all(c.get("hold") == {"EN": 0} for c in off)


@pytest.mark.parametrize("name", [n for n in NAMES if cells.load(n).raw.get("overstress")])
def test_overstress(results, name, tmp_path):
    assert results[name].error == ""
    spec = cells.load(name)
    res = overstress.run(spec, BUILD / "pex" / f"{name}.spice", tmp_path, corners=("tt", "ss"))
    bad = [f"{r.corner}/{r.mode}: {'; '.join(r.failures[:2])}" for r in res if not r.ok]
    assert not bad, bad


def test_logic_corner_hold_rejects_a_bad_level():
    from scarpshift.sim.logic import _corner
    spec = cells.load("scarp_lsen_hv_1")
    c, over = _corner({"name": "off", "model": "tt", "VDD": 0, "hold": {"EN": 0}}, spec)
    assert c.vdd == 0 and over["__hold__"] == {"EN": 0}
    with pytest.raises(cells.CellError, match="hold"):
        _corner({"name": "off", "hold": {"EN": 2}}, spec)


def test_enable_shifter_states_both_switch_off_orders():
    spec = cells.load("scarp_lsen_hv_1")
    modes = spec.raw["overstress"]["modes"]
    assert modes["en_then_vdd"]["VDD"] == [1, 1, 0] and modes["en_then_vdd"]["EN"] == [1, 0, 0]
    assert modes["vdd_then_en"]["VDD"] == [1, 0, 0] and modes["vdd_then_en"]["EN"] == [1, 1, 0]
    thens = [c["then"] for c in spec.raw["logic"]["corners"] if isinstance(c, dict) and c.get("then")]
    assert [{"EN": 0}, {"EN": 0, "VDD": 0}] in thens and [{"VDD": 0}, {"VDD": 0, "EN": 0}] in thens


def test_logic_then_phases_catch_an_unclamped_output(results, tmp_path):
    # VDD off with EN still high: the latch keeps X high (see cell.yaml), and the phase walk sees it
    from scarpshift.sim.logic import check_logic
    assert results["scarp_lsen_hv_1"].error == ""
    spec = cells.load("scarp_lsen_hv_1")
    (r,) = check_logic(spec, BUILD / "pex" / "scarp_lsen_hv_1.spice", tmp_path,
                       corners=[{"name": "tt_vdd_only", "model": "tt", "then": [{"VDD": 0}]}])
    assert not r.ok and all("'EN': 1" in m for m in r.mismatches), r.mismatches


def test_logic_then_rejects_a_bad_phase():
    from scarpshift.sim.logic import _corner
    spec = cells.load("scarp_lsen_hv_1")
    with pytest.raises(cells.CellError, match="then"):
        _corner({"name": "x", "then": [{"EN": "low"}]}, spec)
