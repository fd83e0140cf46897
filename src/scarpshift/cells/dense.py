"""Dense schematic-driven cells: both rows of the double-height template, placed and
routed from the cell's hand-written schematic by :mod:`scarpshift.layout.rows`."""
from __future__ import annotations

from ..layout.draw import Canvas
from ..layout.rows import PlaceError, place_and_route
from ..verify.netlist import top_subckt
from . import CellError, family

SUPPLIES = ("VSS", "VDD", "VDD2", "VDDH")
LAST_META: dict[str, dict] = {}  # where each cell's devices were drawn (area report)


def placement_file(spec):
    """A cell's stored placement (rows of the placer as data), written by
    ``python -m scarpshift.layout.wells CELL`` or by hand."""
    return spec.folder / "placement.yaml"


@family("rows")
def rows(layout, spec, swap_gates: tuple[str, str] | None = None):
    """``swap_gates``: draw a faulty copy with the gate nets of two devices exchanged
    (a planted fault, :mod:`scarpshift.char.faults`); the schematic file is not touched."""
    sch = top_subckt(spec.cdl, spec.name)
    if swap_gates:
        import copy
        devs = {d.name: d for d in sch.devices}
        a, b = swap_gates
        if a not in devs or b not in devs:
            raise CellError(f"{spec.folder / 'cell.yaml'}: swap_gates names {a}, {b}: not both in the schematic")
        sch = copy.deepcopy(sch)
        devs = {d.name: d for d in sch.devices}
        devs[a].nodes[1], devs[b].nodes[1] = devs[b].nodes[1], devs[a].nodes[1]
    cv = Canvas(layout, spec.name)
    pf = placement_file(spec)
    placement = None
    if pf.is_file():
        import yaml
        try:
            placement = ((yaml.safe_load(pf.read_text()) or {}).get("rows"), str(pf), bool(swap_gates))
        except yaml.YAMLError as e:
            raise CellError(f"{pf}: not valid YAML ({e}); fix the file or re-place the cell") from None
    try:
        LAST_META[spec.name] = place_and_route(cv, sch.devices, [p for p in sch.pins if p not in SUPPLIES],
                                               placement=placement,
                                               join=bool(spec.raw.get("join_fingers")))
    except PlaceError as e:
        raise CellError(f"{spec.folder / 'cell.yaml'}: {e}") from None
    return cv.cell
