"""Damage classes: break a copy of each freshly built cell and require that a check catches it.

A check is worth only the faults it catches. Each class below is made automatically from
the cell's built GDS (``build/gds/<cell>.gds``, never the generator's source) and judged by
the check that must catch it:

- ``spacing``: on Metal1, GatPoly and Activ, the narrowest existing gap between two shapes
  is cut to one database grid step below the rule value read from the kit's tech json
  (M1.b, Gat.b, Act.b): the kit DRC must report that rule with a marker on the cut.
- ``contacts``: every contact of one source/drain piece (Activ minus GatPoly) removed, so
  that node is left floating: kit LVS must say mismatch.
- ``ties``: the contacts of one tie removed, for each tie of the cell in turn (substrate
  ties under the VSS rails, well ties), so that the tie joins nothing: in a cell without
  devices the cell's LVS step (net check and tie check) must say mismatch; in a cell with
  devices the tie check that its LVS step runs beside the kit's LVS
  (``netcheck.tie_faults``) must name it (the common substrate, or another tie of the
  same well, keeps the kit's LVS matching; one kit LVS run per tie would cost minutes).
- ``swap``: the labels of two inputs swapped, in a cell whose schematic is not symmetric
  in those inputs (decided on the schematic alone, with KLayout's netlist comparer):
  kit LVS must say mismatch.
- ``inner_cut``: a node split in two: the poly line of one gate cut between the gate and
  its poly contact: kit LVS must say mismatch.
- ``lef_pin``: a pin RECT of the cell's MACRO in lib/scarp_dh.lef moved one cell width
  off its shape: the LEF-vs-GDS check (``scarpshift.views.lefcheck.check_macro``, from the
  views-lef work) must name the pin. *Pending* while that module is not in the package.
- ``lib_delay``: every cell_rise / cell_fall value of the cell in lib/scarp_tt.lib halved:
  the independent re-check (``verify.libcheck``, every arc at its table's middle) must
  fail an entry of it that the undamaged file passes (tests/test_46 judges that file).
  Pending is never counted as caught.

A damage that a class cannot apply to (no GatPoly in a fill cell, one input only, a
symmetric pair...) is *n/a* with its reason. Results: ``build/reports/damage.md``.
"""
from __future__ import annotations

import itertools
import time
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from .. import cells, tech
from ..layout.gds import save_top

CLASSES = ("spacing", "contacts", "ties", "swap", "inner_cut", "lef_pin", "lib_delay")
SPACING_RULES = {"Metal1": "M1.b", "GatPoly": "Gat.b", "Activ": "Act.b"}


@dataclass
class Outcome:
    cell: str
    cls: str
    status: str          # caught / MISSED / n/a / pending
    detail: str = ""
    seconds: float = 0.0


def _load(gds: Path, top: str) -> tuple[kdb.Layout, kdb.Cell]:
    ly = kdb.Layout()
    ly.read(str(gds))
    c = ly.cell(top)
    if c is None:
        raise ValueError(f"{gds}: no top cell {top!r}; rebuild it (scarp run {top})")
    c.flatten(True)
    return ly, c


def _li(ly: kdb.Layout, name: str) -> int:
    return ly.layer(*tech.layer(name))


def _region(ly, c, name) -> kdb.Region:
    return kdb.Region(c.begin_shapes_rec(_li(ly, name))).merged()


# ---- class 1: spacing cut below its rule ---------------------------------------------------

