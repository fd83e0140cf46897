"""LEF against GDS: every pin rectangle of a MACRO lies on a shape of the same net on its
layer in the cell's GDS, every drawn metal and via cut of the cell lies under a pin or OBS
rectangle of its layer (a router sees nothing else of the cell), and SIZE is the cell's
prBoundary (with the boundary at the origin).

Independent of the LEF writer: the GDS is read through KLayout's connectivity (Metal1..5
joined by Via1..4, nets named by the labels on ``<metal>.text``), and each pin rectangle
must be covered by the drawn metal of a net carrying the pin's name. A pin moved off its
shape, onto another net's metal, or onto nothing, is reported.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from .. import tech

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
VIAS = ["Via1", "Via2", "Via3", "Via4"]


class LefError(ValueError):
    pass


@dataclass
class Macro:
    name: str
    size: tuple[float, float] | None = None
    origin: tuple[float, float] = (0.0, 0.0)
    pins: dict[str, list[tuple[str, tuple[float, float, float, float]]]] = field(default_factory=dict)
    obs: list[tuple[str, tuple[float, float, float, float]]] = field(default_factory=list)


def macro_texts(text: str) -> dict[str, str]:
    """The text of every MACRO ... END <name> block of a LEF, by name."""
    out, cur, buf = {}, None, []
    for line in text.splitlines():
        if line.startswith("MACRO "):
            cur, buf = line.split()[1], [line]
        elif cur:
            buf.append(line)
            if line.strip() == f"END {cur}":
                out[cur] = "\n".join(buf)
                cur = None
    return out


def read_lef(path: Path) -> dict[str, Macro]:
    """The MACROs of a LEF file: SIZE, ORIGIN, every pin's (layer, rect) and the OBS rects."""
    path = Path(path)
    out: dict[str, Macro] = {}
    cur: Macro | None = None
    pin = layer = None
    in_obs = False
    for i, raw in enumerate(path.read_text().splitlines(), 1):
        t = raw.split("#")[0].replace(";", " ").split()
        if not t:
            continue
        k = t[0]
        try:
            if k == "MACRO":
                cur = out[t[1]] = Macro(t[1])
            elif cur is None:
                continue
            elif k == "END" and len(t) > 1 and t[1] == cur.name:
                cur = None
            elif k == "SIZE":
                cur.size = (float(t[1]), float(t[3]))
            elif k == "ORIGIN":
                cur.origin = (float(t[1]), float(t[2]))
            elif k == "PIN":
                pin, in_obs = t[1], False
                cur.pins.setdefault(pin, [])
            elif k == "OBS":
                pin, in_obs = None, True
            elif k == "LAYER":
                layer = t[1]
            elif k == "RECT" and pin and not in_obs:
                cur.pins[pin].append((layer, tuple(float(v) for v in t[1:5])))
            elif k == "RECT" and in_obs:
                cur.obs.append((layer, tuple(float(v) for v in t[1:5])))
            elif k == "END" and len(t) > 1 and t[1] == pin:
                pin = None
        except (IndexError, ValueError):
            raise LefError(f"{path}:{i}: cannot read {raw.strip()!r}; regenerate the LEF (make lef)") from None
    return out


def nets_of(layout: kdb.Layout, cell: kdb.Cell) -> list[tuple[set[str], dict[str, kdb.Region]]]:
    """Every connected metal net of the flattened cell: (its label names, metal -> region)."""
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, cell, []))
    regs = {}
    for m in METALS:
        regs[m] = l2n.make_layer(layout.layer(*tech.layer(m)), m)
        regs[m + ".text"] = l2n.make_text_layer(layout.layer(*tech.layer(f"{m}.text")), m + ".text")
        l2n.connect(regs[m])
        l2n.connect(regs[m], regs[m + ".text"])
    for n in range(1, 5):
        v = l2n.make_layer(layout.layer(*tech.layer(f"Via{n}")), f"Via{n}")
        l2n.connect(v)
        l2n.connect(regs[f"Metal{n}"], v)
        l2n.connect(v, regs[f"Metal{n + 1}"])
    l2n.extract_netlist()
    out = []
    circ = l2n.netlist().circuit_by_name(cell.name)
    for net in circ.each_net():
        names = set(net.name.split(",")) if net.name else set()
        out.append((names, {m: l2n.shapes_of_net(net, regs[m], True) for m in METALS}))
    return out


