"""LEF of the library: our double-height site and one MACRO per cell, from the GDS.

Pins are the shapes on ``<metal>.pin`` under a ``<metal>.text`` label; every other
shape on a routing metal is an obstruction. SIZE is the prBoundary. A pin's shapes form
one PORT (they are joined inside the cell), except pins the cell's ``must_join`` lists
(joined only outside, by the row's rails): one PORT per shape (LEF 5.8 has no pin keyword for it that OpenROAD's
parser accepts: MUSTJOINALLPORTS was refused).
CLASS comes from ``lef_class`` in cell.yaml (CORE, CORE TIEHIGH/TIELOW, CORE SPACER,
CORE WELLTAP). The header names the sources' content hash (see views/header.py).
"""
from __future__ import annotations

from pathlib import Path

import klayout.db as kdb

from .. import cells, tech
from .header import header

SITE = "scarp_dh_site"
KIT_SITE = "CoreSite"  # single-height cells (cell.yaml rows: 1) sit on the kit's own rows
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
POWER = {"VDD": "POWER", "VDD2": "POWER", "VDDH": "POWER", "VSS": "GROUND"}
# LEF SYMMETRY per family (default X Y). The tiles cells' (layout/tiles.py) leftmost Metal3
# tracks end 0.095 um from the left edge: two left edges facing each other (a cell flipped
# about Y beside an upright one) are closer than M3.b, as the strap abutment array showed
# (tests/cases/abutment_straps.yaml). They may be flipped about X (rows) but not about Y.
FAMILY_SYMMETRY = {"tiles": "X"}
# what the LEF is generated from (its header's content hash)
SOURCES = ["cells/*/cell.yaml", "cells/*/*.cdl", "src/scarpshift/tech.py", "src/scarpshift/cells/*.py",
           "src/scarpshift/layout/*.py", "src/scarpshift/lclayout/*.py", "src/scarpshift/views/lef.py",
           "src/scarpshift/views/header.py", "tech/*"]


def _um(v: int) -> str:
    return f"{v * tech.DBU:.3f}".rstrip("0").rstrip(".")


def _rect(b: kdb.Box) -> str:
    return f"RECT {_um(b.left)} {_um(b.bottom)} {_um(b.right)} {_um(b.top)} ;"


def _connectivity(ly: kdb.Layout, cell: kdb.Cell):
    """Nets of the cell's metal stack (Metal1..Metal5 through Via1..Via4)."""
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(ly, cell, []))
    metal = {m: l2n.make_layer(ly.layer(*tech.layer(m)), m) for m in METALS}
    for m in METALS:
        l2n.connect(metal[m])
    for i in range(1, len(METALS)):
        via = l2n.make_layer(ly.layer(*tech.layer(f"Via{i}")), f"Via{i}")
        l2n.connect(via)
        l2n.connect(metal[METALS[i - 1]], via)
        l2n.connect(via, metal[METALS[i]])
    l2n.extract_netlist()
    return l2n, metal


def _net_at(l2n, layer, poly: kdb.Polygon):
    """Cluster id of the net under a point inside poly (None if none)."""
    for t in poly.decompose_trapezoids(0):
        c = t.bbox().center()
        net = l2n.probe_net(layer, kdb.Point(c.x, c.y))
        if net is not None:
            return net.cluster_id
    return None


def _wide_margin(shape: kdb.Region, metal: str, bnd: kdb.Box) -> kdb.Region:
    """An obstruction with its wide parts grown by the wide-metal spacing's excess.

    The kit's tech LEF does not say ``USEMINSPACING OBS OFF``, so LEF's default (ON) has the
    router keep only the minimum spacing (M2.b 0.21 um) from every OBS shape, however wide:
    a route 0.23 um beside a 0.42 um wide Metal2 of scarp_lsdn_hv_1 made an M2.e error in
    the block. Parts at least the rule's width wide (Mn_e_w, M1_e_w; Mn_f_w, M1_f_w) are
    grown by (e - b) (or f - b), so minimum spacing from the grown shape is the wide
    spacing from the metal; clipped to the cell."""
    pre = "M1" if metal == "Metal1" else "Mn"
    dbu = tech.DBU
    out = shape.dup()
    for w_key, s_key in ((f"{pre}_e_w", f"{pre}_e"), (f"{pre}_f_w", f"{pre}_f")):
        hw = int(round(tech.rule(w_key) / dbu / 2)) - 1  # opening keeps parts >= the width
        grow = int(round((tech.rule(s_key) - tech.rule(f"{pre}_b")) / dbu))
        wide = shape.sized(-hw).sized(hw) & shape
        if not wide.is_empty() and grow > 0:
            out += wide.sized(grow)
    return out.merged() & kdb.Region(bnd)


