"""Dense, schematic-driven placement and routing in both rows of the double-height template.

The hand-written schematic is the only source of devices. Each row is laid out like a
standard-cell row: nMOS on one Activ line beside its VSS rail, pMOS on one Activ line in
the middle NWell beside the shared VDD rail, gates vertical on one column grid, an nMOS
and a pMOS with the same gate net on one poly line with one contact between them
(a *pair*). Devices keep the fingers their schematic gives (``ng``); consecutive pairs
share a diffusion column where the touching nets agree (series and parallel chains),
otherwise the row breaks for one column. Row 0 is upright, row 1 its mirror image.

Which row: a device's well and supply decide it (today: thin-oxide devices on VSS / the
VDD well, which both rows carry, so the pairs are split between the rows to balance
their widths and keep nets inside one row). Any other device (thick oxide, a pMOS in a
well of its own) is refused with :class:`PlaceError`; such cells stay on ``tiles.py``.

Routing: supplies go straight up/down a diffusion column on Metal1 to their rail;
every other net is routed on a grid of Metal2 (Via1 onto diffusion columns and gate
contacts) by a maze router, with Metal3 only where Metal2 cannot pass (net groups that
must cross). The library's Metal5 strap bands are never touched (no Metal4/5 here).
Every dimension is derived from rules read by :mod:`scarpshift.tech`.
"""
from __future__ import annotations

import heapq
import itertools
import math
from dataclasses import dataclass, field

from .. import tech
from ..tech import rule, snap
from ..verify.netlist import Device
from .draw import Canvas
from .template import draw_frame, sites

SUPPLIES = ("VSS", "VDD")


class PlaceError(ValueError):
    pass


class FoldError(PlaceError):
    """A finger wider than its row allows: fold the device into more fingers."""

    def __init__(self, dev: "Dev", maxw: float):
        super().__init__(f"{dev.name}: finger width {dev.wf:.3f} um exceeds the row's {maxw:.3f} um")
        self.dev, self.maxw = dev, maxw


class RouteError(PlaceError):
    """This placement does not route (another row split may)."""


from .tiles import _um  # one SPICE-size parser for both placers


def _up(v: float, g: float | None = None) -> float:
    g = g or rule("grid")
    return round(math.ceil(v / g - 1e-6) * g, 4)


