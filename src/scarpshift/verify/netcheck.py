"""Net check for cells without devices (fill, tap), where the kit's LVS has nothing to compare.

Extracts the layout's nets with KLayout (metals, vias, contacts, taps, NWell and the
common substrate, on the kit's layers) and requires: no transistor in the layout; every
schematic pin is a labelled net; no label names a net the schematic lacks; each pin is
one net, except those listed as ``must_join`` in cell.yaml (joined by the placer's
rails, as LEF MUSTJOINALLPORTS says), which must still be present.
"""
from __future__ import annotations

from collections import defaultdict
from pathlib import Path

import klayout.db as kdb

from .. import tech

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
VIAS = ["Via1", "Via2", "Via3", "Via4"]


def extract_nets(gds: Path, top: str) -> tuple[dict[str, int], bool]:
    """Return ({label: number of distinct nets carrying it}, layout_has_transistor)."""
    ly = kdb.Layout()
    ly.read(str(gds))
    cell = ly.cell(top)
    if cell is None:
        raise ValueError(f"{gds}: no cell {top}")

    def li(name):
        return ly.layer(*tech.layer(name))

    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(ly, cell, []))
    reg = {n: l2n.make_layer(li(n), n) for n in ["Activ", "GatPoly", "pSD", "NWell", "Cont"] + METALS + VIAS}
    texts = {m: l2n.make_text_layer(li(f"{m}.text"), f"{m}_text") for m in METALS}
    has_fet = not (reg["Activ"] & reg["GatPoly"]).is_empty()
    ptap = reg["Activ"] & reg["pSD"] - reg["NWell"]
    ntap = reg["Activ"] - reg["pSD"] & reg["NWell"]
    l2n.register(ptap, "ptap")
    l2n.register(ntap, "ntap")
    for n in ["Cont", "NWell", "GatPoly"] + METALS + VIAS:
        l2n.connect(reg[n])
    l2n.connect(ptap)
    l2n.connect(ntap)
    l2n.connect(reg["Cont"], ptap)
    l2n.connect(reg["Cont"], ntap)
    l2n.connect(reg["Cont"], reg["GatPoly"])
    l2n.connect(ntap, reg["NWell"])
    l2n.connect_global(ptap, "substrate")
    l2n.connect(reg["Cont"], reg["Metal1"])
    for lo, via, hi in zip(METALS, VIAS, METALS[1:]):
        l2n.connect(reg[lo], reg[via])
        l2n.connect(reg[via], reg[hi])
    for m in METALS:
        l2n.connect(reg[m], texts[m])
    l2n.extract_netlist()
    circ = l2n.netlist().circuit_by_name(top)
    count: dict[str, int] = defaultdict(int)
    if circ is not None:
        for net in circ.each_net():
            for name in set(net.name.split(",")) if net.name else ():
                count[name.strip()] += 1
    return dict(count), has_fet


def check(gds: Path, top: str, pins: list[str], must_join=()) -> tuple[bool, str]:
    nets, has_fet = extract_nets(gds, top)
    problems = []
    if has_fet:
        problems.append("layout has a transistor the schematic lacks")
    for p in pins:
        n = nets.get(p, 0)
        if n == 0:
            problems.append(f"pin {p} not found in layout")
        elif n > 1 and p not in must_join:
            problems.append(f"pin {p} split into {n} nets")
    for name in nets:
        if name not in pins:
            problems.append(f"layout net {name} not in schematic")
    if problems:
        return False, "; ".join(problems)
    return True, "nets " + ", ".join(f"{p}({nets[p]} rail{'s' if nets[p] > 1 else ''})" for p in pins)
