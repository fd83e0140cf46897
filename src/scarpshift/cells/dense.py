"""Dense schematic-driven cells: both rows of the double-height template, placed and
routed from the cell's hand-written schematic by :mod:`scarpshift.layout.rows`."""
from __future__ import annotations

from ..layout.draw import Canvas
from ..layout.rows import PlaceError, place_and_route
from ..verify.netlist import top_subckt
from . import CellError, family

SUPPLIES = ("VSS", "VDD", "VDD2", "VDDH")
LAST_META: dict[str, dict] = {}  # where each cell's devices were drawn (area report)


@family("rows")
def rows(layout, spec):
    sch = top_subckt(spec.cdl, spec.name)
    cv = Canvas(layout, spec.name)
    try:
        LAST_META[spec.name] = place_and_route(cv, sch.devices, [p for p in sch.pins if p not in SUPPLIES])
    except PlaceError as e:
        raise CellError(f"{spec.folder / 'cell.yaml'}: {e}") from None
    return cv.cell