def macro(spec, gds: Path) -> list[str]:
    ly = kdb.Layout()
    ly.read(str(gds))
    cell = ly.cell(spec.name)
    if cell is None:
        raise cells.CellError(f"{gds}: no cell {spec.name}; rebuild it (make gds)")
    bnd = kdb.Region(cell.begin_shapes_rec(ly.layer(*tech.layer("prBoundary.boundary")))).bbox()
    lef_class = spec.raw.get("lef_class")
    if not lef_class:
        raise cells.CellError(f"{spec.folder / 'cell.yaml'}: needs lef_class (e.g. 'CORE SPACER')")
    directions = spec.raw.get("pin_direction") or {}
    must_join = set(spec.raw.get("must_join") or [])
    pins: dict[str, list[tuple[str, kdb.Box]]] = {}
    obs: list[tuple[str, kdb.Box]] = []
    l2n, metal = _connectivity(ly, cell)
    pin_nets: dict = {}
    for m in METALS:
        pin_reg = kdb.Region(cell.begin_shapes_rec(ly.layer(*tech.layer(f"{m}.pin")))).merged()
        texts = [(it.shape().text.string, it.shape().text.transformed(it.trans()))
                 for it in cell.begin_shapes_rec(ly.layer(*tech.layer(f"{m}.text"))) if it.shape().is_text()]
        for poly in pin_reg.each():
            names = {n for n, t in texts if poly.inside(kdb.Point(t.x, t.y))}
            if len(names) != 1:
                raise cells.CellError(f"{gds}: a {m}.pin shape at {poly.bbox()} has labels {sorted(names)}; "
                                      f"each pin shape needs exactly one")
            name = names.pop()
            pin_nets[(m, name)] = _net_at(l2n, metal[m], poly)
            pins.setdefault(name, []).append((m, poly.bbox()))
    net_pin = {net: name for (m, name), net in pin_nets.items() if net is not None}
    for m in METALS:
        pin_reg = kdb.Region(cell.begin_shapes_rec(ly.layer(*tech.layer(f"{m}.pin")))).merged()
        rest = kdb.Region(cell.begin_shapes_rec(ly.layer(*tech.layer(m)))) - pin_reg
        # exact shapes as rectangles (horizontal slabs of each merged polygon): a polygon's
        # bounding box would cover pins beside it and leave the router no access to them.
        # Metal of a pin's net (on any layer, through the vias) is part of that pin, never an
        # OBS that would hem the pin in or cover its via landing.
        for p in rest.merged().each():
            rects = [(m, t.bbox()) for t in p.decompose_trapezoids(0)]
            owner = net_pin.get(_net_at(l2n, metal[m], p))
            if owner:
                pins[owner].extend(rects)
            else:
                obs += [(m, t.bbox()) for q in _wide_margin(kdb.Region(p), m, bnd).each()
                        for t in q.decompose_trapezoids(0)]
    # the cells' own via cuts are obstructions too: a router via dropped on a pin's metal
    # partly over an existing cut of the cell made V1.a/M2.c1 errors in the block
    for i in range(1, len(METALS)):
        cuts = kdb.Region(cell.begin_shapes_rec(ly.layer(*tech.layer(f"Via{i}")))).merged()
        obs += [(f"Via{i}", p.bbox()) for p in cuts.each()]
    out = [f"MACRO {spec.name}", f"  CLASS {lef_class} ;", "  ORIGIN 0 0 ;",
           f"  FOREIGN {spec.name} 0 0 ;", f"  SIZE {_um(bnd.width())} BY {_um(bnd.height())} ;",
           f"  SYMMETRY {FAMILY_SYMMETRY.get(spec.family, 'X Y')} ;", f"  SITE {KIT_SITE if spec.raw.get('rows') == 1 else SITE} ;"]
    for name in sorted(pins):
        use = POWER.get(name)
        d = "INOUT" if use else directions.get(name, "OUTPUT")
        out += [f"  PIN {name}", f"    DIRECTION {d} ;", f"    USE {use or 'SIGNAL'} ;"]
        if use:
            out.append("    SHAPE ABUTMENT ;")
        if name in must_join:  # one PORT per shape: separate rails join through the row's rails
            for m, b in pins[name]:
                out += ["    PORT", f"      LAYER {m} ;", f"        {_rect(b)}", "    END"]
        else:
            out.append("    PORT")
            for m in METALS:
                boxes = [b for mm, b in pins[name] if mm == m]
                if boxes:
                    out.append(f"      LAYER {m} ;")
                    out += [f"        {_rect(b)}" for b in boxes]
            out.append("    END")
        out.append(f"  END {name}")
    if obs:
        out.append("  OBS")
        for m in METALS + [f"Via{i}" for i in range(1, len(METALS))]:
            boxes = [b for mm, b in obs if mm == m]
            if boxes:
                out.append(f"    LAYER {m} ;")
                out += [f"      {_rect(b)}" for b in boxes]
        out.append("  END")
    out += [f"END {spec.name}", ""]
    return out


def write_lef(specs, gds_dir: Path, out: Path) -> Path:
    r = tech.row()
    lines = header("scarpshift.views.lef (scarp lef) from the cells' GDS", SOURCES, "#") + [
             "VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
             f"SITE {SITE}", "  CLASS CORE ;", "  SYMMETRY X Y ;",
             f"  SIZE {r.site_w:g} BY {r.dh:g} ;", f"END {SITE}", ""]
    for spec in specs:
        lines += macro(spec, gds_dir / f"{spec.name}.gds")
    lines.append("END LIBRARY")
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines) + "\n")
    return out