def _cut_gap(reg: kdb.Region, rule_um: float) -> kdb.Box | None:
    """The box that, added, brings the narrowest facing gap of reg to rule - 1 grid step."""
    rule_db = int(round(rule_um / tech.DBU))
    # The narrowest gap at or above the rule: look a little beyond the rule first and widen
    # the window only when nothing faces within it (every gap narrower than the window is
    # reported, so the first window with a candidate holds the narrowest one). The last
    # window is the shapes' extent, so that even two rails alone have a gap to cut. (One
    # window of the whole extent took 160 s on scarp_rxtol3.)
    full = max(int(round(2.0 / tech.DBU)), reg.bbox().height(), reg.bbox().width())
    best = None
    reach = int(round(0.5 / tech.DBU))
    while best is None:
        reach = min(reach, full)
        for ep in reg.space_check(rule_db + reach, False, kdb.Region.Projection).each():
            e1, e2 = ep.first, ep.second
            if not (e1.is_parallel(e2) and (e1.dx() == 0 or e1.dy() == 0)):
                continue
            d = ep.distance()
            if d < rule_db:   # already too close: the cell would not be clean
                continue
            if best is None or d < best[0]:
                best = (d, e1, e2)
        if reach >= full:
            break
        reach *= 4
    if best is None:
        return None
    d, e1, e2 = best
    grow = d - (rule_db - 1)
    if e1.dx() == 0:   # vertical edges facing in x
        y0 = max(min(e1.y1, e1.y2), min(e2.y1, e2.y2))
        y1 = min(max(e1.y1, e1.y2), max(e2.y1, e2.y2))
        x = e1.x1
        sgn = 1 if e2.x1 > x else -1
        return kdb.Box(min(x, x + sgn * grow), y0, max(x, x + sgn * grow), y1)
    x0 = max(min(e1.x1, e1.x2), min(e2.x1, e2.x2))
    x1 = min(max(e1.x1, e1.x2), max(e2.x1, e2.x2))
    y = e1.y1
    sgn = 1 if e2.y1 > y else -1
    return kdb.Box(x0, min(y, y + sgn * grow), x1, max(y, y + sgn * grow))


def damage_spacing(gds: Path, top: str, out: Path) -> tuple[Path | None, dict, str]:
    """Returns (damaged gds, {rule: cut box}, n/a reason)."""
    ly, c = _load(gds, top)
    cuts, skipped = {}, []
    for lname, rname in SPACING_RULES.items():
        reg = _region(ly, c, lname)
        if reg.is_empty():
            skipped.append(f"no {lname}")
            continue
        box = _cut_gap(reg, tech.rule(rname))
        if box is None:
            skipped.append(f"no facing {lname} gap")
            continue
        c.shapes(_li(ly, lname)).insert(box)
        cuts[rname] = box
    if not cuts:
        return None, {}, "; ".join(skipped)
    return save_top(ly, c, out), cuts, "; ".join(skipped)


def _markers(report: Path) -> list[tuple[str, kdb.Box]]:
    """(rule, bounding box in database units) of every marker of a DRC report."""
    import klayout.rdb as rdb
    db = rdb.ReportDatabase("")
    db.load(str(report))
    out = []
    for it in db.each_item():
        cat = db.category_by_id(it.category_id()).name()
        for v in it.each_value():
            if v.is_edge_pair():
                bb = v.edge_pair().bbox()
            elif v.is_polygon():
                bb = v.polygon().bbox()
            elif v.is_box():
                bb = v.box().bbox()
            elif v.is_edge():
                bb = v.edge().bbox()
            else:
                continue
            out.append((cat, kdb.Box(int(round(bb.left / tech.DBU)), int(round(bb.bottom / tech.DBU)),
                                     int(round(bb.right / tech.DBU)), int(round(bb.top / tech.DBU)))))
    return out


def _spacing_outcomes(cell: str, cuts: dict, markers: list, errors: int, skipped: str,
                      seconds: float) -> list[Outcome]:
    out = []
    for rn, box in cuts.items():
        rule_um = tech.rule(rn)
        near = sum(1 for cat, bb in markers if cat == rn and bb.enlarged(1, 1).overlaps(box.enlarged(1, 1)))
        out.append(Outcome(cell, "spacing", "caught" if near else "MISSED",
                           f"{rn} ({rule_um:g} um) cut to {rule_um - tech.DBU:g} um: "
                           f"{near} {rn} marker(s) on the cut, DRC total {errors}", seconds))
    if skipped:
        out.append(Outcome(cell, "spacing", "n/a", skipped))
    return out