# --------------------------------------------------------------------------- geometry
class Geo:
    """Rule-derived constants, in the lower row's frame (VSS rail at y = 0)."""

    def __init__(self, lmax: float, hv: bool = False, wn: float = 0.0, any_hv: bool = False):
        """``hv``: this row holds thick-oxide devices (ThickGateOx over the row, the hv
        well rules); ``wn``: its widest nMOS finger (an hv row raises its NWell edge to
        keep NW.d1 from it); ``any_hv``: some row of the cell is thick-oxide (x margins)."""
        self.hv = hv
        r = tech.row()
        self.row_h, self.dh, self.site = r.height, r.dh, r.site_w
        self.rh = r.rail_w / 2
        self.a, self.enc, self.cf = rule("Cnt_a"), rule("Cnt_c"), rule("Cnt_f")
        self.v, self.v1end = rule("V1_a"), rule("V1_c1")
        self.m1s = rule("M1_b")
        self.m2w, self.m2s = rule("Mn_a"), rule("Mn_b")
        g2 = 2 * rule("grid")
        # half gate pitch: diffusion and gate columns alternate on it
        # (on a 2-grid so a Metal2 node box of half a column each side stays on grid)
        self.h = _up((self.a + 2 * self.cf + lmax) / 2, g2)
        self.half_act = self.a / 2 + self.enc           # Activ beyond a contact column
        if 2 * self.h - 2 * self.half_act < rule("Act_b") - 1e-9:
            raise PlaceError("gate pitch leaves no Activ space for a one-column break")
        # gate contact: poly pad around it, Metal1 pad (Cont + Via1, meets M1.d)
        self.ppad = _up(self.a + 2 * rule("Cnt_d"), g2)
        self.gpad_h = _up(self.v + 2 * self.v1end, g2)
        self.gpad_w = _up(max(self.v + 2 * 0.01, rule("M1_d") / self.gpad_h), g2)
        if 2 * self.h - self.gpad_w < self.m1s - 1e-9:
            raise PlaceError("gate pitch too small for gate contact pads")
        # diffusion column Via1 pads on Metal1 (endcap along the column)
        self.dpad_w, self.dpad_h = _up(self.v + 0.02, g2), self.gpad_h
        # y: nMOS zone, gate contact row, pMOS zone (lower row frame)
        nw_bottom, self.nw_over = tech.kit_nwell_edge()
        self.nw_bottom = nw_bottom
        self.tap_half = self.half_act
        m1_lo = self.rh + rule("M1_e")                   # signal Metal1 clear of the rail
        self.n_a0 = snap(max(m1_lo + rule("M1_c1") - self.enc, self.tap_half + rule("Act_b"),
                             self.tap_half + rule("Gat_d") + rule("Gat_c"),
                             self.tap_half + rule("pSD_c1") + rule("pSD_j")))  # the rail tie's pSD
        self.p_a1 = snap(min(self.row_h - self.tap_half - rule("pSD_d1") - rule("pSD_i"),
                             self.row_h - self.rh - rule("M1_e") - rule("M1_c1") + self.enc,
                             self.row_h - self.tap_half - rule("Gat_d") - rule("Gat_c")))
        self.nwb = nw_bottom                             # this row's NWell edge
        if hv:
            # ThickGateOx over the row, clear of the rail ties (lv Activ) by TGO.b
            self.tgo_enc = max(rule("TGO_a"), rule("TGO_c"))
            self.n_a0 = snap(max(self.n_a0, self.tap_half + rule("TGO_b") + self.tgo_enc))
            self.p_a1 = snap(min(self.p_a1, self.row_h - self.tap_half - rule("pSD_d1") - rule("pSD_i1"),
                                 self.row_h - self.tap_half - rule("TGO_b") - self.tgo_enc))
            self.nwb = snap(max(nw_bottom, self.n_a0 + wn + rule("NW_d1")))
            self.n_a1_max = snap(self.nwb - rule("NW_d1"))
            self.p_a0_min = snap(self.nwb + rule("NW_c1"))
        else:
            self.n_a1_max = snap(nw_bottom - rule("NW_d"))
            self.p_a0_min = snap(nw_bottom + rule("NW_c"))
        self.y_g = snap((self.n_a1_max + self.p_a0_min) / 2)
        if self.y_g - self.ppad / 2 < self.n_a1_max + rule("Gat_d") - 1e-9 or \
           self.y_g - self.a / 2 - rule("Cnt_e") < self.n_a1_max - 1e-9:
            raise PlaceError("no room for the gate contact row between the nMOS and pMOS zones")
        # signal Metal1 on diffusion columns must stay this far from the gate contact row
        self.n_m1_hi = snap(self.y_g - self.gpad_h / 2 - self.m1s)
        self.p_m1_lo = snap(self.y_g + self.gpad_h / 2 + self.m1s)
        self.n_m1_lo = snap(m1_lo)
        self.p_m1_hi = snap(self.row_h - self.rh - rule("M1_e"))
        # Metal2 routing grid: rows a Metal2 pitch apart across neighbours (halo of one)
        # a node's Metal2 box fills its grid cell (h x ystep), so same-net neighbours merge
        # and different nets, two cells apart, keep Mn.b
        self.ystep = _up(max((self.m2w + self.m2s) / 2, self.m2s, self.m2w), g2)
        if 2 * self.h - self.h < self.m2s - 1e-9 or self.h < self.m2w - 1e-9:
            raise PlaceError("column pitch too small for the Metal2 grid")
        edge = max(rule("Act_b") / 2, rule("pSD_c")) + 0.03
        if any_hv:  # hv pMOS: NW.c1 inside the well's overhang; ThickGateOx TGO.b from a neighbour's Activ
            # (half of TGO.e from the boundary, so two such cells side by side keep TGO.e)
            edge = max(edge, rule("NW_c1") - self.nw_over, rule("TGO_b") + max(rule("TGO_a"), rule("TGO_c")),
                       rule("TGO_e") / 2 + max(rule("TGO_a"), rule("TGO_c")))
        self.x0 = _up(edge + self.half_act)  # first column
        self.margin_x = self.x0


@dataclass
class Dev:
    name: str
    pmos: bool
    d: str
    g: str
    s: str
    nf: int
    wf: float
    l: float
    hv: bool = False


@dataclass
class Pair:
    gate: str
    n: Dev | None
    p: Dev | None

    @property
    def hv(self) -> bool:
        return (self.n or self.p).hv

    @property
    def cols(self) -> int:
        return max(x.nf for x in (self.n, self.p) if x)


@dataclass
class RowPlan:
    """Columns of one row: ``nd[k]``/``pd[k]`` diffusion nets at even column 2k,
    ``ng[k]``/``pg[k]`` gate (device) at odd column 2k+1 (None: nothing)."""
    nd: list = field(default_factory=list)
    pd: list = field(default_factory=list)
    ng: list = field(default_factory=list)
    pg: list = field(default_factory=list)

    @property
    def gates(self) -> int:
        return len(self.ng)


def devices_of(devs: list[Device]) -> list[Dev]:
    out = []
    for d in devs:
        pm = "pmos" in d.model
        body = d.nodes[3]
        if body != ("VDD" if pm else "VSS"):
            raise PlaceError(f"{d.name}: body {body} needs a well of its own; the row placer "
                             "draws devices on VSS / the VDD well only")
        if d.nodes[1] in SUPPLIES:
            raise PlaceError(f"{d.name}: gate tied to {d.nodes[1]} is not drawn by the row placer")
        nf = int(d.params.get("ng", "1"))
        out.append(Dev(d.name, pm, d.nodes[0], d.nodes[1], d.nodes[2], nf,
                       snap(_um(d.params["w"]) / nf), snap(_um(d.params.get("l", "130n"))), "_hv_" in d.model))
    return out


