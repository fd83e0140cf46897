"""Schematic-driven placement and routing for the I/O cells.

Each device of the hand-written schematic becomes a *tile* (its own x range, double
height): a multi-finger Activ strip with every source/drain contacted, sources joined by
a Metal1 bar on one side, drains on the other, gates by a poly bar with one contact.
nMOS tiles have no NWell; pMOS tiles sit in the VDD NWell (template well and rail tie) or,
for pMOS whose body is another supply (VDD2), in a well island of their own, kept the
kit's different-potential NWell spacing away from every other well. Edge tiles carry the
template well so kit cells abut. Routing: every terminal drops a Metal2 vertical at its
own 0.48 um slot to the Metal3 track of its net; supplies reach the Metal1 rails through
stacks in the edge tile, VDD2 (or VDDH) reaches both Metal5 bands of the library's strap
plan (layout/straps.py) through a Via3 and a Metal4 riser.
Every dimension is derived from rules read by :mod:`scarpshift.tech`.
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field

from .. import tech
from ..tech import rule, snap
from ..verify.netlist import Device
from .draw import Canvas, Strip
from .straps import draw_strap

RAIL_SUPPLIES = ("VSS", "VDD")


class PlaceError(ValueError):
    pass


@dataclass
class Tile:
    kind: str                 # nmos, pmos, island, spacer, edge
    dev: Device | None = None
    nf: int = 1
    slots: int = 2
    x0: float = 0.0
    terms: list[tuple[str, float, float]] = field(default_factory=list)  # (net, x, y) Via1 landings

    @property
    def thick(self) -> bool:
        return self.dev is not None and "_hv_" in self.dev.model

    @property
    def nwell(self) -> str | None:
        if self.kind == "island":
            return f"island:{self.dev.nodes[3]}"
        return {"pmos": "VDD", "edge": "VDD"}.get(self.kind)


def _um(v: str) -> float:
    v = v.strip().lower()
    mult = {"u": 1.0, "n": 1e-3, "p": 1e-6, "m": 1e3}
    if v[-1] in mult:
        return float(v[:-1]) * mult[v[-1]]
    return float(v) * 1e6


class Geometry:
    """Rule-derived constants of the tile style."""

    def __init__(self):
        r = tech.row()
        self.P = r.site_w                                    # M2 slot pitch
        self.a, self.enc = rule("Cnt_a"), rule("Cnt_c")
        self.m1s, self.m1end = rule("M1_b"), rule("M1_c1")
        self.v = rule("V1_a")
        self.vend = rule("V1_c1")
        self.bar_h = snap(self.v + 2 * self.vend)
        self.off = snap(self.m1s - (self.enc - self.m1end))  # bar clear of the other stubs
        g2 = 2 * rule("grid")  # pads are drawn centred: keep their half on grid
        self.pad = math.ceil(max(self.a + 2 * rule("Cnt_d"), math.sqrt(rule("M1_d")), self.v + 2 * self.vend) / g2 - 1e-9) * g2
        self.pad = snap(self.pad)
        self.gate_c = snap(self.off + self.bar_h + self.m1s + self.pad / 2)  # gate contact from active edge
        self.margin = snap(max(rule("NW_c"), rule("NW_d")) + 0.04)
        self.rail_half = r.rail_w / 2
        nw_bottom, _ = tech.kit_nwell_edge()
        self.nw_bottom = nw_bottom
        self.row_h = r.height
        half_tap = self.a / 2 + self.enc
        rail_s = rule("M1_e")  # the rails are wide metal: their spacing rule applies
        self.n_a0 = snap(self.rail_half + rail_s + self.bar_h + self.off)
        self.n_a1_max = snap(self.row_h - self.rail_half - rail_s - self.pad - self.m1s - self.bar_h - self.off)
        self.p_a1 = snap(min(self.row_h - half_tap - rule("pSD_d1") - rule("pSD_i"),
                             self.row_h - self.rail_half - rail_s - self.bar_h - self.off))
        self.p_a0_min = snap(nw_bottom + rule("NW_c"))
        # thick-oxide (sg13_hv_*) tiles: the hv well rules (NW.c1, NW.d1), pSD.i1 over the
        # gates, and ThickGateOx over the device, clear of the rail taps by TGO.b and
        # enclosing the gates by TGO.c (drawn over each run of adjacent hv tiles)
        self.tgo_enc = max(rule("TGO_a"), rule("TGO_c"))
        self.margin_hv = snap(max(rule("NW_c1"), rule("NW_d1")) + 0.04)
        self.n_a0_hv = snap(max(self.n_a0, half_tap + rule("TGO_b") + self.tgo_enc))
        self.p_a1_hv = snap(min(self.row_h - half_tap - rule("pSD_d1") - rule("pSD_i1"),
                                self.row_h - half_tap - rule("TGO_b") - self.tgo_enc,
                                self.row_h - self.rail_half - rail_s - self.bar_h - self.off))
        self.p_a0_min_hv = snap(nw_bottom + rule("NW_c1"))
        self.m2w, self.m2s = rule("Mn_a"), rule("Mn_b")
        self.track_pitch = snap(max(self.m2w + self.m2s, self.v + 2 * rule("Vn_c") + self.m2s) + 0.01)
        self.m2_min_len = snap(rule("Mn_d") / self.m2w)

    def max_wf(self, kind: str, thick: bool = False) -> float:
        if kind == "nmos":
            return self.n_a1_max - (self.n_a0_hv if thick else self.n_a0)
        return (self.p_a1_hv - self.p_a0_min_hv) if thick else (self.p_a1 - self.p_a0_min)

    def tile_margin(self, thick: bool) -> float:
        return self.margin_hv if thick else self.margin


def _tie_inset(geo: Geometry, thick: bool) -> int:
    """Slots between an island's well tie and the tile's right edge, so the well encloses
    the tie by NW.e (NW.e1 for a tie inside ThickGateOx)."""
    e = rule("NW_e1") if thick else rule("NW_e")
    half = geo.a / 2 + geo.enc
    if geo.P / 2 - half >= e:
        return 0
    return math.ceil((e + half) / geo.P - 0.5 - 1e-9)


def plan(devices: list[Device], order: list[str], geo: Geometry) -> list[Tile]:
    by_name = {d.name: d for d in devices}
    missing = [n for n in order if n not in by_name]
    extra = [d.name for d in devices if d.name not in order]
    if missing or extra:
        raise PlaceError(f"placement order and schematic differ: not in schematic {missing}, not placed {extra}")
    tiles = [Tile("edge", slots=2)]
    for n in order:
        d = by_name[n]
        pmos = "pmos" in d.model
        body = d.nodes[3]
        kind = "nmos" if not pmos else ("pmos" if body == "VDD" else "island")
        if not pmos and body != "VSS":
            raise PlaceError(f"{n}: nMOS body must be VSS (the substrate), got {body}")
        nf = int(d.params.get("ng", "1"))
        wf = _um(d.params["w"]) / nf
        thick = "_hv_" in d.model
        mw = geo.max_wf(kind, thick)
        if wf > mw + 1e-9:
            raise PlaceError(f"{n}: finger width {wf:.3f} um exceeds {mw:.3f} um for a {kind} tile; raise ng")
        if wf < geo.a + 2 * geo.enc - 1e-9:
            raise PlaceError(f"{n}: finger width {wf:.3f} um is below one contact")
        t = Tile(kind, d, nf)
        st = Strip(0, 0, wf, nf, _um(d.params.get("l", "130n")))
        need = st.x1 + 2 * geo.tile_margin(thick)
        t.slots = max(4 if kind == "island" else 3, math.ceil(need / geo.P - 1e-9))
        if kind == "island":  # room for the well tie in the last slot, clear of the strip
            clear = max(rule("Act_b") + geo.a / 2 + geo.enc, geo.m1s + geo.pad / 2)
            t.slots = max(t.slots, math.ceil((geo.tile_margin(thick) + st.x1 + clear) / geo.P + 0.5 - 1e-9))
            # the tie sits one slot in from the edge, so the well encloses it by NW.e
            t.slots += _tie_inset(geo, thick)
        tiles.append(t)
    tiles.append(Tile("edge", slots=2))
    # keep well islands the different-potential spacing away from every other well
    gap = math.ceil(rule("NW_b1") / geo.P - 1e-9)
    out: list[Tile] = []
    for t in tiles:
        if out:
            prev_wells = [u.nwell for u in out]
            last_well = next((w for w in reversed(prev_wells) if w), None)
            run = 0
            for u in reversed(out):
                if u.nwell:
                    break
                run += u.slots
            if t.nwell and last_well and t.nwell != last_well and run < gap:
                out.append(Tile("spacer", slots=gap - run))
        out.append(t)
    x = 0.0
    for t in out:
        t.x0 = snap(x)
        x += t.slots * geo.P
    return out


def draw(cv: Canvas, tiles: list[Tile], nets: list[str], pins_m3: list[str], geo: Geometry,
         strap_net: str | None = "VDD2", meta: dict | None = None, strap_plan: bool = False) -> float:
    """Draw tiles, wells, taps and routing; returns the cell width.

    With ``strap_plan`` the strap supplies (VDD2, VDDH) go on the library's Metal5 plan
    (:func:`scarpshift.tech.strap_plan`, both bands of each net used, full cell width) and
    ``strap_net`` is ignored; see :func:`.straps.draw_strap`.

    If ``meta`` is given it is filled with where each device's terminals were drawn:
    ``meta[device][terminal] = {"net", "x", "y" (Via1 landing), "track_y", "contacts"}``
    (used to plant faults in a copy of the layout)."""
    meta = {} if meta is None else meta
    from .template import draw_frame
    width = snap(sum(t.slots for t in tiles) * geo.P)
    draw_frame(cv, width, taps=False, nwell=False)
    P, a = geo.P, geo.a
    dh = 2 * geo.row_h
    used_slots: set[int] = set()
    landings: list[tuple[str, float, float]] = []
    tgo: list[tuple[float, float, float, float]] = []

    def slot_x(t: Tile, i: int) -> float:
        k = int(round(t.x0 / P)) + i
        if k in used_slots:
            raise PlaceError(f"slot {k} used twice")
        used_slots.add(k)
        return snap((k + 0.5) * P)

    def via1_pad(x, y):
        h = geo.v / 2
        cv.box("Via1", x - h, y - h, x + h, y + h)

    # substrate ties under both VSS rails, across the cell
    half_tap = a / 2 + geo.enc
    for y in (0.0, dh):
        cv.box("Activ", 0, y - half_tap, width, y + half_tap)
        e = rule("pSD_c1")
        cv.box("pSD", -e, y - half_tap - e, width + e, y + half_tap + e)
        cv.cont_row(0, width, y, P)
    nw_over = tech.kit_nwell_edge()[1]
    # the VDD well: runs of adjacent VDD-well tiles, each with its rail tie inset NW.e
    runs: list[list[float]] = []
    for t in tiles:
        x0, x1 = t.x0, snap(t.x0 + t.slots * P)
        if t.nwell == "VDD":
            if runs and abs(runs[-1][1] - x0) < 1e-9:
                runs[-1][1] = x1
            else:
                runs.append([x0, x1])
    for x0, x1 in runs:
        at_lo, at_hi = x0 < 1e-9, abs(x1 - width) < 1e-9
        cv.box("NWell", -nw_over if at_lo else x0, geo.nw_bottom, width + nw_over if at_hi else x1,
               dh - geo.nw_bottom)
        t0 = x0 if at_lo else snap(x0 + rule("NW_e"))
        t1 = x1 if at_hi else snap(x1 - rule("NW_e"))
        cv.box("Activ", t0, geo.row_h - half_tap, t1, geo.row_h + half_tap)
        cv.cont_row(t0, t1, geo.row_h, P)
    for t in tiles:
        x0, x1 = t.x0, snap(t.x0 + t.slots * P)
        if t.kind == "edge":
            i = 0
            for net in RAIL_SUPPLIES if t is tiles[0] else ():
                x = slot_x(t, i); i += 1
                y = 0.0 if net == "VSS" else geo.row_h
                via1_pad(x, y)
                landings.append((net, x, y))
            continue
        if t.dev is None:
            continue
        d = t.dev
        pm = t.kind != "nmos"
        wf = _um(d.params["w"]) / t.nf
        sx0 = snap(x0 + geo.tile_margin(t.thick))
        if pm:
            a1 = geo.p_a1_hv if t.thick else geo.p_a1
            a0 = snap(a1 - wf)
        else:
            a0 = geo.n_a0_hv if t.thick else geo.n_a0
            a1 = snap(a0 + wf)
        st = Strip(sx0, a0, wf, t.nf, _um(d.params.get("l", "130n")), thick=t.thick)
        if t.thick:
            tgo.append((x0, x1, a0, a1))
        st.draw(cv, pmos=pm)
        # which side holds what: nMOS sources below, drains and gate above; pMOS mirrored
        up = not pm
        s_bar_y = (a0 - geo.off - geo.bar_h, a0 - geo.off) if up else (a1 + geo.off, a1 + geo.off + geo.bar_h)
        d_bar_y = (a1 + geo.off, a1 + geo.off + geo.bar_h) if up else (a0 - geo.off - geo.bar_h, a0 - geo.off)
        g_y = snap(a1 + geo.gate_c) if up else snap(a0 - geo.gate_c)
        dn, gn, sn = d.nodes[0], d.nodes[1], d.nodes[2]
        xs = [slot_x(t, i) for i in range(3)]
        # stubs and bars
        m = meta.setdefault(d.name, {t_: {"net": n_, "contacts": []} for t_, n_ in (("S", sn), ("D", dn), ("G", gn))})
        for i, xc in enumerate(st.x_sd):
            ys = st.contacts(cv, i)
            m["S" if i % 2 == 0 else "D"]["contacts"] += [(xc, y) for y in ys]
            lo, hi = min(ys) - a / 2 - geo.m1end, max(ys) + a / 2 + geo.m1end
            bar = s_bar_y if i % 2 == 0 else d_bar_y
            cv.box("Metal1", xc - a / 2, min(lo, bar[0]), xc + a / 2, max(hi, bar[1]))
        for bar, col0, xv in ((s_bar_y, 0, xs[0]), (d_bar_y, 1, xs[1])):
            cols = st.x_sd[col0::2]
            if not cols:
                continue
            bx0 = min(cols[0] - a / 2, xv - geo.pad / 2)
            bx1 = max(cols[-1] + a / 2, xv + geo.pad / 2)
            cv.box("Metal1", bx0, bar[0], bx1, bar[1])
        yS, yD = (s_bar_y[0] + s_bar_y[1]) / 2, (d_bar_y[0] + d_bar_y[1]) / 2
        via1_pad(xs[0], yS); landings.append((sn, xs[0], yS))
        m["S"].update(x=xs[0], y=yS)
        if len(st.x_sd) > 1:
            via1_pad(xs[1], yD); landings.append((dn, xs[1], yD))
            m["D"].update(x=xs[1], y=yD)
        # gates: fingers to a poly bar, one contact under slot 2
        gend = rule("Gat_c")
        ph = geo.pad / 2
        for gx0, gx1 in st.x_g:
            if up:
                cv.box("GatPoly", gx0, a0 - gend, gx1, g_y + ph)
            else:
                cv.box("GatPoly", gx0, g_y - ph, gx1, a1 + gend)
        cv.box("GatPoly", min(st.x_g[0][0], xs[2] - ph), g_y - ph, max(st.x_g[-1][1], xs[2] + ph), g_y + ph)
        cv.cont(xs[2], g_y)
        m["G"].update(x=xs[2], y=g_y, contacts=[(xs[2], g_y)])
        cv.box("Metal1", xs[2] - ph, g_y - ph, xs[2] + ph, g_y + ph)
        via1_pad(xs[2], g_y); landings.append((gn, xs[2], g_y))
        if t.kind == "island":
            # the island's well tie, under slot 3, tied to the pMOS body net
            xt = slot_x(t, t.slots - 1 - _tie_inset(geo, t.thick))
            body = d.nodes[3]
            th = max(a1 - a0, math.ceil(rule("Act_d") / (2 * half_tap) / (2 * rule("grid"))) * 2 * rule("grid"))
            ty0, ty1 = snap(a1 - th), a1
            cv.box("Activ", xt - half_tap, ty0, xt + half_tap, ty1)
            ys = cv.cont_column(xt, ty0 + geo.enc, ty1 - geo.enc)
            yt = snap((ty0 + ty1) / 2)
            cv.box("Metal1", xt - ph, min(min(ys) - a / 2 - geo.m1end, yt - ph), xt + ph,
                   max(max(ys) + a / 2 + geo.m1end, yt + ph))
            via1_pad(xt, yt); landings.append((body, xt, yt))
            ext = rule("NW_e")
            top = max(a1 + rule("pSD_i"), ty1) + ext
            if t.thick:
                top = max(top, a1 + rule("NW_c1"), a1 + rule("pSD_i1") + ext)
            cv.box("NWell", x0, min(geo.nw_bottom, g_y - ph - ext), x1, top)
    # ThickGateOx over each run of adjacent hv tiles (whole tiles in x, devices in y)
    runs_t: list[list[float]] = []
    for x0, x1, a0, a1 in tgo:
        if runs_t and abs(runs_t[-1][1] - x0) < 1e-9:
            r_ = runs_t[-1]
            r_[1], r_[2], r_[3] = x1, min(r_[2], a0), max(r_[3], a1)
        else:
            runs_t.append([x0, x1, a0, a1])
    for x0, x1, a0, a1 in runs_t:
        cv.box("ThickGateOx", x0, snap(a0 - geo.tgo_enc), x1, snap(a1 + geo.tgo_enc))
    # tracks: one Metal3 line per net, Metal2 verticals from each landing
    m2h, vh = geo.m2w / 2, geo.v / 2
    vend = rule("Vn_c1")
    track_nets = [n for n in nets if any(l[0] == n for l in landings)]
    y_lo = snap(geo.rail_half + geo.track_pitch)
    n_rows = int((dh - geo.rail_half - geo.track_pitch - y_lo) // geo.track_pitch) + 1
    # left-edge channel assignment: nets whose spans do not overlap share a track row
    rows: list[list[tuple[float, float]]] = [[] for _ in range(n_rows)]
    track_y = {}
    for net in track_nets:
        xs_ = [l[1] for l in landings if l[0] == net]
        span = (min(xs_) - P / 2, max(xs_) + P / 2)
        for k, row in enumerate(rows):
            # spans of landings in adjacent slots touch: their Metal3 ends would sit
            # closer than Mn.b, so touching spans need separate rows
            if all(span[1] < a0 - 1e-9 or span[0] > a1 + 1e-9 for a0, a1 in row):
                row.append(span)
                track_y[net] = snap(y_lo + k * geo.track_pitch)
                break
        else:
            raise PlaceError(f"{len(track_nets)} nets need more than {n_rows} Metal3 track rows")
    # the strap nets this cell draws on the plan: every plan net it uses (strap_plan), else
    # strap_net alone
    strap_nets = ([n for n in tech.strap_plan() if n in track_y] if strap_plan
                  else [strap_net] if strap_net else [])
    for net in track_nets:
        ty = track_y[net]
        pts = [l for l in landings if l[0] == net]
        xs_ = [p[1] for p in pts]
        tx0, tx1 = min(xs_) - vh - vend, max(xs_) + vh + vend
        if tx1 - tx0 < geo.m2_min_len:
            tx1 = tx0 + geo.m2_min_len
        if net in pins_m3:
            cv.pin(net, tx0, ty - m2h, tx1, ty + m2h, metal="Metal3")
        else:  # internal nets are named too, so extracted netlists keep the schematic's names
            cv.box("Metal3", tx0, ty - m2h, tx1, ty + m2h)
            cv.label("Metal3.text", net, (tx0 + tx1) / 2, ty)
        for _, x, y in pts:
            lo, hi = min(y, ty) - vh - vend, max(y, ty) + vh + vend
            if hi - lo < geo.m2_min_len:
                hi = lo + geo.m2_min_len
            cv.box("Metal2", x - m2h, lo, x + m2h, hi)
            cv.box("Via2", x - vh, ty - vh, x + vh, ty + vh)
        if net in strap_nets:  # both bands of the library's strap plan, joined
            draw_strap(cv, net, width, pts[0][1], ty)
    for dev in meta.values():
        for term in dev.values():
            if term.get("net") in track_y:
                term["track_y"] = track_y[term["net"]]
    meta["_tracks"] = {n: {"y": y, "x0": min(l[1] for l in landings if l[0] == n),
                           "x1": max(l[1] for l in landings if l[0] == n)} for n, y in track_y.items()}
    return width