def judge_spacing(cell: str, gds: Path, work: Path) -> list[Outcome]:
    from .drc import run_drc
    t = time.time()
    dmg, cuts, skipped = damage_spacing(gds, cell, work / "spacing" / f"{cell}.gds")
    if dmg is None:
        return [Outcome(cell, "spacing", "n/a", skipped)]
    r = run_drc(dmg, cell, work / "spacing" / "drc")
    return _spacing_outcomes(cell, cuts, _markers(r.report), r.errors, skipped, time.time() - t)


#: the spacing damages of every cell side by side in one layout, this far apart (um): one
#: kit DRC run instead of one per cell (the deck's start-up dominated: 24 runs of ~20 s)
ARRAY_GAP = 20.0
ARRAY_TOP = "scarp_damage_spacing"


def judge_spacing_all(names: list[str], gds_dir: Path, work: Path) -> dict[str, list[Outcome]]:
    """Class 1 for every cell in one kit DRC run: each damaged cell placed apart in one
    flat layout; a cut counts as caught only by a marker of its rule on that very cut.
    Markers elsewhere than on a cut are counted in the DRC total (an undamaged cell is clean
    alone; ARRAY_GAP keeps neighbours out of every spacing rule's reach)."""
    from .drc import run_drc
    t = time.time()
    ly = kdb.Layout()
    ly.dbu = tech.DBU
    top = ly.create_cell(ARRAY_TOP)
    x = 0
    placed: dict[str, tuple[dict, str, int]] = {}
    out: dict[str, list[Outcome]] = {}
    for n in names:
        gds = gds_dir / f"{n}.gds"
        if not gds.is_file():
            raise ValueError(f"{gds}: not built; run `scarp run {n}` (make all) first")
        dmg, cuts, skipped = damage_spacing(gds, n, work / n / "spacing" / f"{n}.gds")
        if dmg is None:
            out[n] = [Outcome(n, "spacing", "n/a", skipped)]
            continue
        src = kdb.Layout()
        src.read(str(dmg))
        c = ly.create_cell(n)
        c.copy_tree(src.cell(n))
        bb = c.bbox()
        dx = x - bb.left
        top.insert(kdb.CellInstArray(c.cell_index(), kdb.Trans(dx, 0)))
        placed[n] = ({r: b.moved(dx, 0) for r, b in cuts.items()}, skipped, dx)
        x += bb.width() + int(round(ARRAY_GAP / tech.DBU))
    if placed:
        top.flatten(True)
        arr = save_top(ly, top, work / "spacing_array" / f"{ARRAY_TOP}.gds")
        r = run_drc(arr, ARRAY_TOP, work / "spacing_array" / "drc")
        marks = _markers(r.report)
        sec = (time.time() - t) / len(placed)
        for n, (cuts, skipped, _) in placed.items():
            out[n] = _spacing_outcomes(n, cuts, marks, r.errors, skipped, sec)
    return out


# ---- class 2: the only contacts of a node removed --------------------------------------------

def _sd_pieces(ly, c) -> list[kdb.Polygon]:
    sd = (_region(ly, c, "Activ") - _region(ly, c, "GatPoly")).merged()
    gate_adj = _region(ly, c, "GatPoly") & _region(ly, c, "Activ")
    # pieces beside a gate: transistor sources and drains (not taps)
    pieces = [p for p in sd.each() if not kdb.Region(p).sized(1).interacting(gate_adj).is_empty()]
    return sorted(pieces, key=lambda p: (p.bbox().left, p.bbox().bottom))


