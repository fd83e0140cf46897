"""Schematic-driven I/O cells: the layout is placed and routed from the cell's own
hand-written schematic (device sizes, fingers, nets), in the order cell.yaml gives."""
from __future__ import annotations

from ..layout.draw import Canvas
from ..layout.tiles import Geometry, PlaceError, draw, plan
from ..verify.netlist import top_subckt
from . import CellError, family

SUPPLIES = ("VSS", "VDD", "VDD2", "VDDH")
LAST_META: dict[str, dict] = {}  # where each cell's devices were drawn (for planted faults)


@family("tiles")
def tiles(layout, spec):
    sch = top_subckt(spec.cdl, spec.name)
    order = spec.params.get("order")
    if not isinstance(order, list) or not order:
        raise CellError(f"{spec.folder / 'cell.yaml'}: params.order must list the schematic's devices left to right")
    nets: list[str] = []
    for d in sch.devices:
        for n in d.nodes[:3]:
            if n not in nets:
                nets.append(n)
    for d in sch.devices:
        if d.nodes[3] not in nets:
            nets.append(d.nodes[3])
    # an explicit track order may be given (bottom to top); the rest follow
    first = [n for n in spec.params.get("tracks", []) if n in nets]
    nets = first + [n for n in nets if n not in first]
    geo = Geometry()
    cv = Canvas(layout, spec.name)
    try:
        # the Metal5-strapped supply: VDD2, or VDDH in cells without VDD2 (thick-oxide cells)
        strap = "VDDH" if "VDDH" in nets and "VDD2" not in nets else "VDD2"
        # params.straps: plan -> every strap supply on the library's Metal5 plan (tech.strap_plan)
        on_plan = spec.params.get("straps") == "plan"
        meta: dict = {}
        draw(cv, plan(sch.devices, order, geo), nets, [p for p in sch.pins if p not in SUPPLIES], geo,
             strap_net=strap, meta=meta, strap_plan=on_plan)
        LAST_META[spec.name] = meta
    except PlaceError as e:
        raise CellError(f"{spec.folder / 'cell.yaml'}: {e}") from None
    return cv.cell