def pairs_of(devs: list[Dev]) -> list[Pair]:
    by_gate: dict[str, list[list[Dev]]] = {}
    for d in devs:
        by_gate.setdefault((d.g, d.hv), [[], []])[d.pmos].append(d)
    out = []
    for (g, _), (ns, ps) in by_gate.items():
        for i in range(max(len(ns), len(ps))):
            out.append(Pair(g, ns[i] if i < len(ns) else None, ps[i] if i < len(ps) else None))
    return out


def _seq(d: Dev, flip: bool) -> list[str]:
    s = [d.s if i % 2 == 0 else d.d for i in range(d.nf + 1)]
    return s[::-1] if flip else s


def build_row(order: list[Pair], flips: list[tuple[bool, bool]]) -> RowPlan:
    rp = RowPlan()
    nd: list = [None]
    pd: list = [None]
    for pair, (fn, fp) in zip(order, flips):
        sides = []
        for side, dv, fl in (("n", pair.n, fn), ("p", pair.p, fp)):
            sides.append(_seq(dv, fl) if dv else None)
        # can both present sides continue on the last column?
        need_break = False
        for diffs, seq in ((nd, sides[0]), (pd, sides[1])):
            if seq is not None and diffs[-1] is not None and diffs[-1] != seq[0]:
                need_break = True
        if need_break and rp.gates:
            rp.ng.append(None); rp.pg.append(None)
            nd.append(None); pd.append(None)
        for k in range(pair.cols):
            for diffs, gl, seq, dv in ((nd, rp.ng, sides[0], pair.n), (pd, rp.pg, sides[1], pair.p)):
                if seq is not None and k < len(seq) - 1:
                    if k == 0:
                        diffs[-1] = seq[0]
                    gl.append(dv)
                    diffs.append(seq[k + 1])
                else:
                    gl.append(None)
                    diffs.append(None)
    rp.nd, rp.pd = nd, pd
    return rp


def _row_cost(rp: RowPlan) -> tuple:
    span = 0
    nets: dict[str, list[int]] = {}
    for k, (a, b) in enumerate(zip(rp.nd, rp.pd)):
        for n in (a, b):
            if n and n not in SUPPLIES:
                nets.setdefault(n, []).append(2 * k)
    for k, (a, b) in enumerate(zip(rp.ng, rp.pg)):
        for dv in (a, b):
            if dv:
                nets.setdefault(dv.g, []).append(2 * k + 1)
    span = sum(max(v) - min(v) for v in nets.values())
    return (rp.gates, span)


def best_row(pairs: list[Pair], limit: int = 20000) -> tuple[RowPlan, tuple]:
    best = None
    count = 0
    for perm in itertools.permutations(pairs):
        # orientations: the first pair's four choices, the rest greedy (chain if possible)
        for f0 in itertools.product((False, True), repeat=2):
            flips = [f0]
            last_n = _seq(perm[0].n, f0[0])[-1] if perm[0].n else None
            last_p = _seq(perm[0].p, f0[1])[-1] if perm[0].p else None
            for pr in perm[1:]:
                fn = bool(pr.n) and last_n is not None and _seq(pr.n, False)[0] != last_n
                fp = bool(pr.p) and last_p is not None and _seq(pr.p, False)[0] != last_p
                flips.append((fn, fp))
                if pr.n:
                    last_n = _seq(pr.n, fn)[-1]
                if pr.p:
                    last_p = _seq(pr.p, fp)[-1]
            rp = build_row(list(perm), flips)
            c = _row_cost(rp)
            if best is None or c < best[1]:
                best = (rp, c)
        count += 1
        if count >= limit:
            break
    return best


def split_rows(pairs: list[Pair], keep: int = 6) -> list[tuple[RowPlan, RowPlan]]:
    """Pairs between the two rows, best first: narrowest cell, then fewest nets in both
    rows (the first ``keep`` candidates, for the router to try in turn)."""
    cands = []
    n = len(pairs)
    memo: dict = {}

    def row_of(sub):
        key = tuple(sorted(id(p) for p in sub))
        if key not in memo:
            memo[key] = best_row(list(sub)) if sub else (RowPlan([None], [None], [], []), (0, 0))
        return memo[key]

    for mask in range(1 << (n - 1)):
        lo = [p for i, p in enumerate(pairs) if not (mask >> i) & 1]
        hi = [p for i, p in enumerate(pairs) if (mask >> i) & 1]
        if any(len({p.hv for p in r_}) > 1 for r_ in (lo, hi)):
            continue  # a row is thin- or thick-oxide, never both
        (r0, c0), (r1, c1) = row_of(lo), row_of(hi)

        def nets(rp):
            s = set(x for x in rp.nd + rp.pd if x and x not in SUPPLIES)
            s |= {dv.g for dv in rp.ng + rp.pg if dv}
            return s
        shared = len(nets(r0) & nets(r1))
        cost = (max(c0[0], c1[0]), shared, c0[1] + c1[1], c0[0] + c1[0])
        cands.append((cost, mask, r0, r1))
    if not cands:
        raise PlaceError("devices of more than two kinds (oxide): they do not fit two rows")
    cands.sort(key=lambda c: (c[0], c[1]))
    return [(c[2], c[3]) for c in cands[:keep]]