def damage_contacts(gds: Path, top: str, out: Path) -> tuple[Path | None, str]:
    ly, c = _load(gds, top)
    li = _li(ly, "Cont")
    for p in _sd_pieces(ly, c):
        pr = kdb.Region(p)
        hit = [s for s in c.shapes(li).each() if (kdb.Region(s.polygon) - pr).is_empty()]
        if not hit:
            continue
        bb = p.bbox()
        for s in hit:
            c.shapes(li).erase(s)
        return save_top(ly, c, out), (f"{len(hit)} contact(s) of the source/drain piece at "
                                      f"({bb.left * tech.DBU:g}, {bb.bottom * tech.DBU:g}) removed")
    return None, "no transistor source/drain with contacts"


# ---- class 2b: the contacts of one tie removed ------------------------------------------------

def _ties(ly, c) -> list[tuple[str, kdb.Polygon]]:
    from .netcheck import tie_regions
    sub, well = tie_regions(ly, c)
    order = lambda p: (p.bbox().bottom, p.bbox().left)   # noqa: E731
    return ([("substrate", p) for p in sorted(sub.each(), key=order)] +
            [("well", p) for p in sorted(well.each(), key=order)])


def tie_contacts(c: kdb.Cell, li: int, tie: kdb.Polygon) -> list:
    """The Cont shapes that touch one tie (all of them join it)."""
    pr = kdb.Region(tie)
    return [s for s in c.shapes(li).each() if not pr.interacting(kdb.Region(s.polygon)).is_empty()]


def damage_ties(gds: Path, top: str, out_dir: Path) -> list[tuple[str, kdb.Polygon, Path | None, str]]:
    """One copy per tie of the cell (``_ties`` order), each with every contact of that tie
    removed, as ``out_dir/<n>/<top>.gds``: [(kind, tie, damaged gds or None, what)]."""
    from .netcheck import at
    ly, c = _load(gds, top)
    li = _li(ly, "Cont")
    out = []
    for i, (kind, p) in enumerate(_ties(ly, c)):
        what = f"{kind} tie at {at(p)}"
        shapes = tie_contacts(c, li, p)
        hit = [s.polygon for s in shapes]
        if not hit:
            out.append((kind, p, None, f"{what} has no contact to remove"))
            continue
        for s in shapes:
            c.shapes(li).erase(s)
        out.append((kind, p, save_top(ly, c, out_dir / str(i) / f"{top}.gds"),
                    f"{len(hit)} contact(s) of the {what} removed"))
        for q in hit:
            c.shapes(li).insert(q)
    return out


def judge_ties(cell: str, spec, gds: Path, work: Path, dev: bool) -> list[Outcome]:
    from .netcheck import tie_faults
    from .netlist import top_subckt
    pins = top_subckt(spec.cdl, cell).pins
    out = []
    t = time.time()
    for i, (_, _, dmg, what) in enumerate(damage_ties(gds, cell, work / cell / "ties")):
        if dmg is None:     # a tie without contacts fails the undamaged cell's own LVS step
            out.append(Outcome(cell, "ties", "MISSED", what))
            continue
        if dev:
            faults = tie_faults(dmg, cell, pins, True)
            bad, det = bool(faults), "tie check: " + ("; ".join(faults) or "no fault")
        else:
            bad, det = _lvs_mismatch(cell, spec, dmg, work / cell / "ties" / str(i) / "lvs")
            det = f"LVS {det}"
        out.append(Outcome(cell, "ties", "caught" if bad else "MISSED", f"{what}: {det}", time.time() - t))
        t = time.time()
    return out or [Outcome(cell, "ties", "n/a", "no tie (no diffusion)")]


# ---- class 3: inputs swapped, or an inner node cut -------------------------------------------

def _inputs(spec) -> list[str]:
    d = spec.raw.get("pin_direction") or {}
    ins = [p for p, v in d.items() if str(v).upper() == "INPUT"]
    return ins or list((spec.raw.get("logic") or {}).get("inputs") or [])


