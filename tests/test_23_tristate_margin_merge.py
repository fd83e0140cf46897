"""The tri-state logic check, the stress-margin sweep and the finger merge, each proven on
hand-written inputs with a known answer and a known-bad case."""
import shutil
from pathlib import Path

import pytest

from scarpshift import cells
from scarpshift.char import margin
from scarpshift.sim.tristate import check_tristate
from scarpshift.verify.merge import merge
from scarpshift.verify.netlist import NetlistError

CASES = Path(__file__).parent / "cases"


def test_tristate_buffer_matches_its_model(tmp_path):
    s = cells.load("scarp_ttri", CASES / "tristate")
    (r,) = check_tristate(s, s.folder / "scarp_ttri.spice", tmp_path)
    assert r.ok and r.vectors == 16 and r.released == 8, r.note


def test_a_pad_driven_while_oe_is_low_is_caught(tmp_path):
    # the same cell with its output stage always enabled (the nand/nor see OE = 1)
    root = tmp_path / "cells"
    shutil.copytree(CASES / "tristate" / "scarp_ttri", root / "scarp_ttri")
    sp = root / "scarp_ttri" / "scarp_ttri.spice"
    t = sp.read_text().replace("X3 XU OE VSS", "X3 XU VDD VSS").replace("X5 PUN OE VDD", "X5 PUN VDD VDD") \
        .replace("X7 PD OEB VSS", "X7 PD VSS VSS").replace("X9 PD OEB YD", "X9 PD VSS YD")
    sp.write_text(t)
    s = cells.load("scarp_ttri", root)
    (r,) = check_tristate(s, sp, tmp_path / "w")
    assert not r.ok
    assert all("pad released" in m or "DIN" in m for m in r.mismatches)
    assert any("pad released" in m for m in r.mismatches), r.mismatches


def test_margin_of_a_single_blocking_device(tmp_path):
    s = cells.load("scarp_tblock", CASES / "margin")
    (m,) = margin.run(s, s.folder / "scarp_tblock.spice", tmp_path, ("tt",))
    # |Vgd| = PAD - 1.2 V bounds the margin at 2.40 V; |Vds| = PAD - M, with M a little
    # below VDD (X0 passes M up to about VDD - Vth at leakage current), binds a little lower.
    # Either way the 3.3 V swing itself fails and X0 is the device named.
    assert m.pad_swing == pytest.approx(3.3)
    assert m.vmax is not None and 2.0 < m.vmax <= 2.40 + 1e-9, m
    assert m.worst_at_max.startswith("X0")


def _two_fingers(tmp_path, extra=""):
    cdl = tmp_path / "c.cdl"
    cdl.write_text(".SUBCKT c A Y VDD VSS\nMN Y A VSS VSS sg13_lv_nmos m=1 w=2u l=130n ng=2\n.ENDS\n")
    pex = tmp_path / "c.spice"
    pex.write_text(".subckt c A Y VDD VSS\nX0 Y A VSS VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=1u l=0.13u\n"
                   "X1 VSS A Y VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=1u l=0.13u\n" + extra +
                   "C0 A Y 0.5f\n.ends\n")
    return cdl, pex


def test_fingers_merge_into_the_schematic_device(tmp_path):
    cdl, pex = _two_fingers(tmp_path)
    out = merge(pex, cdl, "c", tmp_path / "m.spice").read_text()
    xs = [ln for ln in out.splitlines() if ln.startswith("X")]
    assert len(xs) == 1 and xs[0].startswith("XMN Y A VSS VSS sg13_lv_nmos w=2e-06") and "ng=2" in xs[0], xs
    assert "C0 A Y 0.5f" in out


def test_an_extracted_device_the_schematic_lacks_is_an_error(tmp_path):
    cdl, pex = _two_fingers(tmp_path, "X2 Y VDD VSS VSS sg13_lv_nmos w=1u l=0.13u\n")
    with pytest.raises(NetlistError, match="differ"):
        merge(pex, cdl, "c", tmp_path / "m.spice")
