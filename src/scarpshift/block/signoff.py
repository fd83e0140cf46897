"""The block's sign-off settings, read from the kit's own files and compared with what the
block's STA applies.

The kit's sign-off (its LibreLane configuration):

- ``libs.tech/librelane/sg13g2_stdcell/config.tcl``: CLOCK_UNCERTAINTY_CONSTRAINT (ns),
  TIME_DERATING_CONSTRAINT (%: early 1 - d/100, late 1 + d/100), MAX_FANOUT_CONSTRAINT,
  OUTPUT_CAP_LOAD (fF), IO_DELAY_CONSTRAINT (% of the clock period), SYNTH_DRIVING_CELL /
  SYNTH_DRIVING_CELL_PIN. (CLOCK_TRANSITION_CONSTRAINT is an ideal clock's; the routed block's
  clock is propagated through its tree, so it is not compared.)
- ``libs.tech/librelane/config.tcl``: the Liberty files of each corner (``LIB``), the corners
  STA signs off (``STA_CORNERS``, rc_pvt) and the OpenRCX rules of each RC corner
  (``RCX_RULESETS``). Lines the kit leaves commented out there (its alternative set: the
  openrcx min / nom / max rules at every corner) are read as the kit's alternative corners.

What the block applies is read back from OpenSTA itself: the SDC is read on the design (or on
a netlist of its ports) and written out again by ``write_sdc``, whose resolved numbers are
compared (:func:`applied`).
"""
from __future__ import annotations

import re
import tempfile
from dataclasses import dataclass
from pathlib import Path

from .. import tech

KIT_STD_CONFIG = "libs.tech/librelane/sg13g2_stdcell/config.tcl"
KIT_CONFIG = "libs.tech/librelane/config.tcl"
#: how close an applied number must be to the kit's (write_sdc prints 4 decimals)
EXACT = 1e-6


class SignoffError(RuntimeError):
    pass


def _expand(text: str) -> str:
    root = tech.pdk_root()
    return (text.replace("$::env(PDK_ROOT)/$::env(PDK)", str(root))
            .replace("$::env(STD_CELL_LIBRARY)", "sg13g2_stdcell"))


def _sets(text: str) -> dict[str, str]:
    """`set ::env(NAME) value` lines that are not comments."""
    out = {}
    for m in re.finditer(r'^\s*set\s+::env\((\w+)\)\s+"?([^"\n]*?)"?\s*$', text, re.M):
        out[m.group(1)] = m.group(2).strip()
    return out


def _dict_sets(text: str, var: str, commented: bool) -> dict[str, list[str]]:
    """`dict set ::env(var) "key" "v1 v2 ..."` lines (with continuation lines), active or
    commented out (``#dict set``)."""
    out = {}
    lead = r"^\s*#\s*" if commented else r"^\s*"
    pat = lead + r'dict set ::env\(' + var + r'\)\s+"([^"]+)"\s+"((?:[^"\\]|\\\n)*)"'
    for m in re.finditer(pat, text, re.M):
        out[m.group(1)] = _expand(m.group(2).replace("\\\n", " ")).split()
    return out


def _list_var(text: str, var: str) -> list[str]:
    m = re.search(r'^\s*set ::env\(' + var + r'\)\s+"((?:[^"\\]|\\\n)*)"', text, re.M)
    if not m:
        raise SignoffError(f"{tech.pdk_root() / KIT_CONFIG}: no active set ::env({var}); check the kit installation")
    return m.group(1).replace("\\\n", " ").split()


@dataclass(frozen=True)
class Corner:
    """One sign-off corner: an RC corner (its OpenRCX rules) at a PVT corner (its Liberty)."""
    name: str               # the kit's name, e.g. nom_typ_1p20V_25C
    rc: str                 # min | nom | max
    pvt: str                # e.g. typ_1p20V_25C
    rules: Path             # OpenRCX rules
    kit_libs: tuple         # the kit's Liberty files of the PVT corner
    ours: str               # our corner (tt, ss, ff): the one whose kit_lib is among kit_libs
    alternative: bool       # from the kit's commented-out set


