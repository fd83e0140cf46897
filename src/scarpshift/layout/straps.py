"""The library's Metal5 strap plan drawn into a cell (``scarpshift.tech.strap_plan``).

A cell that uses a strap net (VDD2, VDDH) draws both bands of that net across its full
width as Metal5 pin shapes and joins them inside the cell: a Metal4 riser at one x,
from a Via3 on the net's own Metal3/Metal4 landing up through both bands, with a Via4 in
the middle of each band. Bands of nets the cell does not use stay free of Metal5, and
the cell draws no other Metal5.
"""
from __future__ import annotations

from .. import tech
from ..tech import rule, snap
from .draw import Canvas


class StrapError(ValueError):
    pass


def draw_strap(cv: Canvas, net: str, width: float, x: float, y_land: float) -> None:
    """Both bands of ``net`` full width on Metal5, joined by a Metal4 riser at ``x`` that
    starts on a Via3 at (x, y_land); the caller's Metal3 must enclose that Via3."""
    plan = tech.strap_plan()
    if net not in plan:
        raise StrapError(f"{net} is not a strap net of tech.strap_plan() {sorted(plan)}")
    v = rule("Vn_a")
    h = v / 2
    e = max(rule("Vn_c"), rule("Vn_c1"))       # Metal4 encloses its vias by the endcap on all sides
    centres = [snap((y0 + y1) / 2) for y0, y1 in plan[net]]
    lo, hi = min(centres + [y_land]), max(centres + [y_land])
    cv.box("Metal4", x - h - e, lo - h - e, x + h + e, hi + h + e)
    cv.box("Via3", x - h, y_land - h, x + h, y_land + h)
    for y0, y1 in plan[net]:
        yc = snap((y0 + y1) / 2)
        cv.box("Via4", x - h, yc - h, x + h, yc + h)
        cv.pin(net, 0, y0, width, y1, metal="Metal5")


def check_straps(gds, name: str, strap_nets: list[str]) -> list[str]:
    """Problems of a built cell against the strap plan (empty when it agrees): its Metal5 is
    exactly the full-width bands of the strap nets it uses (``strap_nets``), each band is
    labelled with its net, and both bands of a net are one connected net in the cell."""
    import klayout.db as kdb
    from ..views.lefcheck import nets_of
    ly = kdb.Layout()
    ly.read(str(gds))
    cell = ly.cell(name)
    if cell is None:
        return [f"{gds}: no cell {name}"]
    d = tech.DBU
    bnd = kdb.Region(cell.begin_shapes_rec(ly.layer(*tech.layer("prBoundary.boundary")))).bbox()
    plan = tech.strap_plan()
    want = kdb.Region()
    for net in strap_nets:
        for y0, y1 in plan[net]:
            want.insert(kdb.Box(bnd.left, round(y0 / d), bnd.right, round(y1 / d)))
    have = kdb.Region(cell.begin_shapes_rec(ly.layer(*tech.layer("Metal5")))).merged()
    bad = []
    extra, missing = have - want, want - have
    if not extra.is_empty():
        bad.append(f"{name}: Metal5 off the strap plan at {[str(b.bbox()) for b in extra.each()][:3]}")
    if not missing.is_empty():
        bad.append(f"{name}: strap band(s) not covered by Metal5 at {[str(b.bbox()) for b in missing.each()][:3]}")
    nets = nets_of(ly, cell)
    for net in strap_nets:
        holders = [names for names, regs in nets
                   if any(not (regs["Metal5"] & kdb.Region(kdb.Box(bnd.left, round(y0 / d), bnd.right, round(y1 / d)))).is_empty()
                          for y0, y1 in plan[net])]
        if len(holders) != 1:
            bad.append(f"{name}: the {net} bands are {len(holders)} separate nets; join them inside the cell")
        elif net not in holders[0]:
            bad.append(f"{name}: the {net} bands carry the label(s) {sorted(holders[0])}, not {net}")
    return bad
