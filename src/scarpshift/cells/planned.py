"""Schematic-driven I/O cells whose strap supply sits on the library's Metal5 strap plan.

Placed and routed by :mod:`scarpshift.layout.tiles` (as the ``tiles`` family), but the
strap net (VDD2) is drawn as ``tech.strap_plan()`` says: both of its bands, lower row and
its mirror in the upper row, full cell width on Metal5 (pin shapes), joined inside the
cell by Metal4 verticals (Via4 on each band) that also take the net's Metal3 track
(Via3). The other strap nets' bands stay free of Metal5; no Metal5 crosses them.
"""
from __future__ import annotations

import math

from .. import tech
from ..layout.draw import Canvas
from ..layout.tiles import Geometry, PlaceError, draw, plan
from ..tech import rule, snap
from ..verify.netlist import top_subckt
from . import CellError, family
from .iocell import LAST_META, SUPPLIES


def draw_straps(cv: Canvas, width: float, meta: dict, net: str, joins: int = 2) -> list[float]:
    """Both planned bands of ``net`` full width on Metal5 and ``joins`` Metal4 verticals
    from band to band, each on a landing of the net's Metal3 track. Returns their x."""
    plan_ = tech.strap_plan()
    if net not in plan_:
        raise PlaceError(f"{net} has no band in the strap plan {sorted(plan_)}")
    trk = meta.get("_tracks", {}).get(net)
    if trk is None:
        raise PlaceError(f"{net} has no Metal3 track to join its straps to")
    (l0, l1), (u0, u1) = plan_[net]
    for y0, y1 in plan_[net]:
        cv.pin(net, 0, y0, width, y1, metal="Metal5")
    v = rule("V1_a") / 2
    enc = max(rule("Vn_c1"), rule("Vn_c"))
    w4 = max(rule("Mn_a"), snap(2 * (v + enc)))
    # join on the net's own landings (those x carry a Metal2 drop and the Metal3 track)
    xs = sorted({term["x"] for dev in meta.values() if isinstance(dev, dict)
                 for term in dev.values() if isinstance(term, dict) and term.get("net") == net and "x" in term})
    if not xs:
        raise PlaceError(f"{net}: no landing to join the straps on")
    pick = [xs[0], xs[-1]] if joins > 1 and len(xs) > 1 else [xs[0]]
    ty = trk["y"]
    for x in pick:
        y_lo, y_hi = snap((l0 + l1) / 2), snap((u0 + u1) / 2)
        cv.box("Metal4", x - w4 / 2, min(y_lo, ty) - w4 / 2, x + w4 / 2, max(y_hi, ty) + w4 / 2)
        for y in (y_lo, y_hi):
            cv.box("Via4", x - v, y - v, x + v, y + v)
        cv.box("Via3", x - v, ty - v, x + v, ty + v)
    return pick


@family("tiles_planned")
def tiles_planned(layout, spec):
    sch = top_subckt(spec.cdl, spec.name)
    order = spec.params.get("order")
    where = spec.folder / "cell.yaml"
    if not isinstance(order, list) or not order:
        raise CellError(f"{where}: params.order must list the schematic's devices left to right")
    nets: list[str] = []
    for d in sch.devices:
        for n in d.nodes:
            if n not in nets:
                nets.append(n)
    first = [n for n in spec.params.get("tracks", []) if n in nets]
    nets = first + [n for n in nets if n not in first]
    strap = spec.params.get("strap", "VDD2")
    geo = Geometry()
    cv = Canvas(layout, spec.name)
    try:
        meta: dict = {}
        width = draw(cv, plan(sch.devices, order, geo), nets, [p for p in sch.pins if p not in SUPPLIES], geo,
                     strap_net=None, meta=meta)
        draw_straps(cv, width, meta, strap)
        LAST_META[spec.name] = meta
    except PlaceError as e:
        raise CellError(f"{where}: {e}") from None
    return cv.cell