# --------------------------------------------------------------------------- routing
@dataclass
class Term:
    net: str
    nodes: list[tuple[int, int]]   # possible (column, grid row) Via1 landings
    kind: str                      # "diff" or "gate"
    row: int
    col: int


class Router:
    """Maze router on a grid of (column, y row) x {Metal2, Metal3}; a node used by a net
    blocks its eight neighbours (on that layer) for every other net."""

    def __init__(self, ncols: int, ys: list[float], cell_w: float):
        self.nc, self.ys, self.cell_w = ncols, ys, cell_w
        self.owner: dict[tuple[int, int, int], str] = {}

    def free(self, net: str, c: int, r: int, z: int) -> bool:
        if not (0 <= c < self.nc and 0 <= r < len(self.ys)):
            return False
        for dc in (-1, 0, 1):
            for dr in (-1, 0, 1):
                o = self.owner.get((c + dc, r + dr, z))
                if o is not None and o != net:
                    return False
        return True

    def route(self, net: str, terms: list[Term], reserved: dict) -> list[tuple]:
        """Connect terms; returns the path nodes (c, r, z) and the chosen landings."""
        def ok(c, r, z):
            if not self.free(net, c, r, z):
                return False
            if z == 0:
                for dc in (-1, 0, 1):
                    for dr in (-1, 0, 1):
                        o = reserved.get((c + dc, r + dr))
                        if o is not None and o != net:
                            return False
            return True

        cands = {n for t in terms for n in t.nodes}
        first = terms[0]
        starts = [n for n in first.nodes if ok(n[0], n[1], 0)]
        if not starts:
            return None
        tree: set = set()
        landings = []
        # start from the landing nearest the other terminals
        cx = sum(t.col for t in terms) / len(terms)
        s0 = min(starts, key=lambda n: abs(n[0] - cx))
        tree.add((s0[0], s0[1], 0)); landings.append(s0)
        edges = []
        todo = terms[1:]
        while todo:
            goals = {}
            for i, t in enumerate(todo):
                for n in t.nodes:
                    goals[(n[0], n[1], 0)] = i
            dist = {n: 0 for n in tree}
            prev = {}
            pq = [(0, n) for n in tree]
            heapq.heapify(pq)
            hit = None
            while pq:
                d, u = heapq.heappop(pq)
                if d > dist.get(u, 1e18):
                    continue
                if u in goals and u not in tree:
                    hit = u
                    break
                c, r, z = u
                nbrs = [((c + 1, r, z), 2), ((c - 1, r, z), 2), ((c, r + 1, z), 2), ((c, r - 1, z), 2)]
                nbrs.append(((c, r, 1 - z), 12))
                for v, w in nbrs:
                    if z == 1 and v[2] == 1:
                        w *= 2        # Metal3 only where Metal2 cannot pass
                    if not ok(*v):
                        continue
                    if v[2] != z and ((c, r) in reserved or (c, r) in landings or (c, r) in cands):
                        continue       # no Via2 on a Via1 landing
                    nd_ = d + w
                    if nd_ < dist.get(v, 1e18):
                        dist[v] = nd_
                        prev[v] = u
                        heapq.heappush(pq, (nd_, v))
            if hit is None:
                return None
            i = goals[hit]
            landings.append(hit[:2])
            u = hit
            while u not in tree:
                tree.add(u)
                edges.append((prev[u], u))
                u = prev[u]
            todo = todo[:i] + todo[i + 1:]
        # a diagonal step leaves a notch: fill one corner of it (free for this net)
        for z in (0, 1):
            nodes = {(c, r) for c, r, zz in tree if zz == z}
            for c, r in list(nodes):
                for dc, dr in ((1, 1), (1, -1)):
                    o = (c + dc, r + dr)
                    if o in nodes and (c + dc, r) not in nodes and (c, r + dr) not in nodes:
                        for k in ((c + dc, r), (c, r + dr)):
                            if ok(k[0], k[1], z):
                                tree.add((k[0], k[1], z)); nodes.add(k)
                                edges.append(((c, r, z), (k[0], k[1], z)))
                                edges.append(((k[0], k[1], z), (o[0], o[1], z)))
                                break
                        else:
                            return None
        # Metal2 area (Mn.d): a lone landing grows along its column or row
        need = math.ceil(rule("Mn_d") / (self.cell_w * (self.ys[1] - self.ys[0])) - 1e-9)
        for z in (0, 1):
            left = {n[:2] for n in tree if n[2] == z}
            while left:
                comp, stack = set(), [left.pop()]
                while stack:
                    u = stack.pop(); comp.add(u)
                    for d_ in ((1, 0), (-1, 0), (0, 1), (0, -1), (1, 1), (1, -1), (-1, 1), (-1, -1)):
                        w_ = (u[0] + d_[0], u[1] + d_[1])
                        if w_ in left:
                            left.discard(w_); stack.append(w_)
                if len(comp) >= need:
                    continue
                k_ = need - len(comp) + 1
                for c, r in sorted(comp):
                    done = False
                    for line in ([(c, r + k) for k in range(1, k_)], [(c, r - k) for k in range(1, k_)],
                                 [(c + k, r) for k in range(1, k_)], [(c - k, r) for k in range(1, k_)]):
                        if all(ok(x, y, z) for x, y in line):
                            prev_n = (c, r, z)
                            for x, y in line:
                                tree.add((x, y, z)); edges.append((prev_n, (x, y, z))); prev_n = (x, y, z)
                            done = True
                            break
                    if done:
                        break
                else:
                    return None
        for n in tree:
            self.owner[n] = net
        return tree, edges, landings


