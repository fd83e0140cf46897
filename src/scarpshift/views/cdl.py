"""``lib/scarp.cdl``: the library's schematics, each cell's hand-written
``cells/<cell>/<cell>.cdl`` (the one its kit LVS is run against), one after another."""
from __future__ import annotations

from pathlib import Path

from ..verify.netlist import top_subckt
from .header import header

SOURCES = ["cells/*/*.cdl", "src/scarpshift/views/cdl.py", "src/scarpshift/views/header.py"]


def write_cdl(specs, out: Path) -> Path:
    lines = header("scarpshift.views.cdl (scarp views) from cells/*/<cell>.cdl", SOURCES, "*") + [
        "* Devices: ihp-sg13g2 sg13_lv_nmos/pmos, sg13_hv_nmos/pmos (CDL, M cards, as the kit's stdcell CDL).", ""]
    for spec in specs:
        top_subckt(spec.cdl, spec.name)   # each file must hold its cell's subcircuit
        lines += [f"* ---- {spec.name} (cells/{spec.name}/{spec.name}.cdl)", spec.cdl.read_text().rstrip(), ""]
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines) + "\n")
    return out
