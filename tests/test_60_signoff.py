"""Issue 32, shared case c-signoff: the block's sign-off settings are the kit's own.

The kit's values are read from its files (scarpshift.block.signoff) and must be the ones the
case names; the block's SDC, read by OpenSTA and written back, must apply each of them, and a
copy of the SDC one step past any of them, either way, must be told apart. The routed block's
checks at every corner are in test_60_block.py (it runs the flow once)."""
from __future__ import annotations

import re
from pathlib import Path

import pytest
import yaml

from scarpshift import cells
from scarpshift.block import signoff

ROOT = cells.repo_root()
SDC = ROOT / "block" / "scarp_block.sdc"
VERILOG = ROOT / "block" / "scarp_block.v"
SHARED = ROOT.parent / "shared" / "cases" / "c-signoff" / "signoff.yaml"
FIXTURE = Path(__file__).parent / "fixtures" / "c-signoff" / "signoff.yaml"
CASE = yaml.safe_load((SHARED if SHARED.is_file() else FIXTURE).read_text())
KEYS = {"clock_uncertainty_ns": "clock_uncertainty_ns", "timing_derate_percent": "timing_derate_percent",
        "max_fanout": "max_fanout"}


def test_kit_values_are_the_cases():
    k = signoff.kit()
    for name, entry in CASE["compare"].items():
        if "kit_value" in entry:
            assert k[KEYS[name]] == pytest.approx(float(entry["kit_value"]), abs=1e-12), name


def test_rc_corners_are_the_kits():
    cs = signoff.corners()
    own = [c for c in cs if not c.alternative]
    alt = [c for c in cs if c.alternative]
    # the kit's sign-off: nom RC with its patterns rules at each PVT corner of STA_CORNERS
    assert {c.name for c in own} == {"nom_fast_1p32V_m40C", "nom_slow_1p08V_125C", "nom_typ_1p20V_25C"}
    assert {c.ours for c in own} == {"tt", "ss", "ff"}
    # the case's rule files: the openrcx min / nom / max rules, each at every PVT corner
    pattern = CASE["compare"]["rc_corners"]["kit_files"]
    m = re.match(r"(.*)\{(.*)\}(.*)", pattern)
    files = {f"{m.group(1)}{x}{m.group(3)}" for x in m.group(2).split(",")}
    got = {str(c.rules.relative_to(c.rules.parents[3])) for c in alt}
    assert files == got
    assert {(c.rc, c.pvt) for c in alt} == {(rc, c.pvt) for rc in ("min", "nom", "max") for c in own}
    for c in alt:
        assert c.rules.name == f"ihp-sg13g2.{c.rc}.magic.rules"


def test_block_sdc_applies_every_kit_value(tmp_path):
    a = signoff.applied(SDC, VERILOG, "scarp_block", tmp_path)
    assert signoff.compare(signoff.kit(), a) == []


SDC_DAMAGES = {
    # (text in the SDC, replacement, what must be told)
    "uncertainty low": ("set_clock_uncertainty 0.25", "set_clock_uncertainty 0.24", "clock uncertainty"),
    "uncertainty high": ("set_clock_uncertainty 0.25", "set_clock_uncertainty 0.26", "clock uncertainty"),
    "uncertainty setup only": ("set_clock_uncertainty 0.25", "set_clock_uncertainty -setup 0.25", "(hold)"),
    "no uncertainty": ("set_clock_uncertainty 0.25 [get_clocks clk]", "", "clock uncertainty"),
    "early derate low": ("-early 0.95", "-early 0.94", "derate early"),
    "early derate high": ("-early 0.95", "-early 0.96", "derate early"),
    "late derate low": ("-late 1.05", "-late 1.04", "derate late"),
    "late derate high": ("-late 1.05", "-late 1.06", "derate late"),
    "no derate": ("set_timing_derate -late 1.05", "", "derate late"),
    "fanout low": ("set_max_fanout 10", "set_max_fanout 9", "max fanout"),
    "fanout high": ("set_max_fanout 10", "set_max_fanout 11", "max fanout"),
    "no fanout": ("set_max_fanout 10 [current_design]", "", "max fanout"),
    "load low": ("set_load 0.006", "set_load 0.005", "output load"),
    "load high": ("set_load 0.006", "set_load 0.007", "output load"),
    "io delay low": ("set_output_delay [expr 0.2", "set_output_delay [expr 0.19", "input/output delay"),
    "io delay high": ("set_input_delay  [expr 0.2", "set_input_delay  [expr 0.21", "input/output delay"),
    "driving cell": ("-lib_cell sg13g2_buf_4", "-lib_cell sg13g2_buf_2", "driving cell"),
}


@pytest.mark.parametrize("name", sorted(SDC_DAMAGES))
def test_sdc_one_step_past_a_kit_value_fails(tmp_path, name):
    old, new, told = SDC_DAMAGES[name]
    text = SDC.read_text()
    assert old in text, f"{SDC}: no {old!r} to damage"
    bad = tmp_path / "bad.sdc"
    bad.write_text(text.replace(old, new, 1))
    faults = signoff.compare(signoff.kit(), signoff.applied(bad, VERILOG, "scarp_block", tmp_path / "w"))
    assert any(told in f for f in faults), faults


def test_kit_file_without_a_setting_is_one_clear_error(tmp_path, monkeypatch):
    real = signoff.tech.kit_file(signoff.KIT_STD_CONFIG)
    fake = tmp_path / "config.tcl"
    fake.write_text(real.read_text().replace("set ::env(MAX_FANOUT_CONSTRAINT)", "#set ::env(MAX_FANOUT_CONSTRAINT)"))
    orig = signoff.tech.kit_file
    monkeypatch.setattr(signoff.tech, "kit_file", lambda rel: fake if rel == signoff.KIT_STD_CONFIG else orig(rel))
    with pytest.raises(signoff.SignoffError, match=r"config\.tcl: no MAX_FANOUT_CONSTRAINT"):
        signoff.kit()


def test_violator_reader_reads_each_check():
    """The three checks as report_check_types prints them (a fanout's slack may be blank)."""
    text = """max slew

Pin                                        Limit        Slew       Slack
------------------------------------------------------------------------
u_trx/PAD                                  2.507      11.011      -8.504 (VIOLATED)

max capacitance

Pin                                        Limit         Cap       Slack
------------------------------------------------------------------------
u_trx/PAD                                  0.300       0.330      -0.030 (VIOLATED)

max fanout

Pin                                        Limit      Fanout       Slack
------------------------------------------------------------------------
_12_/X                                    10.000      11.000      -1.000 (VIOLATED)
_24_/Y                                    1      2        (VIOLATED)
"""
    from scarpshift.block import pnr
    assert pnr.violators(text) == [("slew", "u_trx/PAD", 2.507, 11.011), ("capacitance", "u_trx/PAD", 0.3, 0.33),
                                   ("fanout", "_12_/X", 10.0, 11.0), ("fanout", "_24_/Y", 1.0, 2.0)]
