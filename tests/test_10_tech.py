"""Level 1: facts read from the kit's files."""
import pytest

from scarpshift import tech
from scarpshift.sim.corners import corners


def test_layers_from_lyp():
    assert tech.layer("Activ") == tech.layer("Activ.drawing")
    assert tech.layer("Metal1.pin") != tech.layer("Metal1")
    with pytest.raises(tech.KitError, match="no layer named"):
        tech.layer("NoSuchLayer")


def test_rules_from_json():
    assert tech.rule("M1.b") == tech.rule("M1_b") > 0
    with pytest.raises(tech.KitError, match="no rule"):
        tech.rule("Zz_q")


def test_row_matches_kit_lef():
    r = tech.row()
    assert r.dh == pytest.approx(2 * r.height)
    assert r.rail_w > tech.rule("M1_a")


def test_corners_from_kit_liberty_names():
    c = corners()
    assert c["ss"].vdd < c["tt"].vdd < c["ff"].vdd
    assert c["ss"].temp > c["ff"].temp


def test_missing_kit_is_one_clear_error(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(tech.KitError, match="set PDK_ROOT"):
        tech.pdk_root()
