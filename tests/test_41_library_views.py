"""Level 4: the library views under lib/ (LEF, Verilog, CDL) and the Metal5 strap plan.

The LEF tests read the GDS that the session's `results` fixture built (as `make all` did);
the Verilog and CDL ones need no build."""
import re
import subprocess
from pathlib import Path

import pytest

from scarpshift.views.lefcheck import macro_texts
from scarpshift import cells, tech
from scarpshift.verify.netlist import top_subckt
from scarpshift.verify.tools import require
from scarpshift.views import lefcheck
from scarpshift.views.cdl import write_cdl
from scarpshift.views.lef import write_lef
from scarpshift.views.verilog import write_verilog

ROOT = Path(__file__).resolve().parents[1]
SPECS = cells.discover()
NAMES = [s.name for s in SPECS]


@pytest.fixture(scope="module")
def fresh_lef(results, tmp_path_factory):
    from scarpshift.flow import BUILD
    return write_lef(SPECS, BUILD / "gds", tmp_path_factory.mktemp("lef") / "scarp_dh.lef")


# ---- LEF -----------------------------------------------------------------------------



def _outside_macros(text: str) -> str:
    out, cur = [], None
    for line in text.splitlines():
        if line.startswith("MACRO "):
            cur = line.split()[1]
        elif cur is None:
            out.append(line)
        elif line.strip() == f"END {cur}":
            cur = None
    return "\n".join(out)


def test_committed_lef_header_site_and_classes(fresh_lef):
    committed = (ROOT / "lib" / "scarp_dh.lef").read_text()
    assert _outside_macros(committed) == _outside_macros(fresh_lef.read_text()), \
        "lib/scarp_dh.lef header or SITE is stale: run `make views`"
    head = committed.splitlines()[:3]
    assert "scarpshift.views.lef" in head[0] and re.search(r"sha256:[0-9a-f]{12}", head[1]) and tech.kit_version() in head[2]
    macros = macro_texts(committed)
    for s in SPECS:
        m = macros[s.name]
        assert f"CLASS {s.raw['lef_class']} ;" in m
        for p in top_subckt(s.cdl, s.name).pins:
            assert f"PIN {p}\n" in m + "\n", f"{s.name}: pin {p} of the schematic missing in the LEF"
            if p in ("VDD", "VDD2", "VDDH"):
                assert re.search(rf"PIN {p}\n    DIRECTION INOUT ;\n    USE POWER ;", m)
            if p == "VSS":
                assert re.search(r"PIN VSS\n    DIRECTION INOUT ;\n    USE GROUND ;", m)
    classes = {s.family: s.raw["lef_class"] for s in SPECS}
    assert classes["fill"] == "CORE SPACER" and classes["tap"] == "CORE WELLTAP"


@pytest.mark.parametrize("name", NAMES)
def test_lef_pins_lie_on_their_gds_shapes(fresh_lef, name):
    from scarpshift.flow import BUILD
    assert lefcheck.check(fresh_lef, BUILD / "gds", [name]) == []


def test_lef_vs_gds_check_catches_a_moved_pin_a_swapped_pin_and_a_wrong_size(fresh_lef):
    from scarpshift.flow import BUILD
    text = fresh_lef.read_text()
    m = macro_texts(text)["scarp_lsbias"]
    # move every rectangle of pin A one site to the right
    pa = m[m.index("  PIN A\n"):m.index("  END A\n")]
    def shift(mo):
        x0, y0, x1, y1 = (float(v) for v in mo.groups())
        return f"RECT {x0 + 0.48:.3f} {y0:.3f} {x1 + 0.48:.3f} {y1:.3f} ;"
    moved = re.sub(r"RECT (\S+) (\S+) (\S+) (\S+) ;", shift, pa)
    bad1 = m.replace(pa, moved)
    # give the VDD2 bands to VSS and VSS's shapes to VDD2
    bad2 = m.replace("PIN VDD2\n", "PIN TMP\n").replace("END VDD2\n", "END TMP\n") \
            .replace("PIN VSS\n", "PIN VDD2\n").replace("END VSS\n", "END VDD2\n") \
            .replace("PIN TMP\n", "PIN VSS\n").replace("END TMP\n", "END VSS\n")
    bad3 = re.sub(r"SIZE (\S+) BY", lambda mo: f"SIZE {float(mo.group(1)) + 0.48:.2f} BY", m)
    for bad, what in ((bad1, "scarp_lsbias/A"), (bad2, "scarp_lsbias/VDD2"), (bad3, "SIZE")):
        p = fresh_lef.parent / "bad.lef"
        p.write_text(text.replace(m, bad))
        found = lefcheck.check(p, BUILD / "gds", ["scarp_lsbias"])
        assert any(what in f for f in found), (what, found)
    assert lefcheck.check(fresh_lef, BUILD / "gds", ["scarp_lsbias"]) == []


