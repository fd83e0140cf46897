"""Complete lclayout's raw GDS for SG13G2 with klayout.db (the documented post-process).

lclayout (with ``tech/sg13g2_lclayout.py``) places and routes the transistors, poly,
contacts, Metal1 (and Metal2 where it must) and the two Metal1 rails. For the kit's DRC
and LVS and for abutment with the kit's rows it leaves out, or draws differently:

1. texts: lclayout writes net names as texts on drawing layers; only pin texts on
   ``Metal1.text`` are kept.
2. width: lclayout's width is (gates + 1) x its gate pitch (0.72 um); the cell is
   widened to whole kit sites (0.48 um), rails and boundary with it.
3. NWell: lclayout's well (a scratch layer) is replaced by the kit rows' own NWell
   (bottom edge and overhang measured from the kit's cells, :func:`tech.kit_nwell_edge`),
   up to cover the VDD rail tap.
4. pSD: none from lclayout; one band across the cell over the pFET row, from the kit
   rows' NWell edge to pSD.d1 below the VDD tap, as the kit's cells have it (abutted
   pieces' bands merge; pSD.b between separate boxes failed in a composed cell).
5. rail taps: lclayout's well taps are switched off in the tech file; like the kit's cells
   we put an Activ strip with a row of contacts under each rail (pSD under VSS).
6. Metal1 end caps (M1.c1): lclayout's contact pads are as wide as a wire (M1.c = 0);
   where Metal1 does not already extend M1.c1 beyond a contact, it is lengthened along
   the direction that stays clear of other nets.
7. notches (Gat.b, Act.b, M1.b) inside one polygon are filled: lclayout left two gate
   contact pads on one gate line 0.04 um apart.
8. Metal1 area (M1.d): a too-small Metal1 island (a gate's pin pad) is lengthened the same way.
9. pins: rail pins span the full width, every pin shape carries its one label.

Nothing is waived: the result goes to the kit's DRC and LVS like every other cell.
"""
from __future__ import annotations

from pathlib import Path

import klayout.db as kdb

from .. import tech
from ..layout.template import sites
from ..tech import rule

SCRATCH_PDIFF = (1001, 0)   # as in tech/sg13g2_lclayout.py
SCRATCH_NWELL = (1002, 0)
KEEP_TEXT = ("Metal1.text", "Metal2.text")


def _n(um: float) -> int:
    return int(round(tech.snap(um) / tech.DBU))


class PostError(ValueError):
    pass


def _grow_clear(m1: kdb.Region, target: kdb.Box, need: list[kdb.Box]) -> kdb.Box | None:
    """The first candidate box that, added to the Metal1 polygon holding target, keeps
    M1.b from every other Metal1 polygon."""
    space = _n(rule("M1_b"))
    own = m1.interacting(kdb.Region(target))
    others = m1 - own
    for cand in need:
        grown = kdb.Region(cand)
        if others.interacting(grown.sized(space - 1)).is_empty():
            return cand
    return None


