"""The overstress checker, proven on hand-written netlists: it must flag DC overstress
and name the device, and it must not flag a correct bias."""
import shutil
from pathlib import Path

import pytest
import yaml

from scarpshift import cells
from scarpshift.char import overstress

CASE = Path(__file__).parent / "cases" / "overstress"


def _case(tmp_path, vhi):
    root = tmp_path / "cells"
    shutil.copytree(CASE / "scarp_tstress", root / "scarp_tstress")
    y = root / "scarp_tstress" / "cell.yaml"
    c = yaml.safe_load(y.read_text())
    c["overstress"]["supplies"]["VHI"] = vhi
    y.write_text(yaml.safe_dump(c))
    s = cells.load("scarp_tstress", root)
    return s, s.folder / "scarp_tstress.spice"


def test_limits_read_from_the_kit():
    assert overstress.limits() == {"lv": 1.2, "hv": 3.3}


def test_dc_overstress_is_flagged_and_named(tmp_path):
    s, net = _case(tmp_path, 2.6)  # M holds at ~VDD-Vth, so X3 sees ~1.5+ V
    (r,) = overstress.run(s, net, tmp_path / "w", corners=("tt",))
    assert not r.ok
    assert any(f.startswith("overstress: X2") or f.startswith("overstress: X3") for f in r.failures), r.failures


def test_a_small_excess_still_fails(tmp_path):
    # a device directly across 1.2 V + 2 mV: DC 1.202 V must fail, the resolution is 1 mV
    s, net = _case(tmp_path, 2.4)
    y = s.folder / "cell.yaml"
    c = yaml.safe_load(y.read_text())
    c["overstress"]["supplies"]["VDD"] = 1.202
    c["overstress"]["drive"]["A"] = 1.202
    y.write_text(yaml.safe_dump(c))
    s = cells.load("scarp_tstress", s.folder.parent)
    (r,) = overstress.run(s, net, tmp_path / "w2", corners=("tt",))
    assert any("DC vgs=1.202" in f or "DC vds=1.202" in f for f in r.failures), r.failures


def test_static_current_limit_is_enforced(tmp_path):
    s, net = _case(tmp_path, 2.4)
    y = s.folder / "cell.yaml"
    c = yaml.safe_load(y.read_text())
    c["overstress"]["max_static_ua"] = 1e-9  # stricter than any real leakage: must trip
    y.write_text(yaml.safe_dump(c))
    s = cells.load("scarp_tstress", s.folder.parent)
    (r,) = overstress.run(s, net, tmp_path / "w3", corners=("tt",))
    assert any(f.startswith("static current") for f in r.failures), r.failures


def _with_mode(tmp_path, mode):
    s, net = _case(tmp_path, 2.4)
    y = s.folder / "cell.yaml"
    c = yaml.safe_load(y.read_text())
    c["overstress"]["modes"] = {"m": mode}
    y.write_text(yaml.safe_dump(c))
    return cells.load("scarp_tstress", s.folder.parent), net


def test_a_stepped_supply_steps(tmp_path):
    # A low: Y follows VDD, which comes up only at the second step
    s, net = _with_mode(tmp_path, {"A": [0, 0], "VDD": [0, 1], "expect": {"Y": 1}})
    (r,) = overstress.run(s, net, tmp_path / "w", corners=("tt",))
    assert not [f for f in r.failures if f.startswith("settle")], r.failures   # (X2 is overstressed by design)
    s, net = _with_mode(tmp_path / "b", {"A": [0, 0], "VDD": [0, 1], "expect": {"Y": 0}})
    (r,) = overstress.run(s, net, tmp_path / "w2", corners=("tt",))
    assert any(f.startswith("settle: Y") for f in r.failures), r.failures


def test_a_stepped_supply_must_be_steps(tmp_path):
    s, net = _with_mode(tmp_path, {"A": [0, 0], "VDD": [1, 2]})
    with pytest.raises(cells.CellError, match="VDD must be a list of 0/1 steps"):
        overstress.run(s, net, tmp_path / "w", corners=("tt",))
