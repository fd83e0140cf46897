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


# ---- edge rates (issue 30): a mode's own edge, the refusal of overlapping steps, and the
# quasi-static reading that every mode gets

def _latch(tmp_path, modes, set_path=False):
    root = tmp_path / "cells"
    shutil.copytree(CASE / "scarp_tlatch", root / "scarp_tlatch")
    y = root / "scarp_tlatch" / "cell.yaml"
    c = yaml.safe_load(y.read_text())
    c["overstress"]["modes"] = modes
    y.write_text(yaml.safe_dump(c))
    net = root / "scarp_tlatch" / "scarp_tlatch.spice"
    if set_path:   # a static path sets the latch: A high pulls QB low
        net.write_text(net.read_text().replace(".ends", "X5 QB A VSS VSS sg13_lv_nmos w=2u l=0.13u\n.ends"))
    return cells.load("scarp_tlatch", root), net


HIGH = {"A": [0, 1], "expect": {"Q": 1}}


def test_a_latch_only_an_edge_sets_fails_quasi_static(tmp_path):
    s, net = _latch(tmp_path, {"fast": HIGH})
    (r,) = overstress.run(s, net, tmp_path / "w", corners=("tt",))
    plain = [f for f in r.failures if not f.startswith("quasi-static:")]
    assert not plain, plain        # the 100 ps edge sets the latch: the transient and its DC pass
    qs = [f for f in r.failures if f.startswith("quasi-static:")]
    assert any("X4(VHI,Q,VHI) DC vgs=2.400 V" in f for f in qs), qs
    assert any("settle: Q ends at 0.00 V" in f for f in qs), qs
    assert "X4" in r.qs_worst and "2.400" in r.qs_worst


def test_a_slow_edge_of_the_mode_itself_fails_the_transient(tmp_path):
    # the mode's own edge (5 ns) in place of the cell's 100 ps: the coupling no longer sets Q
    s, net = _latch(tmp_path, {"slow": {**HIGH, "edge_ps": 5000, "step_ns": 6}})
    (r,) = overstress.run(s, net, tmp_path / "w", corners=("tt",))
    plain = [f for f in r.failures if not f.startswith("quasi-static:")]
    assert any(f.startswith("overstress: X4") for f in plain), plain
    assert "PWL(0 0.0 6.0000e-09 0.0 1.1000e-08 1.2)" in (tmp_path / "w" / "tt" / "os_slow.sp").read_text()


def test_a_static_set_path_passes_at_every_rate(tmp_path):
    s, net = _latch(tmp_path, {"fast": HIGH, "slow": {**HIGH, "edge_ps": 5000, "step_ns": 6}}, set_path=True)
    res = overstress.run(s, net, tmp_path / "w", corners=("tt",))
    assert all(r.ok for r in res), [r.failures for r in res]


@pytest.mark.parametrize("edge_ps, step_ns, ok", [(5000, 5, False), (5001, 5, False), (4999, 5, True)])
def test_an_edge_not_shorter_than_its_step_is_refused(tmp_path, edge_ps, step_ns, ok):
    # an edge as long as its step would write a source whose times run backwards
    s, net = _latch(tmp_path, {"m": {**HIGH, "edge_ps": edge_ps, "step_ns": step_ns}}, set_path=True)
    if ok:
        (r,) = overstress.run(s, net, tmp_path / "w", corners=("tt",))
        assert r.ok, r.failures
    else:
        with pytest.raises(cells.CellError, match="not shorter than the step"):
            overstress.run(s, net, tmp_path / "w", corners=("tt",))


def test_quasi_static_judges_every_held_state(tmp_path):
    # up, down and up again: the middle (A low) state is judged too; with the set path the
    # latch follows A up, and nothing resets it, so Q stays high (no expectation on it)
    s, net = _latch(tmp_path, {"m": {"A": [0, 1, 0, 1]}}, set_path=True)
    (r,) = overstress.run(s, net, tmp_path / "w", corners=("tt",))
    assert r.ok, r.failures
    assert "of 3)" in r.qs_worst
    deck = (tmp_path / "w" / "tt" / "qs_m.sp").read_text()
    assert "pwl(v(QS), 0, 0, 0.2, 0, 1, 1.2, 1.2, 1.2, 2, 0, 2.2, 0, 3, 1.2, 3.2, 1.2)" in deck, deck