def _box(r: tuple[float, float, float, float]) -> kdb.Box:
    x0, y0, x1, y1 = r
    return kdb.Box(round(x0 / tech.DBU), round(y0 / tech.DBU), round(x1 / tech.DBU), round(y1 / tech.DBU))


def _net_shapes(layout: kdb.Layout, cell: kdb.Cell) -> dict[str, dict[str, kdb.Region]]:
    """name -> metal -> drawn region of every net carrying that label name."""
    out: dict[str, dict[str, kdb.Region]] = {}
    for names, regs in nets_of(layout, cell):
        for name in names:
            for m, r in regs.items():
                out.setdefault(name, {}).setdefault(m, kdb.Region()).insert(r)
    return out


def check_macro(macro: Macro, gds: Path) -> list[str]:
    """Problems of one MACRO against its GDS (empty when it agrees)."""
    ly = kdb.Layout()
    ly.read(str(gds))
    cell = ly.cell(macro.name)
    if cell is None:
        return [f"{macro.name}: no such cell in {gds}"]
    bad: list[str] = []
    bnd = kdb.Region(cell.begin_shapes_rec(ly.layer(*tech.layer("prBoundary.boundary")))).bbox()
    if bnd.empty():
        bad.append(f"{macro.name}: no prBoundary in {gds}")
    else:
        w, h = bnd.width() * tech.DBU, bnd.height() * tech.DBU
        if macro.size is None or abs(macro.size[0] - w) > 1e-6 or abs(macro.size[1] - h) > 1e-6:
            bad.append(f"{macro.name}: SIZE {macro.size} differs from the prBoundary {w:.3f} x {h:.3f}")
        if bnd.left != 0 or bnd.bottom != 0 or macro.origin != (0.0, 0.0):
            bad.append(f"{macro.name}: prBoundary at ({bnd.left * tech.DBU}, {bnd.bottom * tech.DBU}), "
                       f"ORIGIN {macro.origin}: both must be at 0 0")
    nets = _net_shapes(ly, cell)
    if not macro.pins:
        bad.append(f"{macro.name}: no pins in the LEF")
    for pin, rects in macro.pins.items():
        if not rects:
            bad.append(f"{macro.name}/{pin}: no RECT")
        for layer, (x0, y0, x1, y1) in rects:
            if layer not in METALS:
                bad.append(f"{macro.name}/{pin}: unknown layer {layer}")
                continue
            box = kdb.Region(_box((x0, y0, x1, y1)))
            on = nets.get(pin, {}).get(layer, kdb.Region())
            if not (box - on).is_empty():
                bad.append(f"{macro.name}/{pin}: {layer} RECT {x0} {y0} {x1} {y1} is not on a {pin} shape of {layer} in {gds}")
    # what the router is told of the cell: every drawn metal and via cut inside the boundary
    # under a RECT of its layer (views/lef.py clips OBS to the cell; metal beyond a side edge
    # is tests/test_36_cell_edges.py's)
    for layer in METALS + VIAS:
        drawn = kdb.Region(cell.begin_shapes_rec(ly.layer(*tech.layer(layer)))).merged()
        if not bnd.empty():
            drawn &= kdb.Region(bnd)
        told = kdb.Region()
        for lay, r in [x for rects in macro.pins.values() for x in rects] + macro.obs:
            if lay == layer:
                told.insert(_box(r))
        for p in (drawn - told).each():
            b = p.bbox()
            bad.append(f"{macro.name}: {layer} at ({b.left * tech.DBU:g}, {b.bottom * tech.DBU:g}) - "
                       f"({b.right * tech.DBU:g}, {b.top * tech.DBU:g}) is under no PIN or OBS RECT of {layer}")
    return bad


def check(lef: Path, gds_dir: Path, names: list[str] | None = None) -> list[str]:
    macros = read_lef(lef)
    bad = []
    for name in names or sorted(macros):
        if name not in macros:
            bad.append(f"{lef}: no MACRO {name}; regenerate it (make lef)")
            continue
        bad += check_macro(macros[name], gds_dir / f"{name}.gds")
    return bad
