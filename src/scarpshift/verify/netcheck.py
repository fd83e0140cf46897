"""Net check for cells without devices (fill, tap), where the kit's LVS has nothing to compare,
and the tie check of every cell.

:func:`check` extracts the layout's nets with KLayout (metals, vias, contacts, taps, NWell
and the common substrate, on the kit's layers) and requires: no transistor in the layout;
every schematic pin is a labelled net; no label names a net the schematic lacks; each pin
is one net, except those listed as ``must_join`` in cell.yaml (joined by the placer's
rails, as LEF MUSTJOINALLPORTS says), which must still be present.

:func:`tie_faults` judges each tie on its own. Neither the net check above nor the kit's
LVS can: the substrate is one node, so a substrate tie that lost its contacts still sits
on the ground net through the other ties, and in a cell without devices nothing asks what
an NWell is tied to. Here the ties conduct only through their own contacts (neither the
well nor the substrate joins them), and:

- every substrate tie (Activ in pSD, outside NWell) reaches a ground pin;
- every well tie (Activ outside pSD, in NWell) reaches a power pin in a cell without
  devices; in a cell with devices it has contacts of its own (which net its well is on is
  the schematic's bulk, compared by the kit's LVS);
- a cell without devices has no diffusion other than ties;
- a well-tap cell (``lef_class ... WELLTAP``) ties every NWell region and every substrate
  region (the cell's boundary outside NWell, one per row) inside its boundary.

Ground and power pins are the library's supplies (``char.lib.corners.RAILS`` / ``GROUNDS``).
"""
from __future__ import annotations

from collections import defaultdict
from pathlib import Path

import klayout.db as kdb

from .. import tech

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
VIAS = ["Via1", "Via2", "Via3", "Via4"]


def _ties_of(act, psd, nw, poly):
    """(substrate ties, well ties) from these layers (flat or an extractor's): Activ in pSD
    outside NWell, Activ outside pSD in NWell, neither under GatPoly."""
    return ((act & psd) - nw) - poly, ((act - psd) & nw) - poly


def _read(gds: Path, top: str) -> tuple[kdb.Layout, kdb.Cell]:
    ly = kdb.Layout()
    ly.read(str(gds))
    cell = ly.cell(top)
    if cell is None:
        raise ValueError(f"{gds}: no cell {top}")
    cell.flatten(True)
    return ly, cell


def _nets(ly: kdb.Layout, cell: kdb.Cell, through_wells: bool):
    """The cell's nets (metals, vias, contacts, poly, ties, the metals' labels) extracted by
    KLayout on the kit's layers; ``through_wells``: the well ties also join their NWell and
    the substrate ties the common substrate. Returns (l2n, regions, substrate ties, well ties)."""
    def li(name):
        return ly.layer(*tech.layer(name))

    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(ly, cell, []))
    reg = {n: l2n.make_layer(li(n), n) for n in ["Activ", "GatPoly", "pSD", "NWell", "Cont"] + METALS + VIAS}
    texts = {m: l2n.make_text_layer(li(f"{m}.text"), f"{m}_text") for m in METALS}
    ptap, ntap = _ties_of(reg["Activ"], reg["pSD"], reg["NWell"], reg["GatPoly"])
    l2n.register(ptap, "ptap")
    l2n.register(ntap, "ntap")
    for lay in [ptap, ntap, reg["Cont"], reg["GatPoly"]] + [reg[n] for n in METALS + VIAS]:
        l2n.connect(lay)
    for lay in (ptap, ntap, reg["GatPoly"], reg["Metal1"]):
        l2n.connect(reg["Cont"], lay)
    for lo, via, hi in zip(METALS, VIAS, METALS[1:]):
        l2n.connect(reg[lo], reg[via])
        l2n.connect(reg[via], reg[hi])
    for m in METALS:
        l2n.connect(reg[m], texts[m])
    if through_wells:
        l2n.connect(reg["NWell"])
        l2n.connect(ntap, reg["NWell"])
        l2n.connect_global(ptap, "substrate")
    l2n.extract_netlist()
    return l2n, reg, ptap, ntap