# ---- Verilog and CDL -----------------------------------------------------------------

@pytest.mark.parametrize("view,writer", [("scarp.v", write_verilog), ("scarp.cdl", write_cdl)])
def test_committed_view_is_what_the_generator_gives(tmp_path, view, writer):
    fresh = writer(SPECS, tmp_path / view).read_text()
    assert (ROOT / "lib" / view).read_text() == fresh, f"lib/{view} is stale: run `make views`"


def test_stale_view_is_caught(tmp_path):
    """The comparison above is not vacuous: a changed model changes the view."""
    import shutil as sh
    root = tmp_path / "cells"
    sh.copytree(ROOT / "cells" / "scarp_inv_1", root / "scarp_inv_1")
    spec = cells.load("scarp_inv_1", root)
    a = write_verilog([spec], tmp_path / "a.v").read_text()
    v = spec.verilog
    v.write_text(v.read_text().replace("~A", "A"))
    assert write_verilog([spec], tmp_path / "b.v").read_text() != a


@pytest.mark.parametrize("defines", [[], ["-DUSE_POWER_PINS"]])
def test_verilog_library_compiles_with_and_without_power_pins(tmp_path, defines):
    r = subprocess.run([require("iverilog", "install iverilog (make setup)"), *defines, "-o", str(tmp_path / "a.out"), str(ROOT / "lib" / "scarp.v")],
                       capture_output=True, text=True)
    assert r.returncode == 0 and not r.stderr.strip(), r.stderr


def test_verilog_power_pins_are_the_schematic_supplies():
    text = (ROOT / "lib" / "scarp.v").read_text()
    for s in SPECS:
        m = re.search(rf"module {s.name} \((.*?)\);", text, re.S)
        assert m, s.name
        guarded = re.search(r"`ifdef USE_POWER_PINS\n(.*?)\n`endif", m.group(1), re.S).group(1)
        names = re.findall(r"\b(VDD2|VDDH|VDD|VSS)\b", guarded)
        assert names == [p for p in top_subckt(s.cdl, s.name).pins if p in ("VDD", "VDD2", "VDDH", "VSS")]


def test_cdl_library_holds_every_cell_once():
    from scarpshift.verify.netlist import read_cdl
    subs = read_cdl(ROOT / "lib" / "scarp.cdl")
    assert sorted(subs) == sorted(NAMES)
    for s in SPECS:
        assert subs[s.name].pins == top_subckt(s.cdl, s.name).pins


def _openroad_read(lef: Path, tmp: Path) -> str:
    kit = tech.kit_file("libs.ref/sg13g2_stdcell/lef")
    tcl = tmp / "read.tcl"
    tcl.write_text(f"read_lef {kit / 'sg13g2_tech.lef'}\nread_lef {kit / 'sg13g2_stdcell.lef'}\nread_lef {lef}\nexit\n")
    r = subprocess.run([require("openroad", "install OpenROAD (the flow's openroad on PATH)"), "-no_init", "-exit",
                        str(tcl)], capture_output=True, text=True)
    return r.stdout + r.stderr


def test_openroad_reads_the_committed_lef_cleanly(tmp_path):
    log = _openroad_read(ROOT / "lib" / "scarp_dh.lef", tmp_path)
    assert f"created {len(NAMES)} library cells" in log, log
    assert not re.search(r"ERROR|WARNING", log), log
    # not vacuous: a keyword the parser does not know is reported
    bad = tmp_path / "bad.lef"
    bad.write_text((ROOT / "lib" / "scarp_dh.lef").read_text().replace("    SHAPE ABUTMENT ;", "    NOSUCHKEYWORD ;", 1))
    assert "ERROR" in _openroad_read(bad, tmp_path)
