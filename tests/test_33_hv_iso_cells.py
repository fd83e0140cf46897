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