def _schematic_netlist(cdl: Path, top: str, swap: tuple[str, str] | None = None) -> kdb.Netlist:
    from .netlist import top_subckt
    sc = top_subckt(cdl, top)
    ren = {}
    if swap:
        ren = {swap[0]: swap[1], swap[1]: swap[0]}
    nl = kdb.Netlist()
    circ = kdb.Circuit()
    circ.name = top.upper()
    nl.add(circ)
    nets: dict[str, kdb.Net] = {}

    def net(n):
        if n not in nets:
            nets[n] = circ.create_net(n)
        return nets[n]
    for p in sc.pins:
        pin = circ.create_pin(p)
        circ.connect_pin(pin, net(p))
    classes = {}
    for d in sc.devices:
        if d.model not in classes:
            dc = kdb.DeviceClassMOS4Transistor()
            dc.name = d.model
            nl.add(dc)
            classes[d.model] = dc
        dev = circ.create_device(classes[d.model], d.name)
        for term, n in zip(("D", "G", "S", "B"), d.nodes):
            dev.connect_terminal(term, net(ren.get(n, n)))   # swapped: devices move to the other pin
        for k in ("w", "l"):
            if k in d.params:
                v = d.params[k].lower().rstrip("m").replace("u", "e-6").replace("n", "e-9")
                try:
                    dev.set_parameter(k.upper(), float(v) * 1e6)
                except ValueError:
                    pass
    return nl


def asymmetric_pair(spec) -> tuple[str, str] | None:
    """Two inputs that the schematic does not treat alike: swapping their names gives a
    netlist KLayout's comparer does not match to the original."""
    from .netlist import top_subckt
    ins = _inputs(spec)
    for a, b in itertools.combinations(ins, 2):
        ref = _schematic_netlist(spec.cdl, spec.name)
        # swap which net each pin name is attached to
        sw = _schematic_netlist(spec.cdl, spec.name, (a, b))
        cmp = kdb.NetlistComparer()
        ca, cb = ref.circuit_by_name(spec.name.upper()), sw.circuit_by_name(spec.name.upper())
        for p in top_subckt(spec.cdl, spec.name).pins:   # pins keep their names, as LVS labels do
            cmp.same_nets(ca.net_by_name(p), cb.net_by_name(p))
        if not cmp.compare(ref, sw):
            return a, b
    return None


def damage_swap(gds: Path, top: str, pair: tuple[str, str], out: Path) -> Path:
    ly, c = _load(gds, top)
    a, b = pair
    n = {a: 0, b: 0}
    for li in ly.layer_indexes():
        for s in list(c.shapes(li).each()):
            if s.is_text() and s.text_string in n:
                n[s.text_string] += 1
                s.text_string = b if s.text_string == a else a
    if not all(n.values()):
        raise ValueError(f"{gds}: no label for {[k for k, v in n.items() if not v]}; "
                         "pins must be labelled")
    return save_top(ly, c, out)


