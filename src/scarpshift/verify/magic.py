"""Magic extraction with the kit's tech: an LVS netlist and one with parasitic caps."""
from __future__ import annotations

import re
import shutil
from dataclasses import dataclass
from pathlib import Path

from .. import tech
from .tools import ToolError, require, run, require_gds_top

MAGICRC = "libs.tech/magic/ihp-sg13g2.magicrc"

SCRIPT = """\
gds read {gds}
load {top}
select top cell
extract do local
extract all
ext2spice lvs
ext2spice -o {top}_lvs.spice
ext2spice cthresh 0
ext2spice rthresh 0
ext2spice -o {top}_pex.spice
quit -noprompt
"""


@dataclass
class Extraction:
    lvs: Path  # devices and nets only
    pex: Path  # with parasitic capacitances


def extract(gds: Path, top: str, work: Path) -> Extraction:
    """Extract in a scratch folder (Magic writes .ext files beside itself)."""
    magic = require("magic", "install Magic (it is on PATH on the project's machines)")
    gds = Path(gds)
    require_gds_top(gds, top)
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    (work / "extract.tcl").write_text(SCRIPT.format(gds=gds.resolve(), top=top))
    run([magic, "-dnull", "-noconsole", "-rcfile", str(tech.kit_file(MAGICRC)), "extract.tcl"],
        work / "magic.log", cwd=work)
    out = Extraction(work / f"{top}_lvs.spice", work / f"{top}_pex.spice")
    for p in (out.lvs, out.pex):
        if not p.is_file() or f"{top}" not in p.read_text(errors="replace"):
            raise ToolError(f"{work / 'magic.log'}: Magic wrote no netlist {p.name}; read the log")
    out.pex.write_text(canonical_caps(out.pex.read_text()))
    return out


_CAP = re.compile(r"^C\d+\s+(\S+)\s+(\S+)\s+(\S+)\s*(\$.*)?$")


def canonical_caps(text: str) -> str:
    """The netlist with each run of parasitic capacitor lines in one fixed order.

    Magic writes the same capacitors in an order that changes from run to run (seen: two
    clean builds of one GDS). ngspice then sums them in another order, and the Liberty's
    last digits moved. Each capacitor's two nodes are put in name order, the run is sorted
    by (node, node, value) and renumbered C0, C1, ...: the same extraction, one text.
    A trailing comment (Magic's ``$ **FLOATING``) stays with its capacitor: it must not end
    the run (two runs numbered from C0 give ngspice a capacitor named twice)."""
    out, run_ = [], []

    def flush():
        caps = sorted((tuple(sorted(m[:2])), m[2], m[3] or "") for m in run_)
        out.extend(f"C{k} {a} {b} {v}" + (f" {c}" if c else "") for k, ((a, b), v, c) in enumerate(caps))
        run_.clear()
    for line in text.splitlines():
        m = _CAP.match(line)
        if m:
            run_.append(m.groups())
            continue
        flush()
        out.append(line)
    flush()
    return "\n".join(out) + ("\n" if text.endswith("\n") else "")


def count_devices(spice: Path) -> int:
    return sum(1 for line in spice.read_text().splitlines()
               if line[:1] in "XxMm" and ("sg13_" in line))