def _poly_nets(ly: kdb.Layout, cell: kdb.Cell):
    """A probe telling whether two poly edges (one on each side of a gap) are one net,
    through poly, contacts and Metal1."""
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(ly, cell, []))
    reg = {n: l2n.make_layer(ly.layer(*tech.layer(n)), n) for n in ("GatPoly", "Cont", "Metal1")}
    for r in reg.values():
        l2n.connect(r)
    l2n.connect(reg["GatPoly"], reg["Cont"])
    l2n.connect(reg["Cont"], reg["Metal1"])
    l2n.extract_netlist()

    def inside(a: kdb.Point, b: kdb.Point, other: kdb.Point) -> kdb.Point:
        # a point just inside the polygon that owns edge a-b (on the side away from the gap)
        m = kdb.Point((a.x + b.x) // 2, (a.y + b.y) // 2)
        d = kdb.Vector(0, 0)
        if a.x == b.x:
            d = kdb.Vector(-1 if other.x > a.x else 1, 0)
        else:
            d = kdb.Vector(0, -1 if other.y > a.y else 1)
        return m + d

    def same(a1, a2, b1, b2) -> bool:
        na = l2n.probe_net(reg["GatPoly"], inside(a1, a2, b1))
        nb = l2n.probe_net(reg["GatPoly"], inside(b1, b2, a1))
        return na is not None and nb is not None and na.cluster_id == nb.cluster_id
    return same


def _largest_rect(poly) -> kdb.Box:
    """The largest rectangle of a polygon's decomposition into horizontal or vertical slabs."""
    r = kdb.Region(poly)
    rot = kdb.Trans(kdb.Trans.R90)
    boxes = [t.bbox() for t in r.decompose_trapezoids_to_region().each() if t.is_box()]
    boxes += [t.bbox().transformed(rot.inverted())
              for t in r.transformed(rot).decompose_trapezoids_to_region().each() if t.is_box()]
    if not boxes:
        return poly.bbox()
    return max(boxes, key=lambda b: (b.area(), b.height()))


def complete(raw_gds: Path, top: str, out_layout: kdb.Layout) -> kdb.Cell:
    """Read lclayout's GDS, complete it, and copy the cell into out_layout."""
    src = kdb.Layout()
    src.read(str(raw_gds))
    c = src.cell(top)
    if c is None:
        raise PostError(f"{raw_gds}: lclayout wrote no cell {top}")
    if abs(src.dbu - tech.DBU) > 1e-12:
        raise PostError(f"{raw_gds}: dbu {src.dbu} um, expected {tech.DBU}; check db_unit in tech/sg13g2_lclayout.py")

    def li(name: str) -> int:
        return src.layer(*tech.layer(name))

    def region(ld) -> kdb.Region:
        return kdb.Region(c.shapes(src.layer(*ld)))

    row = tech.row()
    H = _n(row.height)
    half_rail = _n(row.rail_w) // 2
    bnd = region(tech.layer("prBoundary.boundary")).bbox()
    if bnd.empty() or bnd.bottom != 0 or bnd.top != H or bnd.left != 0:
        raise PostError(f"{raw_gds}: lclayout boundary {bnd} is not (0,0)..(w,{H}); check unit_cell_height")
    W = _n(sites(bnd.width() * tech.DBU))

    # 1. texts: pin labels only, on the text layers
    pin_texts: list[tuple[str, kdb.Text]] = []
    for l in src.layer_indexes():
        info = src.get_info(l)
        texts = [s for s in c.shapes(l).each() if s.is_text()]
        for s in texts:
            if (info.layer, info.datatype) in [tech.layer(k) for k in KEEP_TEXT]:
                pin_texts.append((next(k for k in KEEP_TEXT if tech.layer(k) == (info.layer, info.datatype)), s.text))
            c.shapes(l).erase(s)

    # 3./4. wells and implant from the scratch layers
    pdiff = region(SCRATCH_PDIFF)
    for ld in (SCRATCH_PDIFF, SCRATCH_NWELL):
        c.shapes(src.layer(*ld)).clear()
    nw_bottom, nw_over = tech.kit_nwell_edge()
    half_tap = _n(rule("Cnt_a") / 2 + rule("Cnt_c"))
    c.shapes(li("NWell")).insert(kdb.Box(-_n(nw_over), _n(nw_bottom), W + _n(nw_over), H + half_tap + _n(nw_over)))
    if not pdiff.is_empty():
        # one band across the whole width, from the kit rows' NWell edge to pSD.d1 below the
        # VDD tap (as the kit's cells draw it), so that abutted pieces' bands merge
        b = pdiff.bbox()
        band = kdb.Box(0, _n(nw_bottom), W, H - half_tap - _n(rule("pSD_d1")))
        need = b.enlarged(_n(rule("pSD_c")), _n(rule("pSD_i")))
        if need.bottom < band.bottom or need.top > band.top or need.left < 0 or need.right > W:
            raise PostError(f"{raw_gds}: pFET active {b} does not fit the pSD band {band}; "
                            f"check transistor_offset_y in tech/sg13g2_lclayout.py")
        c.shapes(li("pSD")).insert(band)

    # 2. width, rails and boundary
    c.shapes(li("prBoundary.boundary")).clear()
    c.shapes(li("prBoundary.boundary")).insert(kdb.Box(0, 0, W, H))
    for y in (0, H):
        c.shapes(li("Metal1")).insert(kdb.Box(0, y - half_rail, W, y + half_rail))
    c.shapes(li("Metal1.pin")).clear()

    # 5. rail taps
    a, pitch = _n(rule("Cnt_a")), _n(row.site_w)
    for y, p_tap in ((0, True), (H, False)):
        c.shapes(li("Activ")).insert(kdb.Box(0, y - half_tap, W, y + half_tap))
        if p_tap:
            e = _n(rule("pSD_c1"))
            c.shapes(li("pSD")).insert(kdb.Box(-e, y - half_tap - e, W + e, y + half_tap + e))
        x = pitch // 2
        while x + a // 2 <= W:
            c.shapes(li("Cont")).insert(kdb.Box(x - a // 2, y - a // 2, x + a // 2, y + a // 2))
            x += pitch

    # 6a. notches: a gap narrower than the layer's space rule inside one polygon (one net),
    # e.g. two poly contact pads on one gate line, is filled
    for lname, rname in (("GatPoly", "Gat_b"), ("Activ", "Act_b")):
        r = kdb.Region(c.shapes(li(lname))).merged()
        fill = kdb.Region([ep.polygon(0) for ep in r.notch_check(_n(rule(rname))).each()])
        if not fill.is_empty():
            c.shapes(li(lname)).insert(fill)

    # 6b. poly spaces below Gat.b between two shapes of one net (a gate contact pad of the
    # nFET and one of the pFET, joined through Metal1): filled. Between two nets: an error.
    poly = kdb.Region(c.shapes(li("GatPoly"))).merged()
    gaps = poly.space_check(_n(rule("Gat_b")))
    if not gaps.is_empty():
        probe = _poly_nets(src, c)
        for ep in gaps.each():
            n1 = probe(ep.first.p1, ep.first.p2, ep.second.p1, ep.second.p2)
            if not n1:
                raise PostError(f"{raw_gds}: two poly nets {ep.distance() * tech.DBU:.3f} um apart at {ep.bbox()} "
                                f"(Gat.b); change the placement or the tech file")
            c.shapes(li("GatPoly")).insert(ep.polygon(0))

    # 6. Metal1 end caps over contacts
    m1l = li("Metal1")
    cap = _n(rule("M1_c1"))
    for cont in kdb.Region(c.shapes(li("Cont"))).each():
        cb = cont.bbox()
        m1 = kdb.Region(c.shapes(m1l)).merged()
        if (kdb.Region(cb.enlarged(cap, 0)) - m1).is_empty() or (kdb.Region(cb.enlarged(0, cap)) - m1).is_empty():
            continue
        fix = _grow_clear(m1, cb, [cb.enlarged(0, cap), cb.enlarged(cap, 0)])
        if fix is None:
            raise PostError(f"{raw_gds}: no room for a Metal1 end cap over the contact at {cb}; "
                            f"change the placement or the tech file's routing pitch")
        c.shapes(m1l).insert(fix)

    # 7. Metal1 area
    min_area = rule("M1_d") / tech.DBU ** 2
    w1 = _n(rule("M1_a"))
    for _ in range(3):
        m1 = kdb.Region(c.shapes(m1l)).merged()
        small = [p for p in m1.each() if p.area() < min_area]
        if not small:
            break
        for p in small:
            b = p.bbox()
            need_h = int(-(-min_area // max(b.width(), w1)))
            need_w = int(-(-min_area // max(b.height(), w1)))
            g = _n(rule("grid"))
            grow_y = -(-(max(0, need_h - b.height()) + 1) // (2 * g)) * g
            grow_x = -(-(max(0, need_w - b.width()) + 1) // (2 * g)) * g
            need_h, need_w = b.height() + 2 * grow_y, b.width() + 2 * grow_x
            cands = [b.enlarged(0, grow_y), b.enlarged(grow_x, 0),
                     kdb.Box(b.left, b.bottom, b.right, b.bottom + max(need_h, b.height())),
                     kdb.Box(b.left, b.top - max(need_h, b.height()), b.right, b.top)]
            cands = [k for k in cands if k.bottom >= half_rail and k.top <= H - half_rail] or cands
            fix = _grow_clear(m1, b, cands)
            if fix is None:
                raise PostError(f"{raw_gds}: no room to bring the Metal1 island at {b} to the M1.d area")
            c.shapes(m1l).insert(fix)
    c.shapes(m1l).insert(kdb.Region(c.shapes(m1l)).merged())  # merged copy, then drop the pieces
    merged = kdb.Region(c.shapes(m1l)).merged()
    c.shapes(m1l).clear()
    c.shapes(m1l).insert(merged)

    # 8. pins: rails, then each labelled signal pin = the Metal1 polygon under its label
    for k in KEEP_TEXT:
        c.shapes(li(k)).clear()
    t1 = li("Metal1.text")
    for net, y in (("VSS", 0), ("VDD", H)):
        c.shapes(li("Metal1.pin")).insert(kdb.Box(0, y - half_rail, W, y + half_rail))
        c.shapes(t1).insert(kdb.Text(net, kdb.Trans(W // 2, y)))
    seen = set()
    for lname, t in pin_texts:
        if t.string in ("VDD", "VSS") or t.string in seen:
            continue
        metal = lname.split(".")[0]
        pt = kdb.Point(t.x, t.y)
        hit = [p for p in kdb.Region(c.shapes(li(metal))).merged().each() if p.inside(pt)]
        if len(hit) != 1:
            raise PostError(f"{raw_gds}: pin {t.string} label at {pt} is on {len(hit)} {metal} shapes; expected one")
        # the pin is one rectangle of the net's metal (Magic makes a port only from a label on
        # a rectangular pin shape, and LEF ports are rectangles), the largest one, labelled
        # where it is bare metal (over a contact or diffusion Magic took the diffusion)
        rect = _largest_rect(hit[0])
        c.shapes(li(f"{metal}.pin")).insert(rect)
        bare = kdb.Region(rect) - kdb.Region(c.shapes(li("Cont"))).sized(_n(rule("Cnt_b")) // 2) \
            - kdb.Region(c.shapes(li("Activ"))) - kdb.Region(c.shapes(li("GatPoly")))
        spot = _largest_rect(max(bare.each(), key=lambda q: q.area())) if not bare.is_empty() else rect
        c.shapes(li(f"{metal}.text")).insert(kdb.Text(t.string, kdb.Trans(spot.center())))
        seen.add(t.string)

    # copy into the caller's layout
    dst = out_layout.create_cell(top)
    dst.copy_tree(c)
    return dst