# --------------------------------------------------------------------------- drawing
def place_and_route(cv: Canvas, devs: list[Device], pins: list[str]) -> dict:
    ds = devices_of(devs)
    lmax = max(d.l for d in ds)
    any_hv = any(d.hv for d in ds)
    for d in ds:
        if d.wf < rule("Cnt_a") + 2 * rule("Cnt_c") - 1e-9:
            raise PlaceError(f"{d.name}: finger width {d.wf:.3f} um is below one contact")
    for _ in range(4 * len(ds)):
        try:
            return _place(cv, ds, pins, lmax, any_hv)
        except FoldError as e:
            fold(e.dev, e.maxw)
    raise PlaceError("folding did not converge")


def fold(d: Dev, maxw: float) -> None:
    """More fingers for ``d`` (same total width), each at most ``maxw`` and on the grid;
    the drawn fingers are parallel devices of the schematic's one (LVS sums their W)."""
    total = round(d.wf * d.nf, 4)
    g = rule("grid")
    for n in range(d.nf + 1, d.nf + 64):
        wf = total / n
        if wf < rule("Cnt_a") + 2 * rule("Cnt_c") - 1e-9:
            break
        if wf <= maxw + 1e-9 and abs(wf / g - round(wf / g)) < 1e-6:
            d.nf, d.wf = n, snap(wf)
            return
    raise PlaceError(f"{d.name}: {total:.3f} um cannot be folded into fingers of at most {maxw:.3f} um "
                     "on the grid; change its width or ng")


def _place(cv: Canvas, ds: list[Dev], pins: list[str], lmax: float, any_hv: bool) -> dict:
    pairs = pairs_of(ds)
    errors = []
    for rows in split_rows(pairs):
        try:
            return _attempt(cv, ds, rows, pins, lmax, any_hv)
        except RouteError as e:
            errors.append(str(e))
            ly, name = cv.ly, cv.cell.name
            ly.delete_cell(cv.cell.cell_index())
            cv.cell = ly.create_cell(name)
    raise PlaceError(f"no row split routes: {'; '.join(errors)}")