def damage_inner_cut(gds: Path, top: str, out: Path) -> tuple[Path | None, str]:
    """Split a node in two: a gate's poly line cut between the gate and its poly contact
    (the gate is then driven by nothing)."""
    ly, c = _load(gds, top)
    poly, act, cont = _region(ly, c, "GatPoly"), _region(ly, c, "Activ"), _region(ly, c, "Cont")
    pcont = cont.not_interacting(act)          # contacts on poly, off diffusion
    cands = []
    for p in poly.each():
        pr = kdb.Region(p)
        gates = sorted((g.bbox() for g in (pr & act).each()), key=lambda b: (b.left, b.bottom))
        cs = sorted((x.bbox() for x in pcont.interacting(pr).each()), key=lambda b: (b.left, b.bottom))
        if not gates or not cs:
            continue
        g, k = gates[0], min(cs, key=lambda b: b.center().distance(gates[0].center()))
        bb = p.bbox()
        if k.bottom >= g.top:
            gap = k.bottom - g.top
            cut = kdb.Box(bb.left - 1, g.top + gap // 4, bb.right + 1, k.bottom - gap // 4)
        elif k.top <= g.bottom:
            gap = g.bottom - k.top
            cut = kdb.Box(bb.left - 1, k.top + gap // 4, bb.right + 1, g.bottom - gap // 4)
        elif k.left >= g.right:
            gap = k.left - g.right
            cut = kdb.Box(g.right + gap // 4, bb.bottom - 1, k.left - gap // 4, bb.top + 1)
        elif k.right <= g.left:
            gap = g.left - k.right
            cut = kdb.Box(k.right + gap // 4, bb.bottom - 1, g.left - gap // 4, bb.top + 1)
        else:
            continue
        if gap < 4:
            continue
        rest = (pr - kdb.Region(cut)).merged()
        gpiece = rest.interacting(kdb.Region(g))
        if not gpiece.interacting(kdb.Region(k)).is_empty():
            continue            # poly goes round the cut: not split
        cands.append((g.left, g.bottom, cut))
    if not cands:
        return None, "no gate with a poly contact to cut from"
    cands.sort()
    x, y, cut = cands[0]
    li = _li(ly, "GatPoly")
    new = (kdb.Region(c.begin_shapes_rec(li)) - kdb.Region(cut)).merged()
    c.shapes(li).clear()
    c.shapes(li).insert(new)
    return save_top(ly, c, out), (f"poly of the gate at ({x * tech.DBU:g}, {y * tech.DBU:g}) cut "
                                  f"from its contact")


def _lvs_mismatch(cell, spec, gds, run_dir) -> tuple[bool, str]:
    from .lvs import run_cell_lvs
    r = run_cell_lvs(spec, gds, run_dir)
    return (not r.match), r.detail or ("match" if r.match else "mismatch")


def _has_devices(spec) -> bool:
    from .netlist import top_subckt
    return bool(top_subckt(spec.cdl, spec.name).devices)


def judge_lef_pin(cell: str, gds: Path, lef: Path) -> Outcome | None:
    """A LEF pin moved off its shape (its first RECT moved one cell width to the right, off
    the cell) must be reported by the LEF-vs-GDS check (scarpshift.views.lefcheck, helper
    views-lef). None while that check is not in the package."""
    try:
        from ..views import lefcheck
    except ImportError:
        return None
    t = time.time()
    macros = lefcheck.read_lef(lef)
    if cell not in macros:
        return Outcome(cell, "lef_pin", "MISSED", f"{lef}: no MACRO {cell}; run make lef")
    m = macros[cell]
    before = lefcheck.check_macro(m, gds)
    if before:
        return Outcome(cell, "lef_pin", "MISSED", f"undamaged LEF already fails: {before[0]}")
    pins = sorted(p for p, r in m.pins.items() if r)
    if not pins or m.size is None:
        return Outcome(cell, "lef_pin", "n/a", "no pin rectangle in the LEF")
    pin = pins[0]
    layer, (x0, y0, x1, y1) = m.pins[pin][0]
    w = m.size[0]
    m.pins[pin][0] = (layer, (x0 + w, y0, x1 + w, y1))
    bad = lefcheck.check_macro(m, gds)
    named = [b for b in bad if f"/{pin}" in b]
    return Outcome(cell, "lef_pin", "caught" if named else "MISSED",
                   f"pin {pin} {layer} RECT moved by {w:g} um: " + (named[0] if named else "no problem reported"),
                   time.time() - t)


def judge_lib_delay(cell: str, lib: Path, work: Path) -> Outcome:
    """Class 5: the cell's delays halved in a copy of the Liberty; the independent re-check must fail it."""
    from ..char.lib import check
    t = time.time()
    text = lib.read_text()
    try:
        start, end = check.cell_span(text, cell)
    except ValueError:
        return Outcome(cell, "lib_delay", "MISSED", f"{lib}: no cell {cell}; run make libchar liberty")
    if "cell_rise" not in text[start:end]:
        return Outcome(cell, "lib_delay", "n/a", "no timing arc in the Liberty (tie, tap or fill)")
    from . import libcheck
    good = libcheck.run(libcheck.plan(lib, [cell], corners=False, limits=False), workers=1)
    work.mkdir(parents=True, exist_ok=True)
    bad = work / lib.name
    bad.write_text(check.scale_delays(text, cell, 0.5))

    def key(r):
        return (r.arc, r.entry, r.slew, r.load)
    before = {key(r) for r in good if not r.ok}     # test_46 judges the undamaged file
    res = [r for r in libcheck.restate(good, bad) if not r.ok and key(r) not in before]
    return Outcome(cell, "lib_delay", "caught" if res else "MISSED",
                   "delays halved: " + (res[0].line() if res else "no entry failed that passed before"),
                   time.time() - t)


def _pending(cell: str, cls: str) -> Outcome:
    who = {"lef_pin": "the LEF-vs-GDS check (helper views-lef)",
           "lib_delay": "the Liberty arc re-simulation (helper views-lib)"}[cls]
    return Outcome(cell, cls, "pending", f"{who} has not landed; not counted as caught")


def _judge_by_lvs(cell: str, spec, gds: Path, work: Path, klass: str, damage, dev: bool) -> Outcome:
    """One layout damage (``damage(gds, cell, out_gds) -> (gds or None, what)``) judged by
    the kit LVS: caught when LVS no longer matches the hand-written schematic."""
    t = time.time()
    if not dev:
        return Outcome(cell, klass, "n/a", "no transistor (net-check cell)")
    dmg, what = damage(gds, cell, work / cell / klass / f"{cell}.gds")
    if dmg is None:
        return Outcome(cell, klass, "n/a", what)
    bad, det = _lvs_mismatch(cell, spec, dmg, work / cell / klass / "lvs")
    return Outcome(cell, klass, "caught" if bad else "MISSED", f"{what}: LVS {det}", time.time() - t)


def run_cell(cell: str, gds_dir: Path, work: Path, spacing: bool = True) -> list[Outcome]:
    """Every class on one cell (class 1 too unless ``spacing`` is False: run_all judges
    class 1 of all cells in one DRC run)."""
    spec = cells.load(cell)
    gds = gds_dir / f"{cell}.gds"
    if not gds.is_file():
        raise ValueError(f"{gds}: not built; run `scarp run {cell}` (make all) first")
    out = judge_spacing(cell, gds, work / cell) if spacing else []
    dev = _has_devices(spec)
    # class 2
    out.append(_judge_by_lvs(cell, spec, gds, work, "contacts", damage_contacts, dev))
    out += judge_ties(cell, spec, gds, work, dev)
    # class 3a
    t = time.time()
    ins = _inputs(spec)
    pair = asymmetric_pair(spec) if dev and len(ins) >= 2 else None
    if pair is None:
        why = ("no transistor" if not dev else f"{len(ins)} input(s)" if len(ins) < 2
               else f"inputs {', '.join(ins)} symmetric in the schematic")
        out.append(Outcome(cell, "swap", "n/a", why))
    else:
        dmg = damage_swap(gds, cell, pair, work / cell / "swap" / f"{cell}.gds")
        bad, det = _lvs_mismatch(cell, spec, dmg, work / cell / "swap" / "lvs")
        out.append(Outcome(cell, "swap", "caught" if bad else "MISSED",
                           f"labels {pair[0]} and {pair[1]} swapped: LVS {det}", time.time() - t))
    # class 3b
    out.append(_judge_by_lvs(cell, spec, gds, work, "inner_cut", damage_inner_cut, dev))
    lef = cells.repo_root() / "lib" / "scarp_dh.lef"
    out.append(judge_lef_pin(cell, gds, lef) or _pending(cell, "lef_pin"))
    out.append(judge_lib_delay(cell, cells.repo_root() / "lib" / "scarp_tt.lib", work / cell / "lib_delay"))
    return out


def _safe(cell, gds_dir, work):
    try:
        return run_cell(cell, gds_dir, work, spacing=False)
    except Exception as e:  # a damage that cannot be judged is a failure, never a pass
        return [Outcome(cell, "error", "MISSED", f"{type(e).__name__}: {str(e).splitlines()[0]}")]


def _safe_spacing(names, gds_dir, work) -> list[Outcome]:
    try:
        by_cell = judge_spacing_all(names, gds_dir, work)
        return [o for n in names for o in by_cell.get(n, [])]
    except Exception as e:  # noqa: BLE001 - never a pass
        return [Outcome(n, "spacing", "MISSED", f"{type(e).__name__}: {str(e).splitlines()[0]}") for n in names]


def run_all(names: list[str], gds_dir: Path, work: Path, report: Path) -> list[Outcome]:
    """Class 1 of every cell in one DRC run, beside the per-cell classes in the pool."""
    from concurrent.futures import ProcessPoolExecutor
    from ..flow import workers
    res: list[Outcome] = []
    with ProcessPoolExecutor(max_workers=min(workers(), len(names) + 1) or 1) as ex:
        sp = ex.submit(_safe_spacing, names, gds_dir, work)
        for r in ex.map(_safe, names, itertools.repeat(gds_dir), itertools.repeat(work)):
            res += r
            print(f"  damage {r[0].cell}: " + ", ".join(f"{o.cls} {o.status}" for o in r), flush=True)
        res += sp.result()
        print(f"  damage spacing (one DRC run, {len(names)} cells): "
              f"{sum(o.status == 'caught' for o in res if o.cls == 'spacing')} caught", flush=True)
    write_report(res, report)
    return res


def write_report(res: list[Outcome], path: Path) -> Path:
    cls = [c for c in CLASSES if any(o.cls == c for o in res)] + \
          sorted({o.cls for o in res} - set(CLASSES))
    cellnames = sorted({o.cell for o in res})
    lines = ["# Damage: what CI proves it catches", "",
             "Each damage is made from the freshly built cell's GDS (build/gds) and must be caught "
             "by its check (see `scarpshift.verify.damage`). Counts are caught/applied; n/a is a "
             "damage the class cannot apply to (reason listed), never counted as caught; pending is "
             "a check not yet written (never counted as caught).", "",
             "| class | caught | missed | n/a | pending |", "|---|---:|---:|---:|---:|"]
    for c in cls:
        os_ = [o for o in res if o.cls == c]
        k = {s: sum(o.status == s for o in os_) for s in ("caught", "MISSED", "n/a", "pending")}
        lines.append(f"| {c} | {k['caught']} | {k['MISSED']} | {k['n/a']} | {k['pending']} |")
    lines += ["", "| cell | " + " | ".join(cls) + " |", "|---|" + "---|" * len(cls)]
    for n in cellnames:
        row = []
        for c in cls:
            os_ = [o for o in res if o.cell == n and o.cls == c]
            app = [o for o in os_ if o.status in ("caught", "MISSED")]
            if app:
                row.append(f"{sum(o.status == 'caught' for o in app)}/{len(app)}")
            elif os_:
                row.append(os_[0].status)
            else:
                row.append("")
        lines.append(f"| {n} | " + " | ".join(row) + " |")
    lines += ["", "## Every damage", "", "| cell | class | result | what | time (s) |",
              "|---|---|---|---|---:|"]
    for o in sorted(res, key=lambda o: (o.cell, o.cls)):
        lines.append(f"| {o.cell} | {o.cls} | {o.status} | {o.detail.replace('|', '/')} | {o.seconds:.1f} |")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path