def kit() -> dict:
    """The kit's sign-off settings (numbers in ns, %, pF)."""
    std_p, top_p = tech.kit_file(KIT_STD_CONFIG), tech.kit_file(KIT_CONFIG)
    std = _sets(std_p.read_text())
    need = ("CLOCK_UNCERTAINTY_CONSTRAINT", "TIME_DERATING_CONSTRAINT", "MAX_FANOUT_CONSTRAINT",
            "OUTPUT_CAP_LOAD", "IO_DELAY_CONSTRAINT", "SYNTH_DRIVING_CELL", "SYNTH_DRIVING_CELL_PIN")
    missing = [k for k in need if k not in std]
    if missing:
        raise SignoffError(f"{std_p}: no {', '.join(missing)}; check the kit installation")
    return {
        "clock_uncertainty_ns": float(std["CLOCK_UNCERTAINTY_CONSTRAINT"]),
        "timing_derate_percent": float(std["TIME_DERATING_CONSTRAINT"]),
        "max_fanout": float(std["MAX_FANOUT_CONSTRAINT"]),
        "output_load_pf": float(std["OUTPUT_CAP_LOAD"]) / 1000,
        "io_delay_percent": float(std["IO_DELAY_CONSTRAINT"]),
        "driving_cell": f"{std['SYNTH_DRIVING_CELL']}/{std['SYNTH_DRIVING_CELL_PIN']}",
    }


def corners() -> list[Corner]:
    """The kit's sign-off corners (STA_CORNERS with RCX_RULESETS and LIB), then its alternative
    set (the commented-out corners and rules)."""
    from ..char.lib.corners import CORNERS
    p = tech.kit_file(KIT_CONFIG)
    text = p.read_text()
    libs = _dict_sets(text, "LIB", False)
    out = []
    for alt in (False, True):
        rules = _dict_sets(text, "RCX_RULESETS", alt)
        if alt:
            m = re.search(r"^#set ::env\(STA_CORNERS\)\s+\"\\\n((?:#.*\n)+?)#\"", text, re.M)
            names = re.sub(r"[#\\]", " ", m.group(1)).split() if m else []
        else:
            names = _list_var(text, "STA_CORNERS")
        for name in names:
            rc, pvt = name.split("_", 1)
            rule = next((Path(v[0]) for k, v in rules.items() if re.fullmatch(k.replace("*", ".*"), name)), None)
            lib = next((v for k, v in libs.items() if re.fullmatch(k.replace("*", ".*"), name)), None)
            if rule is None or lib is None:
                raise SignoffError(f"{p}: corner {name} has no {'RCX_RULESETS' if rule is None else 'LIB'} entry")
            ours = [c for c, (io, _) in CORNERS.items() if any(Path(x).stem == io for x in lib)]
            if len(ours) != 1:
                raise SignoffError(f"{p}: corner {name}: none of our corners (char/lib/corners.py) takes "
                                   f"its Liberty {', '.join(Path(x).name for x in lib)}")
            out.append(Corner(name, rc, pvt, rule, tuple(Path(x) for x in lib), ours[0], alt))
    if not any(not c.alternative for c in out):
        raise SignoffError(f"{p}: no sign-off corner read; check the kit installation")
    return out


# ---------------------------------------------------------------- what the STA applies

def parse_written(text: str, clock: str = "clk") -> dict:
    """The settings in an SDC as OpenSTA's write_sdc prints it (resolved numbers)."""
    out: dict = {}
    m = re.search(r"^create_clock -name (\S+) -period ([\d.]+)", text, re.M)
    period = float(m.group(2)) if m else None
    out["clock_period_ns"] = period
    unc = re.findall(r"^set_clock_uncertainty(?: -(setup|hold))? ([\d.]+) (\S+)", text, re.M)
    for kind, v, _ in unc:
        for k in ((kind,) if kind else ("setup", "hold")):
            out[f"clock_uncertainty_{k}_ns"] = float(v)
    for k, v in re.findall(r"^set_timing_derate -(early|late) ([\d.]+)\s*$", text, re.M):
        out[f"derate_{k}"] = float(v)
    m = re.search(r"^set_max_fanout ([\d.]+) \[current_design\]", text, re.M)
    out["max_fanout"] = float(m.group(1)) if m else None
    out["output_load_pf"] = sorted({float(v) for v in re.findall(r"^set_load -pin_load ([\d.]+) \[get_ports", text, re.M)})
    ins = [float(v) for v in re.findall(r"^set_input_delay ([\d.]+) -clock", text, re.M)]
    outs = [float(v) for v in re.findall(r"^set_output_delay ([\d.]+) -clock", text, re.M)]
    out["io_delay_percent"] = sorted({round(100 * v / period, 6) for v in ins + outs}) if period else []
    out["driving_cell"] = sorted({f"{a}/{b}" for a, b in re.findall(
        r"^set_driving_cell -lib_cell (\S+) -pin \{?(\w+)\}?", text, re.M)})
    return out