def _attempt(cv: Canvas, ds: list[Dev], rows, pins: list[str], lmax: float, any_hv: bool) -> dict:
    geos = []
    for rp in rows:
        rdev = [d for d in rp.ng + rp.pg if d]
        hv = any(d.hv for d in rdev)
        wn = max([d.wf for d in rdev if not d.pmos] or [0.0])
        g_ = Geo(lmax, hv=hv, wn=wn, any_hv=any_hv)
        for d in rdev:
            mw = (g_.p_a1 - g_.p_a0_min) if d.pmos else (g_.n_a1_max - g_.n_a0)
            if d.wf > mw + 1e-9:
                raise FoldError(d, mw)
        geos.append(g_)
    geo = geos[0]
    ncols = 2 * max(r.gates for r in rows) + 1
    width = sites(2 * geo.x0 + (ncols - 1) * geo.h)
    # centre the columns in the cell, on the grid
    x0 = snap(geo.x0 + ((width - 2 * geo.x0 - (ncols - 1) * geo.h) / 2) // (2 * rule("grid")) * 2 * rule("grid"))
    xs = [snap(x0 + k * geo.h) for k in range(ncols)]
    draw_frame(cv, width, taps=True, nwell=False)
    dh = geo.dh
    # the NWell across the middle: each row's edge (an hv row raises it for NW.d1)
    cv.box("NWell", -geo.nw_over, geos[0].nwb, width + geo.nw_over, dh - geos[1].nwb)
    def Y(y, up):
        return snap(dh - y) if up else y

    def box(layer, x0_, y0, x1, y1, up):
        cv.box(layer, x0_, Y(y0, up), x1, Y(y1, up))

    # routing grid rows: the lower row's, then the mirror image for the upper row
    def grid(g_):
        r_ = [snap(g_.y_g + j * g_.ystep) for j in range(-40, 40)]
        return [y for y in r_ if y >= g_.m2s / 2 + g_.m2w / 2 and y + g_.ystep / 2 < g_.row_h]
    lo = grid(geos[0])
    ys = lo + sorted(snap(dh - y) for y in grid(geos[1]))
    for a_, b_ in zip(ys[2:], ys[:-2]):
        if a_ - b_ < geo.m2w + geo.m2s - 1e-9:
            raise PlaceError("Metal2 grid rows too close across the middle rail")
    row_index = {y: i for i, y in enumerate(ys)}
    # terminals per net: a diffusion shared inside a chain and used nowhere else needs no contact
    count: dict[str, int] = {}
    for rp in rows:
        for diffs, gl in ((rp.nd, rp.ng), (rp.pd, rp.pg)):
            for k, net in enumerate(diffs):
                if net and any(0 <= j < len(gl) and gl[j] is not None for j in (k - 1, k)):
                    count[net] = count.get(net, 0) + 1
            for dv in gl:
                if dv:
                    count[dv.g] = count.get(dv.g, 0) + 1
    terms: list[Term] = []
    meta: dict = {"rows": [], "width": width}
    for ri, rp in enumerate(rows):
        up = ri == 1
        geo = geos[ri]
        rgrid = grid(geo)
        # the kit rows' pSD band, full width, so abutted cells merge their pSD (pSD.b)
        pb0, pb1, pov = tech.kit_psd_band()
        if pb0 < geo.n_a1_max + rule("pSD_d") - 1e-9 or pb0 < geo.n_a1_max + rule("pSD_j") - 1e-9:
            raise PlaceError("the kit's pSD band comes too close to this row's nMOS")
        box("pSD", -pov, pb0, width + pov, pb1, up)
        if geo.hv and rp.gates:
            # ThickGateOx over the row's devices (TGO.a/c around every gate and Activ)
            used = [k for k in range(rp.gates) if rp.ng[k] or rp.pg[k]]
            box("ThickGateOx", xs[2 * used[0]] - geo.half_act - geo.tgo_enc, geo.n_a0 - geo.tgo_enc,
                xs[2 * used[-1] + 2] + geo.half_act + geo.tgo_enc, geo.p_a1 + geo.tgo_enc, up)
        # Activ strips: runs of consecutive gates on one side
        for side, diffs, gl in (("n", rp.nd, rp.ng), ("p", rp.pd, rp.pg)):
            pm = side == "p"
            k = 0
            strips = []
            while k < len(gl):
                if gl[k] is None:
                    k += 1
                    continue
                k1 = k
                while k1 < len(gl) and gl[k1] is not None:
                    k1 += 1
                strips.append((k, k1))
                k = k1
            for k0, k1 in strips:
                devs_ = gl[k0:k1]
                wmax = max(d.wf for d in devs_)
                if pm:
                    ya1, ya0 = geo.p_a1, snap(geo.p_a1 - wmax)
                else:
                    ya0, ya1 = geo.n_a0, snap(geo.n_a0 + wmax)
                xa0 = snap(xs[2 * k0] - geo.half_act)
                xa1 = snap(xs[2 * k1] + geo.half_act)
                # Activ: the widest finger sets the line; narrower fingers get notches? no:
                # each gate's own width is drawn by trimming the Activ beside it
                for j in range(k0, k1):
                    d = gl[j]
                    if pm:
                        g0, g1 = snap(geo.p_a1 - d.wf), geo.p_a1
                    else:
                        g0, g1 = geo.n_a0, snap(geo.n_a0 + d.wf)
                    # own width: Act.c beyond the gate inside the strip, to the strip's end
                    # at its ends; the contact columns get their own box (narrowest width)
                    xg, hl_ = xs[2 * j + 1], d.l / 2
                    ext = rule("Act_c")
                    box("Activ", xs[2 * j] - geo.half_act if j == k0 else min(xs[2 * j], xg - hl_ - ext), g0,
                        xs[2 * j + 2] + geo.half_act if j == k1 - 1 else max(xs[2 * j + 2], xg + hl_ + ext), g1, up)
                for j in range(k0, k1 + 1):
                    nb_ = [gl[i] for i in (j - 1, j) if k0 <= i < k1]
                    wm = min(d.wf for d in nb_)
                    g0, g1 = (snap(geo.p_a1 - wm), geo.p_a1) if pm else (geo.n_a0, snap(geo.n_a0 + wm))
                    box("Activ", xs[2 * j] - geo.half_act, g0, xs[2 * j] + geo.half_act, g1, up)
                if pm:
                    e_g = rule("pSD_i1" if geo.hv else "pSD_i")
                    box("pSD", xa0 - rule("pSD_c"), ya0 - e_g, xa1 + rule("pSD_c"), ya1 + e_g, up)
                    if ya0 - e_g < pb0 - 1e-9 or ya1 + e_g > pb1 + 1e-9:
                        raise PlaceError(f"{devs_[0].name}: its pSD leaves the kit rows' pSD band")
                meta["rows"].append({"row": ri, "side": side, "cols": (2 * k0, 2 * k1),
                                     "devices": [d.name for d in devs_]})
        # gates: poly finger over its Activ, to the contact row
        for k in range(rp.gates):
            dn, dp = rp.ng[k], rp.pg[k]
            if dn is None and dp is None:
                continue
            if dn and dp and dn.g != dp.g:
                raise PlaceError(f"{dn.name}/{dp.name}: different gates in one column")
            x = xs[2 * k + 1]
            lg = (dn or dp).l
            hl = lg / 2
            yb = geo.n_a0 - rule("Gat_c") if dn else geo.y_g - geo.ppad / 2
            yt = geo.p_a1 + rule("Gat_c") if dp else geo.y_g + geo.ppad / 2
            box("GatPoly", x - hl, yb, x + hl, yt, up)
            box("GatPoly", x - geo.ppad / 2, geo.y_g - geo.ppad / 2, x + geo.ppad / 2, geo.y_g + geo.ppad / 2, up)
            cv.cont(x, Y(geo.y_g, up))
            box("Metal1", x - geo.gpad_w / 2, geo.y_g - geo.gpad_h / 2, x + geo.gpad_w / 2,
                geo.y_g + geo.gpad_h / 2, up)
            net = (dn or dp).g
            terms.append(Term(net, [(2 * k + 1, row_index[Y(geo.y_g, up)])], "gate", ri, 2 * k + 1))
        # diffusion columns: contacts, Metal1 to the rail or a landing range
        for side, diffs, gl in (("n", rp.nd, rp.ng), ("p", rp.pd, rp.pg)):
            pm = side == "p"
            for k, net in enumerate(diffs):
                if net is None:
                    continue
                nb = [gl[j] for j in (k - 1, k) if 0 <= j < len(gl) and gl[j] is not None]
                if not nb or (count[net] < 2 and net not in pins and net not in SUPPLIES):
                    continue
                wmin = min(d.wf for d in nb)
                if pm:
                    c0, c1 = snap(geo.p_a1 - wmin + geo.enc), snap(geo.p_a1 - geo.enc)
                    c0 = max(c0, snap(geo.p_m1_lo + rule("M1_c1")))
                    if net not in SUPPLIES:
                        c1 = min(c1, snap(geo.p_m1_hi - rule("M1_c1")))
                else:
                    c0, c1 = snap(geo.n_a0 + geo.enc), snap(geo.n_a0 + wmin - geo.enc)
                    c1 = min(c1, snap(geo.n_m1_hi - rule("M1_c1")))
                    if net not in SUPPLIES:
                        c0 = max(c0, snap(geo.n_m1_lo + rule("M1_c1")))
                rail = "VDD" if pm else "VSS"
                if net in SUPPLIES and net != rail:
                    raise PlaceError(f"{net} on a {'pMOS' if pm else 'nMOS'} diffusion: only {rail} "
                                     "reaches that rail; not drawn by the row placer")
                x = xs[2 * k]
                lcy = [Y(y, up) for y in cv_cont_column(cv, x, c0, c1, up, dh)]  # lower frame
                m_lo, m_hi = min(lcy) - geo.a / 2 - rule("M1_c1"), max(lcy) + geo.a / 2 + rule("M1_c1")
                if net in SUPPLIES:
                    if pm:
                        m_hi = geo.row_h
                    else:
                        m_lo = 0.0
                    box("Metal1", x - geo.a / 2, m_lo, x + geo.a / 2, m_hi, up)
                    continue
                zlo, zhi = (geo.p_m1_lo, geo.p_m1_hi) if pm else (geo.n_m1_lo, geo.n_m1_hi)
                cand = []
                for y in rgrid:
                    if y - geo.dpad_h / 2 >= zlo - 1e-9 and y + geo.dpad_h / 2 <= zhi + 1e-9:
                        cand.append(y)
                if not cand:
                    raise PlaceError(f"no Via1 landing for {net} at column {2 * k}")
                cand.sort(key=lambda y: abs(y - (m_lo + m_hi) / 2))
                terms.append(Term(net, [(2 * k, row_index[Y(y, up)]) for y in cand], "diff", ri, 2 * k))
                terms[-1].stripe = (x, m_lo, m_hi, up, zlo, zhi)
    # route: nets with most terminals first; retry other orders if one fails
    nets = {}
    for t in terms:
        nets.setdefault(t.net, []).append(t)
    single = [n for n, ts in nets.items() if len(ts) < 2 and n not in pins]
    if single:
        raise PlaceError(f"nets with one terminal: {single}")
    order = sorted(nets, key=lambda n: -len(nets[n]))
    result = None
    tried = 0
    fails: dict = {}
    for perm in itertools.chain([order], itertools.permutations(order)):
        tried += 1
        if tried > 400:
            break
        rt = Router(ncols, ys, geo.h)
        reserved = {}
        for t in terms:
            if t.kind == "gate":
                reserved[t.nodes[0]] = t.net
        res = {}
        for n in perm:
            ts = nets[n]
            got = rt.route(n, ts, reserved)
            if got is None:
                fails[n] = fails.get(n, 0) + 1
                break
            res[n] = got
        else:
            result = res
            break
    if result is None:
        raise RouteError(f"routing failed after {tried} net orders (failing nets: {fails})")
    # draw routes
    hx, hy, vh = geo.h / 2, geo.ystep / 2, geo.v / 2
    m2h = hy
    ex = max(vh + rule("Vn_c1"), hx)  # via pads: endcap along x
    for net, (tree, edges, landings) in result.items():
        for z, layer in ((0, "Metal2"), (1, "Metal3")):
            nodes = [n for n in tree if n[2] == z]
            for c, r, _ in nodes:
                cv.box(layer, xs[c] - hx, ys[r] - hy, xs[c] + hx, ys[r] + hy)
            for u, v in edges:
                if u[2] == z and v[2] == z:
                    cv.box(layer, min(xs[u[0]], xs[v[0]]) - hx, min(ys[u[1]], ys[v[1]]) - hy,
                           max(xs[u[0]], xs[v[0]]) + hx, max(ys[u[1]], ys[v[1]]) + hy)
            # fill notches between same-net nodes that touch only at their halos
            s = set((c, r) for c, r, _ in nodes)
            for c, r in s:
                for dc, dr in ((1, 0), (0, 1)):
                    if (c + dc, r + dr) in s:
                        cv.box(layer, min(xs[c], xs[c + dc]) - hx, min(ys[r], ys[r + dr]) - hy,
                               max(xs[c], xs[c + dc]) + hx, max(ys[r], ys[r + dr]) + hy)
        for u, v in edges:
            if u[2] != v[2]:
                c, r = u[0], u[1]
                x, y = xs[c], ys[r]
                cv.box("Via2", x - vh, y - vh, x + vh, y + vh)
                for layer in ("Metal2", "Metal3"):
                    cv.box(layer, x - ex, y - m2h, x + ex, y + m2h)
        for c, r in landings:
            x, y = xs[c], ys[r]
            cv.box("Via1", x - vh, y - vh, x + vh, y + vh)
            cv.box("Metal2", x - ex, y - m2h, x + ex, y + m2h)
            t = next(t for t in nets[net] if (c, r) in t.nodes)
            if t.kind == "diff":
                xx, m_lo, m_hi, up, zlo, zhi = t.stripe
                ly_ = Y(y, up)
                a0 = min(m_lo, ly_ - geo.dpad_h / 2)
                a1 = max(m_hi, ly_ + geo.dpad_h / 2)
                # the stripe meets M1.d: lengthen it inside its zone
                need = rule("M1_d") / geo.a
                if a1 - a0 < need:
                    a1 = min(zhi, a0 + need)
                    a0 = min(a0, a1 - need)
                box("Metal1", xx - geo.a / 2, a0, xx + geo.a / 2, a1, up)
                box("Metal1", xx - geo.dpad_w / 2, ly_ - geo.dpad_h / 2, xx + geo.dpad_w / 2,
                    ly_ + geo.dpad_h / 2, up)
        # diffusion terminals not chosen as landings still need their Metal1 stripe
        # (they are joined through the landing of the same terminal: one per terminal)
        # pin / name label on the net's Metal2
        c, r = landings[0]
        segs = [(u, v) for u, v in edges if u[2] == 0 and v[2] == 0]
        if segs:
            u, v = max(segs, key=lambda e: abs(xs[e[0][0]] - xs[e[1][0]]) + abs(ys[e[0][1]] - ys[e[1][1]]))
            bx = (min(xs[u[0]], xs[v[0]]) - hx, min(ys[u[1]], ys[v[1]]) - hy,
                  max(xs[u[0]], xs[v[0]]) + hx, max(ys[u[1]], ys[v[1]]) + hy)
        else:
            bx = (xs[c] - ex, ys[r] - m2h, xs[c] + ex, ys[r] + m2h)
        if net in pins:
            cv.pin(net, *bx, metal="Metal2")
        else:
            cv.label("Metal2.text", net, (bx[0] + bx[2]) / 2, (bx[1] + bx[3]) / 2)
    # M2 area: a lone landing pad is below Mn.d; lengthen along x (inside its halo)
    meta["rows_plan"] = [(["-" if n is None else n for n in rp.nd],
                          ["-" if d is None else d.name for d in rp.ng],
                          ["-" if n is None else n for n in rp.pd],
                          ["-" if d is None else d.name for d in rp.pg]) for rp in rows]
    meta["device_area"] = sum(d.wf * d.nf * d.l for d in ds)
    meta["folded"] = {d.name: (d.nf, d.wf) for d in ds}
    return meta


def cv_cont_column(cv: Canvas, x: float, y0: float, y1: float, up: bool, dh: float) -> list[float]:
    """Contacts between contact edges y0..y1 (lower-row frame); returns their centres in
    the cell's frame."""
    if up:
        return cv.cont_column(x, snap(dh - y1), snap(dh - y0))
    return cv.cont_column(x, y0, y1)
