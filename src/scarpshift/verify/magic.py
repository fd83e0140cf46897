"""Magic extraction with the kit's tech: an LVS netlist and one with parasitic caps."""
from __future__ import annotations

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
        work / "magic.log", cwd=work, timeout=600)
    out = Extraction(work / f"{top}_lvs.spice", work / f"{top}_pex.spice")
    for p in (out.lvs, out.pex):
        if not p.is_file() or f"{top}" not in p.read_text(errors="replace"):
            raise ToolError(f"{work / 'magic.log'}: Magic wrote no netlist {p.name}; read the log")
    return out


def count_devices(spice: Path) -> int:
    return sum(1 for line in spice.read_text().splitlines()
               if line[:1] in "XxMm" and ("sg13_" in line))