def compare(k: dict, a: dict) -> list[str]:
    """Where the applied settings a differ from the kit's k (empty: they agree)."""
    bad = []

    def eq(x, y):
        return x is not None and abs(x - y) <= EXACT

    for edge in ("setup", "hold"):
        v = a.get(f"clock_uncertainty_{edge}_ns")
        if not eq(v, k["clock_uncertainty_ns"]):
            bad.append(f"clock uncertainty ({edge}) {v} ns, kit {k['clock_uncertainty_ns']} ns")
    for edge, want in (("early", 1 - k["timing_derate_percent"] / 100), ("late", 1 + k["timing_derate_percent"] / 100)):
        v = a.get(f"derate_{edge}")
        if not eq(v, want):
            bad.append(f"timing derate {edge} {v}, kit {want:g} ({k['timing_derate_percent']:g} %)")
    if not eq(a.get("max_fanout"), k["max_fanout"]):
        bad.append(f"max fanout {a.get('max_fanout')}, kit {k['max_fanout']:g}")
    if len(a.get("output_load_pf", [])) != 1 or not eq(a["output_load_pf"][0], k["output_load_pf"]):
        bad.append(f"output load {a.get('output_load_pf')} pF, kit {k['output_load_pf']:g} pF")
    if len(a.get("io_delay_percent", [])) != 1 or not eq(a["io_delay_percent"][0], k["io_delay_percent"]):
        bad.append(f"input/output delay {a.get('io_delay_percent')} % of the period, kit {k['io_delay_percent']:g} %")
    if a.get("driving_cell") != [k["driving_cell"]]:
        bad.append(f"driving cell {a.get('driving_cell')}, kit {k['driving_cell']}")
    return bad


def applied(sdc: Path, verilog: Path, top: str, work: Path) -> dict:
    """The settings OpenSTA applies from an SDC on a design's ports: a netlist of the top
    module's ports only (read from the Verilog's port list), the kit's standard-cell Liberty
    (for the driving cell), read_sdc, then write_sdc, parsed."""
    from ..char.lib.simulate import KIT_STD_LIB
    from ..verify.tools import require, run
    src = Path(verilog).read_text()
    m = re.search(rf"module\s+{top}\s*\((.*?)\);", src, re.S)
    if not m:
        raise SignoffError(f"{verilog}: no module {top}; name the block's top module")
    ports = []
    for line in re.sub(r"//[^\n]*", "", m.group(1)).split(","):
        d = re.match(r"\s*(input|output|inout)\s+(?:wire\s+)?(\[[^\]]+\]\s*)?(\w+)", line)
        if d:
            ports.append(f"{d.group(1)} {d.group(2) or ''}{d.group(3)};")
    work.mkdir(parents=True, exist_ok=True)
    names = [p.split()[-1].rstrip(";") for p in ports]
    (work / "ports.v").write_text(f"module {top} ({', '.join(names)});\n  " + "\n  ".join(ports) + "\nendmodule\n")
    out = work / "applied.sdc"
    if out.exists():
        out.unlink()
    (work / "applied.tcl").write_text(
        f"read_liberty {tech.kit_file(KIT_STD_LIB)}\nread_verilog {work / 'ports.v'}\nlink_design {top}\n"
        f"read_sdc {sdc}\nwrite_sdc -no_timestamp {out}\nexit\n")
    log = work / "applied.log"
    run([require("sta", "install OpenSTA (sta)"), "-no_init", "-no_splash", "-exit", str(work / "applied.tcl")],
        log)
    if not out.is_file():
        raise SignoffError(f"{log}: OpenSTA wrote no SDC from {sdc}; read the log")
    return parse_written(out.read_text())


def check_sdc(sdc: Path, verilog: Path, top: str) -> list[str]:
    with tempfile.TemporaryDirectory() as d:
        return compare(kit(), applied(sdc, verilog, top, Path(d)))