def _names(net) -> set[str]:
    return {n.strip() for n in (net.name or "").split(",") if n.strip()}


def extract_nets(gds: Path, top: str) -> tuple[dict[str, int], bool]:
    """Return ({label: number of distinct nets carrying it}, layout_has_transistor)."""
    ly, cell = _read(gds, top)
    l2n, reg, _, _ = _nets(ly, cell, through_wells=True)
    has_fet = not (reg["Activ"] & reg["GatPoly"]).is_empty()
    circ = l2n.netlist().circuit_by_name(top)
    count: dict[str, int] = defaultdict(int)
    for net in circ.each_net() if circ is not None else ():
        for name in _names(net):
            count[name] += 1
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


def at(poly) -> str:
    """Where a polygon is, as the checks name it: its lower left corner in um."""
    b = poly.bbox()
    return f"({b.left * tech.DBU:g}, {b.bottom * tech.DBU:g})"


def _flat(ly: kdb.Layout, cell: kdb.Cell, name: str) -> kdb.Region:
    return kdb.Region(cell.begin_shapes_rec(ly.layer(*tech.layer(name)))).merged()


def tie_regions(ly: kdb.Layout, cell: kdb.Cell) -> tuple[kdb.Region, kdb.Region]:
    """(substrate ties, well ties) of a flat cell, merged."""
    sub, well = _ties_of(*(_flat(ly, cell, n) for n in ("Activ", "pSD", "NWell", "GatPoly")))
    return sub.merged(), well.merged()


def tie_faults(gds: Path, top: str, pins: list[str], devices: bool, welltap: bool = False) -> list[str]:
    """Every fault of the cell's ties (module docstring), one line each; [] when none."""
    from ..char.lib.corners import GROUNDS, RAILS
    ground = {p for p in pins if p in GROUNDS}
    power = {p for p in pins if p in RAILS and p not in GROUNDS}
    ly, cell = _read(gds, top)
    l2n, _, ptap, ntap = _nets(ly, cell, through_wells=False)   # each tie through its own contacts
    on_ground, on_power = kdb.Region(), kdb.Region()
    circ = l2n.netlist().circuit_by_name(top)
    for net in circ.each_net() if circ is not None else ():
        if _names(net) & ground:
            on_ground += l2n.shapes_of_net(net, ptap, True)
        if _names(net) & power:
            on_power += l2n.shapes_of_net(net, ntap, True)

    act, nw = _flat(ly, cell, "Activ"), _flat(ly, cell, "NWell")
    sub_ties, well_ties = tie_regions(ly, cell)
    faults = [f"substrate tie at {at(p)} joins no ground pin ({', '.join(sorted(ground)) or 'none'}) "
              f"through its own contacts" for p in sub_ties.not_interacting(on_ground).each()]
    if devices:
        faults += [f"well tie at {at(p)} has no contact"
                   for p in well_ties.not_interacting(_flat(ly, cell, "Cont")).each()]
        return faults
    faults += [f"well tie at {at(p)} joins no power pin ({', '.join(sorted(power)) or 'none'}) "
               f"through its own contacts" for p in well_ties.not_interacting(on_power).each()]
    faults += [f"diffusion at {at(p)} is no tie (a cell without devices has ties only)"
               for p in (act - sub_ties - well_ties).merged().each()]
    if welltap:
        bnd = _flat(ly, cell, "prBoundary.boundary")
        if bnd.is_empty():
            faults.append("well-tap cell without prBoundary: no region to judge")
        faults += [f"NWell at {at(p)} is tied to no power pin (no well tie of its own joined to one)"
                   for p in (nw & bnd).merged().each() if kdb.Region(p).interacting(on_power).is_empty()]
        faults += [f"substrate region at {at(p)} is tied to no ground pin (no substrate tie of its own joined to one)"
                   for p in (bnd - nw).merged().each() if kdb.Region(p).interacting(on_ground).is_empty()]
    return faults
