"""netgen LVS, the second opinion: Magic's extracted netlist against our schematic."""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from .. import tech
from .netlist import cdl_to_spice
from .tools import ToolError, require, run

SETUP = "libs.tech/netgen/ihp-sg13g2_setup.tcl"


@dataclass
class NetgenResult:
    match: bool
    report: Path


def compare(layout_spice: Path, cdl: Path, top: str, work: Path) -> NetgenResult:
    netgen = require("netgen", "install netgen (it is on PATH on the project's machines)")
    work.mkdir(parents=True, exist_ok=True)
    sch = cdl_to_spice(cdl, work / f"{top}_schematic.spice")
    out = work / "netgen.out"
    if out.exists():
        out.unlink()
    run([netgen, "-batch", "lvs", f"{Path(layout_spice).resolve()} {top}", f"{sch.resolve()} {top}",
         str(tech.kit_file(SETUP)), str(out.resolve())], work / "netgen.log", cwd=work)
    if not out.is_file():
        raise ToolError(f"{work / 'netgen.log'}: netgen wrote no report; read the log")
    text = out.read_text(errors="replace")
    # a device whose W or L differs beyond the kit setup's tolerance still ends in "Circuits
    # match uniquely.", followed by "Property errors were found.": that is a mismatch too
    ok = ("Circuits match uniquely." in text and "Netlists do not match" not in text
          and "Property errors were found" not in text)
    return NetgenResult(ok, out)
