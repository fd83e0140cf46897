"""Dense, schematic-driven placement and routing in both rows of the double-height template.

The hand-written schematic is the only source of devices. Each row is laid out like a
standard-cell row: nMOS on one Activ line beside its VSS rail, pMOS on one Activ line in
the middle NWell beside the shared VDD rail, gates vertical on one column grid, an nMOS
and a pMOS with the same gate net on one poly line with one contact between them
(a *pair*). Devices keep the fingers their schematic gives (``ng``); consecutive pairs
share a diffusion column where the touching nets agree (series and parallel chains),
otherwise the row breaks for one column. Row 0 is upright, row 1 its mirror image.

Which row: a device's well and supply decide it (thin- and thick-oxide devices never
share a row; the pairs are split between the rows to balance their widths and keep nets
inside one row).

Wells: every pMOS of a cell sits in one NWell. Bodies on VDD: the template's middle well
with its VDD rail tie. Bodies all on one other net (VDDH, VDD2): a *well island* across
the middle instead, NW.b1 (different potential) from the neighbours' VDD wells beyond the
cell edges, with no VDD rail tie and one N+ well tie column on that net; pMOS then keep
the island's x margin, nMOS only the cell's. pMOS bodies on several nets: one NWell per
body net (:mod:`scarpshift.layout.wells`: islands, annealed rows, stored placements).

Gates tied to a rail (VDD gate of an nMOS-only column, VSS gate of a pMOS-only column):
a Metal1 stripe from the gate contact straight to the rail, through the empty side of
its column (refused when the gate pitch leaves no Metal1 space beside the diffusion
columns).

Routing: supplies go straight up/down a diffusion column on Metal1 to their rail;
every other net is routed on a grid of Metal2 (Via1 onto diffusion columns and gate
contacts) by a maze router, with Metal3 only where Metal2 cannot pass (net groups that
must cross). A strap net (``tech.strap_plan()``: VDDH, VDD2) is routed like a signal and
reaches both of its Metal5 bands through a Via2/Metal3 pad, a Via3 and the Metal4 riser
of ``layout/straps.py``; no other Metal4/Metal5 is drawn.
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
from .straps import draw_strap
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

    def __init__(self, lmax: float, hv: bool = False, wn: float = 0.0, any_hv: bool = False,
                 island: bool = False):
        """``hv``: this row holds thick-oxide devices (ThickGateOx over the row, the hv
        well rules); ``wn``: its widest nMOS finger (an hv row raises its NWell edge to
        keep NW.d1 from it); ``any_hv``: some row of the cell is thick-oxide (x margins);
        ``island``: the pMOS sit in a well island of another net (no VDD rail tie)."""
        self.hv = hv
        self.island = island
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
        if island:
            # no VDD rail tie: pMOS Activ up to its contacts' Metal1 limit below the rail
            # (and Act.b from the mirrored row's); their pSD may cross the middle
            self.p_a1 = snap(min(self.row_h - self.rh - rule("M1_e") - rule("M1_c1") + self.enc,
                                 self.row_h - rule("Act_b") / 2))
        if hv:
            # ThickGateOx over the row, clear of the rail ties (lv Activ) by TGO.b
            self.tgo_enc = max(rule("TGO_a"), rule("TGO_c"))
            # (and half of TGO.e from the outer edge, so a mirrored hv row abutting there
            # keeps TGO.e: seen in the block, 0.84 um between two cells' ThickGateOx)
            self.n_a0 = snap(max(self.n_a0, self.tap_half + rule("TGO_b") + self.tgo_enc,
                                 _up(rule("TGO_e") / 2) + self.tgo_enc))
            if not island:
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
        # a well island's pMOS / tie columns: the island keeps NW.b1 from the neighbours'
        # VDD well (overhanging our edge) and encloses Activ and its tie
        self.xp = self.x0
        if island:
            self.island_edge = snap(self.nw_over + rule("NW_b1"))
            enc_w = max(rule("NW_c1"), rule("NW_e1")) if any_hv else max(rule("NW_c"), rule("NW_e"))
            self.xp = max(self.x0, _up(self.island_edge + enc_w + self.half_act))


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
    ``ng[k]``/``pg[k]`` gate (device) at odd column 2k+1 (None: nothing); ``tie``: the
    index k of a well island's N+ tie column on the pMOS side (net ``pd[k]``), or None."""
    nd: list = field(default_factory=list)
    pd: list = field(default_factory=list)
    ng: list = field(default_factory=list)
    pg: list = field(default_factory=list)
    tie: int | None = None
    ties: dict = field(default_factory=dict)   # several wells: column -> well net

    @property
    def gates(self) -> int:
        return len(self.ng)


def well_of(devs: list[Device]) -> str:
    """The net of the one NWell holding every pMOS: VDD (the template's middle well) when
    any pMOS body is on VDD, else the one body net they share (a well island)."""
    bodies = {d.nodes[3] for d in devs if "pmos" in d.model}
    if not bodies or "VDD" in bodies:
        return "VDD"
    if len(bodies) > 1:
        raise PlaceError(f"pMOS bodies on {sorted(bodies)}: the row placer draws one NWell per cell")
    return bodies.pop()


def devices_of(devs: list[Device]) -> list[Dev]:
    out = []
    well = well_of(devs)
    for d in devs:
        pm = "pmos" in d.model
        body = d.nodes[3]
        if body != (well if pm else "VSS"):
            raise PlaceError(f"{d.name}: body {body} needs a well of its own; the row placer "
                             f"draws nMOS on VSS and every pMOS in one well (here {well})")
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
        emit_columns(rp, nd, pd, pair, sides[0], sides[1])
    rp.nd, rp.pd = nd, pd
    return rp


def emit_columns(rp: RowPlan, nd: list, pd: list, pair: Pair, sn: list | None, sp: list | None) -> None:
    """Append a pair's gate columns to the row: on each side the device (None where that side
    has none or fewer fingers) and the diffusion net after it; the first column's left net
    takes the last column of the row (shared diffusion)."""
    for k in range(pair.cols):
        for diffs, gl, seq, dv in ((nd, rp.ng, sn, pair.n), (pd, rp.pg, sp, pair.p)):
            if seq is not None and k < len(seq) - 1:
                if k == 0:
                    diffs[-1] = seq[0]
                gl.append(dv)
                diffs.append(seq[k + 1])
            else:
                gl.append(None)
                diffs.append(None)


def _side_span(gl: list) -> tuple[int, int] | None:
    """(first, last) diffusion column of a side's devices, or None."""
    ks = [k for k, d in enumerate(gl) if d is not None]
    return (2 * ks[0], 2 * ks[-1] + 2) if ks else None


def _extents(rps: list[RowPlan], tie_guess: bool) -> tuple:
    ns = [x for x in (_side_span(rp.ng) for rp in rps) if x]
    ps = [x for x in (_side_span(rp.pg) for rp in rps) if x]
    for rp in rps:
        if rp.tie is not None:
            ps.append((2 * rp.tie, 2 * rp.tie))
    n = (min(a for a, _ in ns), max(b for _, b in ns)) if ns else None
    p = (min(a for a, _ in ps), max(b for _, b in ps)) if ps else None
    if p and tie_guess and not any(rp.tie is not None for rp in rps):
        p = (p[0], p[1] + 2)  # the island's tie column, one gate slot beyond
    return n, p


def island_width(rps: list[RowPlan], xm: tuple, tie_guess: bool = False) -> tuple[float, float]:
    """(x of column 0, cell width before rounding to sites) for a well-island cell:
    nMOS columns keep the cell margin ``xm[0]``, pMOS and tie columns the island's ``xm[1]``."""
    x0n, xp, h = xm
    n, p = _extents(rps, tie_guess)
    lo = [m - span[0] * h for span, m in ((n, x0n), (p, xp)) if span]
    X = max(lo) if lo else x0n
    W = max(X + span[1] * h + m for span, m in ((n, x0n), (p, xp)) if span) if lo else 2 * x0n
    return X, W


def _row_cost(rp: RowPlan, xm: tuple | None = None) -> tuple:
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
    if xm is not None:
        return (round(island_width([rp], xm, True)[1], 4), span)
    return (rp.gates, span)


def best_row(pairs: list[Pair], limit: int = 20000, xm: tuple | None = None) -> tuple[RowPlan, tuple]:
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
            c = _row_cost(rp, xm)
            if best is None or c < best[1]:
                best = (rp, c)
        count += 1
        if count >= limit:
            break
    return best


def _slackened(rp: RowPlan, slack: int) -> RowPlan:
    """``rp`` with ``slack`` more empty gate slots at each break inside the row (routing room)."""
    if not slack:
        return rp
    used = [k for k in range(rp.gates) if rp.ng[k] is not None or rp.pg[k] is not None]
    out = RowPlan([rp.nd[0]], [rp.pd[0]], [], [])
    for k in range(rp.gates):
        out.ng.append(rp.ng[k]); out.pg.append(rp.pg[k])
        out.nd.append(rp.nd[k + 1]); out.pd.append(rp.pd[k + 1])
        if rp.ng[k] is None and rp.pg[k] is None and used and used[0] < k < used[-1]:
            for _ in range(slack):
                out.ng.insert(-1, None); out.pg.insert(-1, None)
                out.nd.insert(-1, None); out.pd.insert(-1, None)
    return out


def split_rows(pairs: list[Pair], keep: int = 6, xm: tuple | None = None,
               well: str = "VDD", slack: int = 0) -> list[tuple[RowPlan, RowPlan]]:
    """Pairs between the two rows, best first: narrowest cell, then fewest nets in both
    rows (the first ``keep`` candidates, for the router to try in turn). ``xm``: the
    margins of a well-island cell (nMOS, pMOS, half pitch), whose width is measured
    with :func:`island_width` instead of counting gates."""
    cands = []
    n = len(pairs)
    memo: dict = {}

    def row_of(sub):
        key = tuple(sorted(id(p) for p in sub))
        if key not in memo:
            memo[key] = best_row(list(sub), xm=xm) if sub else (RowPlan([None], [None], [], []), (0, 0))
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
        if xm is not None:
            w, (r0, r1) = arrange_island([_slackened(r0, slack), _slackened(r1, slack)], well, xm)
            cost = (w, shared, c0[1] + c1[1], c0[0] + c1[0])
        else:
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
    stripes: dict = field(default_factory=dict)   # per landing, where one terminal has several columns


class Router:
    """Maze router on a grid of (column, y row) x {Metal2, Metal3}; a node used by a net
    blocks its eight neighbours (on that layer) for every other net."""

    def __init__(self, ncols: int, ys: list[float], cell_w: float, inside: set | None = None):
        self.nc, self.ys, self.cell_w = ncols, ys, cell_w
        self.owner: dict[tuple[int, int, int], str] = {}
        self.four = False   # Mn.d components by edge neighbours only (corner touches do not join)
        # the columns whose Metal2/Metal3 stays inside the cell (None: every column)
        self.inside = inside

    def free(self, net: str, c: int, r: int, z: int) -> bool:
        if not (0 <= c < self.nc and 0 <= r < len(self.ys)):
            return False
        if self.inside is not None and c not in self.inside:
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
                    for d_ in ((1, 0), (-1, 0), (0, 1), (0, -1)) + (() if self.four else ((1, 1), (1, -1), (-1, 1), (-1, -1))):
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
                        if all(ok(x, y, z) and (x, y) not in comp for x, y in line):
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
def place_and_route(cv: Canvas, devs: list[Device], pins: list[str], placement=None,
                    join: bool = False) -> dict:
    """``join``: a device's fingers joined inside the device (cells of several wells only,
    see :func:`_attempt`)."""
    if len({d.nodes[3] for d in devs if "pmos" in d.model}) > 1:
        from .wells import place_wells   # pMOS in several wells
        return place_wells(cv, devs, pins, placement=placement, join=join)
    if join:
        raise PlaceError("join_fingers is drawn for cells of several wells only")
    if placement is not None:
        raise PlaceError(f"{placement[1]}: stored placements are read for cells of several wells only")
    ds = devices_of(devs)
    well = well_of(devs)
    lmax = max(d.l for d in ds)
    any_hv = any(d.hv for d in ds)
    for d in ds:
        if d.wf < rule("Cnt_a") + 2 * rule("Cnt_c") - 1e-9:
            raise PlaceError(f"{d.name}: finger width {d.wf:.3f} um is below one contact")
    for _ in range(4 * len(ds)):
        try:
            return _place(cv, ds, pins, lmax, any_hv, well)
        except FoldError as e:
            fold(e.dev, e.maxw)
    raise PlaceError("folding did not converge")


def _fingers(d: Dev, maxw: float) -> int | None:
    """The fewest fingers of at most ``maxw`` (on the grid, one contact wide) for ``d``."""
    total = round(d.wf * d.nf, 4)
    g = rule("grid")
    for n in range(d.nf, d.nf + 64):
        wf = total / n
        if wf < rule("Cnt_a") + 2 * rule("Cnt_c") - 1e-9:
            return None
        if wf <= maxw + 1e-9 and abs(wf / g - round(wf / g)) < 1e-6:
            return n
    return None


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


def _place(cv: Canvas, ds: list[Dev], pins: list[str], lmax: float, any_hv: bool, well: str = "VDD") -> dict:
    pairs = pairs_of(ds)
    errors = []
    xm = None
    if well != "VDD":
        if any_hv and not all(d.hv for d in ds):
            raise PlaceError(f"a {well} well island with thin- and thick-oxide devices is not drawn by the row placer")
        g_ = Geo(lmax, hv=any_hv, any_hv=any_hv, island=True)
        xm = (g_.x0, g_.xp, g_.h)
    tries = [split_rows(pairs, xm=xm, well=well)] if xm is None else \
        (split_rows(pairs, keep=4, xm=xm, well=well, slack=s) for s in (0, 1, 2))
    for rows in itertools.chain.from_iterable(tries):
        try:
            return _attempt(cv, ds, rows, pins, lmax, any_hv, well)
        except RouteError as e:
            errors.append(str(e))
            ly, name = cv.ly, cv.cell.name
            ly.delete_cell(cv.cell.cell_index())
            cv.cell = ly.create_cell(name)
    raise PlaceError(f"no row split routes: {'; '.join(errors)}")


def _with_tie(rp: RowPlan, well: str, right: bool) -> RowPlan | None:
    """A copy of ``rp`` with the island's N+ tie column one empty gate slot beyond its
    pMOS (right or left), or None when the row has no pMOS."""
    ks = [k for k, d in enumerate(rp.pg) if d is not None]
    if not ks:
        return None
    out = RowPlan(list(rp.nd), list(rp.pd), list(rp.ng), list(rp.pg))
    if right:
        t = ks[-1] + 2
        while len(out.nd) < t + 1:
            out.nd.append(None); out.pd.append(None)
        while len(out.ng) < len(out.nd) - 1:
            out.ng.append(None); out.pg.append(None)
    else:
        t = ks[0] - 1
        if t < 0:
            out.nd.insert(0, None); out.pd.insert(0, None)
            out.ng.insert(0, None); out.pg.insert(0, None)
            t = 0
    out.pd[t] = well
    out.tie = t
    return out


def _shifted(rp: RowPlan, n: int) -> RowPlan:
    """``rp`` moved right by ``n`` gate slots (empty slots in front)."""
    return RowPlan([None] * n + rp.nd, [None] * n + rp.pd, [None] * n + rp.ng, [None] * n + rp.pg,
                   None if rp.tie is None else rp.tie + n)


def _reversed(rp: RowPlan) -> RowPlan:
    return RowPlan(rp.nd[::-1], rp.pd[::-1], rp.ng[::-1], rp.pg[::-1],
                   None if rp.tie is None else len(rp.nd) - 1 - rp.tie)


def _trim(rows: list[RowPlan]) -> list[RowPlan]:
    """Drop gate slots empty in every row at the front (both rows start together)."""
    n = 0
    while all(n < rp.gates and rp.ng[n] is None and rp.pg[n] is None and rp.nd[n] is None
              and rp.pd[n] is None for rp in rows):
        n += 1
    return [RowPlan(rp.nd[n:], rp.pd[n:], rp.ng[n:], rp.pg[n:], None if rp.tie is None else rp.tie - n)
            for rp in rows]


def arrange_island(rows, well: str, xm: tuple) -> tuple[float, list[RowPlan]]:
    """A well-island cell's two rows with the island's one tie column, the upper row
    possibly reversed, and one row slid along the other, where the cell is narrowest
    (pMOS keep the island's margin, nMOS the cell's): (width before sites, rows)."""
    best = None
    slide = max(r.gates for r in rows) + 2
    for i in range(len(rows)):
        for right in (True, False):
            t = _with_tie(rows[i], well, right)
            if t is None:
                continue
            base = list(rows)
            base[i] = t
            for rev in (False, True):
                r0, r1 = base[0], _reversed(base[1]) if rev else base[1]
                for off in range(-slide, slide + 1):
                    rr = [_shifted(r0, max(0, -off)), _shifted(r1, max(0, off))]
                    rr = _trim(rr)
                    g = max(r.gates for r in rr)
                    # equal lengths: pad the shorter row with empty slots
                    rr = [RowPlan(r.nd + [None] * (g - r.gates), r.pd + [None] * (g - r.gates),
                                  r.ng + [None] * (g - r.gates), r.pg + [None] * (g - r.gates), r.tie)
                          for r in rr]
                    w = island_width(rr, xm)[1]
                    key = (round(w, 4), g, i, not right, rev, abs(off))
                    if best is None or key < best[0]:
                        best = (key, rr)
    if best is None:
        raise PlaceError(f"a {well} well island without pMOS")
    return best[0][0], best[1]


def _cont_range(geo: Geo, pm: bool, net: str, wmin: float) -> tuple[float, float]:
    """Contact edges (lower-row frame) of a diffusion column whose narrowest finger is ``wmin``."""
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
    return c0, c1


def _join_levels(geo: Geo, pm: bool) -> dict:
    """The two Metal1 bar levels of a side (lower-row frame): ``in`` beside the gate contact
    row, ``out`` beside the rail; each one Metal1 width at the edge of the side's Metal1 zone."""
    bw = rule("M1_a")
    if pm:
        return {"in": (geo.p_m1_lo, snap(geo.p_m1_lo + bw)), "out": (snap(geo.p_m1_hi - bw), geo.p_m1_hi)}
    return {"in": (snap(geo.n_m1_hi - bw), geo.n_m1_hi), "out": (geo.n_m1_lo, snap(geo.n_m1_lo + bw))}


def _join_clip(geo: Geo, pm: bool, c0: float, c1: float, blocked) -> tuple[float, float, float, float]:
    """Contact edges and Metal1 zone of a column that another net's bar crosses at the
    ``blocked`` levels: both stay M1.b (and the contact's Metal1 endcap) off that bar."""
    lv = _join_levels(geo, pm)
    zlo, zhi = (geo.p_m1_lo, geo.p_m1_hi) if pm else (geo.n_m1_lo, geo.n_m1_hi)
    lo_l, hi_l = ("in", "out") if pm else ("out", "in")
    if lo_l in blocked:
        zlo = snap(lv[lo_l][1] + geo.m1s)
        c0 = max(c0, snap(zlo + rule("M1_c1")))
    if hi_l in blocked:
        zhi = snap(lv[hi_l][0] - geo.m1s)
        c1 = min(c1, snap(zhi - rule("M1_c1")))
    return c0, c1, zlo, zhi


def _join_plan(rp: RowPlan, geo: Geo, rgrid: list[float], side: str, count: dict, pins: list[str],
               vdd_routed: bool) -> dict:
    """Same-net diffusion columns of one device joined on Metal1 (``join_fingers``): each of
    a device's two signal nets with several columns gets a horizontal bar, one at the ``in``
    level and one at the ``out`` level (:func:`_join_levels`); its columns reach their bar,
    the other net's columns under a bar stop M1.b short of it. A net on the side's rail is
    joined by the rail already. Where a bar would leave a column no contact (or an unjoined
    column no Via1 landing), only the net with more columns is joined, or none.
    Returns ``reach`` (column -> levels), ``blocked`` (column -> levels crossed by another
    net), ``bars`` (net, level, first, last column) and ``group`` (column -> group id;
    groups sharing a column are one)."""
    pm = side == "p"
    diffs, gl = (rp.pd, rp.pg) if pm else (rp.nd, rp.ng)
    rail = "VDD" if pm else "VSS"

    def drawn(k):
        net = diffs[k]
        if net is None or (pm and k in rp.ties):
            return False
        return not (count.get(net, 0) < 2 and net not in pins and net not in SUPPLIES)

    def fits(k, blocked, joined):
        if not drawn(k):
            return True
        nb = [gl[j] for j in (k - 1, k) if 0 <= j < len(gl) and gl[j] is not None]
        c0, c1 = _cont_range(geo, pm, diffs[k], min(d.wf for d in nb))
        c0, c1, zlo, zhi = _join_clip(geo, pm, c0, c1, blocked)
        if c1 - c0 < rule("Cnt_a") - 1e-9:
            return False
        if joined or diffs[k] == rail or diffs[k] in SUPPLIES and not (diffs[k] == "VDD" and vdd_routed):
            return True
        return any(y - geo.dpad_h / 2 >= zlo - 1e-9 and y + geo.dpad_h / 2 <= zhi + 1e-9 for y in rgrid)

    runs = []
    j = 0
    while j < len(gl):
        d = gl[j]
        if d is None:
            j += 1
            continue
        j1 = j
        while j1 + 1 < len(gl) and gl[j1 + 1] is d:
            j1 += 1
        runs.append((j, j1))
        j = j1 + 1
    reach: dict = {}
    blocked: dict = {}
    bars = []
    parent: dict = {}

    def find(k):
        while parent[k] != k:
            parent[k] = parent[parent[k]]
            k = parent[k]
        return k
    for j0, j1 in runs:
        cols = list(range(j0, j1 + 2))
        bynet: dict = {}
        for k in cols:
            if drawn(k):
                bynet.setdefault(diffs[k], []).append(k)
        J = sorted((n for n, ks in bynet.items() if len(ks) >= 2 and n != rail),
                   key=lambda n: (-len(bynet[n]), n))
        opts = []
        if len(J) == 2:
            opts += [((J[0], "in"), (J[1], "out")), ((J[1], "in"), (J[0], "out"))]
        opts += [((n, "in"),) for n in J]
        for opt in opts:
            r_: dict = {}
            b_: dict = {}
            for n, L in opt:
                ka, kb = min(bynet[n]), max(bynet[n])
                for k in bynet[n]:
                    r_.setdefault(k, set()).add(L)
                for k in cols:
                    if diffs[k] != n and ka < k < kb:
                        b_.setdefault(k, set()).add(L)
            if all(fits(k, b_.get(k, set()), k in r_) for k in cols):
                break
        else:
            continue
        for n, L in opt:
            ks = bynet[n]
            bars.append((n, L, min(ks), max(ks)))
            for k in ks:
                reach.setdefault(k, set()).add(L)
                parent.setdefault(k, k)
            for k in ks[1:]:
                parent[find(k)] = find(ks[0])
        for k, v in b_.items():
            blocked.setdefault(k, set()).update(v)
    return {"reach": reach, "blocked": blocked, "bars": bars,
            "group": {k: find(k) for k in parent}}


def _attempt(cv: Canvas, ds: list[Dev], rows, pins: list[str], lmax: float, any_hv: bool,
             well: str = "VDD", multi=None, join: bool = False) -> dict:
    """``multi``: (legal placement, device -> well net) of a cell with several wells
    (:mod:`scarpshift.layout.wells`): columns at its x positions, islands and ties.
    ``join``: a device's fingers joined inside the device (gates on poly and Metal1 along
    the contact row, same-net diffusion columns by Metal1 bars, :func:`_join_plan`), so
    that each device presents one terminal per net to the router."""
    island = well != "VDD"
    if island and not any(rp.tie is not None for rp in rows):
        g_ = Geo(lmax, hv=any_hv, any_hv=any_hv, island=True)
        rows = arrange_island(rows, well, (g_.x0, g_.xp, g_.h))[1]
    geos = []
    for rp in rows:
        rdev = [d for d in rp.ng + rp.pg if d]
        hv = any(d.hv for d in rdev)
        wn = max([d.wf for d in rdev if not d.pmos] or [0.0])
        g_ = Geo(lmax, hv=hv or (island and any_hv), wn=wn, any_hv=any_hv, island=island)
        cmin = rule("Cnt_a") + 2 * rule("Cnt_c")
        for d in rdev:
            mw = (g_.p_a1 - g_.p_a0_min) if d.pmos else (g_.n_a1_max - g_.n_a0)
            if d.wf > mw + 1e-9:
                if d.pmos and hv and wn > cmin and (mw < cmin or _fingers(d, mw) is None
                                                     or _fingers(d, mw) > 2 * d.nf):
                    # an hv row's NWell edge follows its widest nMOS: fold that one instead
                    dn = max((x for x in rdev if not x.pmos), key=lambda x: x.wf)
                    raise FoldError(dn, snap(wn - max(d.wf - mw, cmin - mw, rule("grid"))))
                raise FoldError(d, mw)
        tie_h = _up(max(cmin, rule("Act_d") / (2 * g_.half_act)))
        if island and rp.tie is not None and g_.p_a1 - g_.p_a0_min < tie_h - 1e-9:
            dn = max((x for x in rdev if not x.pmos), key=lambda x: x.wf)
            raise FoldError(dn, snap(wn - (tie_h - (g_.p_a1 - g_.p_a0_min))))
        geos.append(g_)
    geo = geos[0]
    ncols = 2 * max(r.gates for r in rows) + 1
    if multi is not None:
        width = sites(multi[0].width)
        x0 = 0.0
    elif island:
        X, W = island_width(rows, (geo.x0, geo.xp, geo.h))
        width = sites(W)
        x0 = snap(X + ((width - W) / 2) // (2 * rule("grid")) * 2 * rule("grid"))
    else:
        width = sites(2 * geo.x0 + (ncols - 1) * geo.h)
        # centre the columns in the cell, on the grid
        x0 = snap(geo.x0 + ((width - 2 * geo.x0 - (ncols - 1) * geo.h) / 2) // (2 * rule("grid")) * 2 * rule("grid"))
    xs = [snap(x0 + k * geo.h) for k in range(ncols)]
    if multi is not None:
        xs = list(multi[0].xs)
        assert len(xs) == ncols
    dh = geo.dh
    if multi is not None:
        # VSS rail ties as the template's; NWells and the VDD rail tie after the rows
        draw_frame(cv, width, taps="VSS", nwell=False)
    elif island:
        # rail ties on the VSS rails only: the middle holds the island, not a VDD well
        draw_frame(cv, width, taps="VSS", nwell=False)
        ie = geo.island_edge
        cv.box("NWell", ie, geos[0].nwb, width - ie, dh - geos[1].nwb)
        if any_hv:
            # one ThickGateOx over both rows' devices and the tie (TGO.a/c)
            cols = []
            for rp in rows:
                for gl in (rp.ng, rp.pg):
                    sp = _side_span(gl)
                    if sp:
                        cols += list(sp)
                if rp.tie is not None:
                    cols.append(2 * rp.tie)
            e_ = geo.half_act + geos[0].tgo_enc
            cv.box("ThickGateOx", xs[min(cols)] - e_, geos[0].n_a0 - geos[0].tgo_enc,
                   xs[max(cols)] + e_, dh - geos[1].n_a0 + geos[1].tgo_enc)
    else:
        draw_frame(cv, width, taps=True, nwell=False)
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
                if dv and dv.g not in SUPPLIES:
                    count[dv.g] = count.get(dv.g, 0) + 1
        if rp.tie is not None:
            count[well] = count.get(well, 0) + 1
        for net in rp.ties.values():
            count[net] = count.get(net, 0) + 1
    # VDD on an nMOS diffusion (several wells): routed on Metal2 to a pMOS VDD column's
    # Metal1 stripe, which reaches the rail
    vdd_routed = multi is not None and any(n == "VDD" for rp in rows for k, n in enumerate(rp.nd)
                                           if any(0 <= j < rp.gates and rp.ng[j] for j in (k - 1, k)))
    vdd_term = None
    rail_poly_x = []
    terms: list[Term] = []
    meta: dict = {"rows": [], "width": width}
    for ri, rp in enumerate(rows):
        up = ri == 1
        geo = geos[ri]
        rgrid = grid(geo)
        # the kit rows' pSD band, full width, so abutted cells merge their pSD (pSD.b)
        # (an island cell keeps its pSD to its pMOS, far from its edges: the neighbours'
        # pSD then has nothing of ours within pSD.b)
        pb0, pb1, pov = tech.kit_psd_band()
        if not island:
            if pb0 < geo.n_a1_max + rule("pSD_d") - 1e-9 or pb0 < geo.n_a1_max + rule("pSD_j") - 1e-9:
                raise PlaceError("the kit's pSD band comes too close to this row's nMOS")
            box("pSD", -pov, pb0, width + pov, pb1, up)
        if geo.hv and rp.gates and not island:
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
            if pm and island:
                # no pSD band in an island cell: strips closer than pSD.b get a bridge
                e_g = rule("pSD_i1" if geo.hv else "pSD_i")
                for (a0, a1), (b0, b1) in zip(strips, strips[1:]):
                    xl = snap(xs[2 * a1] + geo.half_act + rule("pSD_c"))
                    xr = snap(xs[2 * b0] - geo.half_act - rule("pSD_c"))
                    if xr - xl < rule("pSD_b") - 1e-9:
                        wlo = min(max(d.wf for d in gl[a0:a1]), max(d.wf for d in gl[b0:b1]))
                        top = geo.p_a1 + e_g
                        if top > geo.row_h - rule("pSD_b") / 2 - 1e-9:
                            top = geo.row_h
                        box("pSD", xl, snap(geo.p_a1 - wlo - e_g), xr, top, up)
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
                    top = ya1 + e_g
                    if island and top > geo.row_h - rule("pSD_b") / 2 - 1e-9:
                        top = geo.row_h   # meets the mirrored row's pSD at the middle
                    box("pSD", xa0 - rule("pSD_c"), ya0 - e_g, xa1 + rule("pSD_c"), top, up)
                    if not island and (ya0 - e_g < pb0 - 1e-9 or ya1 + e_g > pb1 + 1e-9):
                        raise PlaceError(f"{devs_[0].name}: its pSD leaves the kit rows' pSD band")
                meta["rows"].append({"row": ri, "side": side, "cols": (2 * k0, 2 * k1),
                                     "devices": [d.name for d in devs_]})
        def _split_gate(dn, dp):
            """A gate line whose nMOS and pMOS gates differ (only in a planted fault's copy,
            which keeps the placement): the poly is cut; a pMOS gate on VDD goes up to the
            rail, else each side gets its own contact, the nMOS one grid row below the
            contact row and the pMOS one two above, both kept clear of their Activ."""
            if join:   # its contact pads would sit on the joined devices' Metal1 bars
                raise PlaceError(f"{dn.name}/{dp.name}: a cut gate line in a cell with joined fingers; "
                                 "not drawn (keep the devices on gate lines of their own)")
            x = xs[2 * k + 1]
            hl = dn.l / 2
            pb = snap(geo.p_a1 - dp.wf)                 # pMOS Activ bottom
            nt = snap(geo.n_a0 + dn.wf)                 # nMOS Activ top
            sides = []
            if dp.g == "VDD":
                box("GatPoly", x - hl, pb - rule("Gat_c"), x + hl, geo.row_h, up)
                box("GatPoly", x - geo.ppad / 2, geo.row_h - geo.ppad / 2, x + geo.ppad / 2,
                    geo.row_h + geo.ppad / 2, up)
                cv.cont(x, geo.row_h)
                rail_poly_x.append(x)
                sides.append((dn, geo.n_a0 - rule("Gat_c"), geo.y_g))
            else:
                sides.append((dn, geo.n_a0 - rule("Gat_c"), snap(geo.y_g - geo.ystep)))
                sides.append((dp, pb + rule("Gat_c"), snap(geo.y_g + 2 * geo.ystep)))
            for d_, yend, yc in sides:
                lo_, hi_ = (yend, yc) if not d_.pmos else (yc, yend)
                if (not d_.pmos and yc - geo.ppad / 2 < nt + rule("Gat_d") - 1e-9) or \
                        (d_.pmos and yc + geo.ppad / 2 > pb - rule("Gat_d") + 1e-9):
                    raise PlaceError(f"{dn.name}/{dp.name}: no room to cut their gate line")
                box("GatPoly", x - hl, lo_, x + hl, hi_, up)
                box("GatPoly", x - geo.ppad / 2, yc - geo.ppad / 2, x + geo.ppad / 2, yc + geo.ppad / 2, up)
                cv.cont(x, Y(yc, up))
                box("Metal1", x - geo.gpad_w / 2, yc - geo.gpad_h / 2, x + geo.gpad_w / 2,
                    yc + geo.gpad_h / 2, up)
                if d_.g in SUPPLIES and not (d_.g == "VDD" and vdd_routed):
                    raise PlaceError(f"{d_.name}: gate on {d_.g} under another gate: not drawn")
                terms.append(Term(d_.g, [(2 * k + 1, row_index[Y(yc, up)])], "gate", ri, 2 * k + 1))

        # gates: poly finger over its Activ, to the contact row
        gslots: list = []
        for k in range(rp.gates):
            dn, dp = rp.ng[k], rp.pg[k]
            if dn is None and dp is None:
                continue
            if dn and dp and dn.g != dp.g:
                if multi is None:
                    raise PlaceError(f"{dn.name}/{dp.name}: different gates in one column")
                _split_gate(dn, dp)
                continue
            x = xs[2 * k + 1]
            lg = (dn or dp).l
            hl = lg / 2
            yb = geo.n_a0 - rule("Gat_c") if dn else geo.y_g - geo.ppad / 2
            yt = geo.p_a1 + rule("Gat_c") if dp else geo.y_g + geo.ppad / 2
            net = (dn or dp).g
            fault_vdd = multi is not None and len(multi) > 2 and multi[2] and net == "VDD" \
                and dp is None and vdd_routed and (rp.pd[k] is not None or rp.pd[k + 1] is not None)
            if net == "VDD" and multi is not None and not fault_vdd:
                # a gate on VDD (several wells): its poly goes on up to a contact under the
                # VDD rail (no middle contact); the VDD rail tie leaves it room (legalize
                # keeps the other row's pMOS of other gates out of this slot, and an nMOS
                # alone on its line has no pMOS diffusion beside its poly)
                yb = geo.n_a0 - rule("Gat_c") if dn else snap(geo.p_a1 - dp.wf - rule("Gat_c"))
                box("GatPoly", x - hl, yb, x + hl, geo.row_h, up)
                box("GatPoly", x - geo.ppad / 2, geo.row_h - geo.ppad / 2, x + geo.ppad / 2,
                    geo.row_h + geo.ppad / 2, up)
                cv.cont(x, geo.row_h)
                rail_poly_x.append(x)
                continue
            box("GatPoly", x - hl, yb, x + hl, yt, up)
            box("GatPoly", x - geo.ppad / 2, geo.y_g - geo.ppad / 2, x + geo.ppad / 2, geo.y_g + geo.ppad / 2, up)
            cv.cont(x, Y(geo.y_g, up))
            box("Metal1", x - geo.gpad_w / 2, geo.y_g - geo.gpad_h / 2, x + geo.gpad_w / 2,
                geo.y_g + geo.gpad_h / 2, up)
            if fault_vdd:
                # a planted fault's copy: an nMOS gate moved to VDD where the placement has
                # no room for its poly to the rail; its contact joins the routed VDD net
                terms.append(Term(net, [(2 * k + 1, row_index[Y(geo.y_g, up)])], "gate", ri, 2 * k + 1))
                continue
            if net in SUPPLIES:
                # a gate tied to a rail: Metal1 from its contact through the empty side of
                # the column to the rail (VDD at the middle, VSS at the outer edge)
                blocked = dp if net == "VDD" else dn
                if blocked is not None:
                    raise PlaceError(f"{blocked.name}: gate tied to {net} with a device between it and "
                                     "the rail; not drawn by the row placer")
                if geo.h - geo.a < geo.m1s - 1e-9 or geo.h - geo.a / 2 - geo.dpad_w / 2 < geo.m1s - 1e-9:
                    raise PlaceError(f"{(dn or dp).name}: gate tied to {net}: the gate pitch leaves no "
                                     "Metal1 space for a stripe to the rail")
                if net == "VDD":
                    box("Metal1", x - geo.a / 2, geo.y_g, x + geo.a / 2, geo.row_h, up)
                else:
                    box("Metal1", x - geo.a / 2, 0.0, x + geo.a / 2, geo.y_g, up)
                continue
            for d_ in (dn, dp):   # where each gate's contacts are (planted faults)
                if d_ is not None:
                    meta.setdefault("devices", {}).setdefault(d_.name, {}).setdefault(
                        "G", {"net": net, "contacts": []})["contacts"].append((x, Y(geo.y_g, up)))
            if join:
                gslots.append((k, net, dn, dp, x))
                continue
            terms.append(Term(net, [(2 * k + 1, row_index[Y(geo.y_g, up)])], "gate", ri, 2 * k + 1))
        if join:
            # a device's gate fingers (one gate line: its pair) joined by a poly and a Metal1
            # bar along the contact row: one terminal for the router instead of one per finger
            groups: list = []
            for sl in gslots:
                if groups:
                    pk, pnet, pdn, pdp, _ = groups[-1][-1]
                    if pk == sl[0] - 1 and pnet == sl[1] and (
                            (sl[2] is not None and sl[2] is pdn) or (sl[3] is not None and sl[3] is pdp)):
                        groups[-1].append(sl)
                        continue
                groups.append([sl])
            for grp in groups:
                xa, xb = grp[0][4], grp[-1][4]
                if len(grp) > 1:
                    box("GatPoly", xa - geo.ppad / 2, geo.y_g - geo.ppad / 2, xb + geo.ppad / 2,
                        geo.y_g + geo.ppad / 2, up)
                    box("Metal1", xa - geo.gpad_w / 2, geo.y_g - geo.gpad_h / 2, xb + geo.gpad_w / 2,
                        geo.y_g + geo.gpad_h / 2, up)
                nodes_ = [(2 * sl[0] + 1, row_index[Y(geo.y_g, up)]) for sl in grp]
                terms.append(Term(grp[0][1], nodes_, "gate", ri, nodes_[len(nodes_) // 2][0]))
        jplan = {side: _join_plan(rp, geo, rgrid, side, count, pins, vdd_routed) for side in ("n", "p")} \
            if join else None
        jterm: dict = {}
        # diffusion columns: contacts, Metal1 to the rail or a landing range.
        # In a well-island cell, an nMOS and a pMOS column of one signal net (an inverter's
        # output) are joined by one Metal1 stripe past the gate contacts when the gate pitch
        # leaves M1.b beside their pads: one terminal instead of two (the cells drawn before
        # well islands keep their proven layout)
        joined = set()
        if island and geo.h - geo.gpad_w / 2 - geo.a / 2 >= geo.m1s - 1e-9:
            for k in range(min(len(rp.nd), len(rp.pd))):
                net = rp.nd[k]
                if net and net == rp.pd[k] and net not in SUPPLIES and k != rp.tie and all(
                        any(0 <= j < len(gl) and gl[j] is not None for j in (k - 1, k)) for gl in (rp.ng, rp.pg)):
                    joined.add(k)
        first_of: dict = {}
        for side, diffs, gl in (("n", rp.nd, rp.ng), ("p", rp.pd, rp.pg)):
            pm = side == "p"
            for k, net in enumerate(diffs):
                if net is None:
                    continue
                nb = [gl[j] for j in (k - 1, k) if 0 <= j < len(gl) and gl[j] is not None]
                if pm and (k == rp.tie or k in rp.ties):
                    # the island's N+ well tie (no pSD): one contact high at the pMOS edge
                    wmin = _up(max(geo.a + 2 * geo.enc, rule("Act_d") / (2 * geo.half_act)))
                    box("Activ", xs[2 * k] - geo.half_act, geo.p_a1 - wmin, xs[2 * k] + geo.half_act, geo.p_a1, up)
                elif not nb or (count[net] < 2 and net not in pins and net not in SUPPLIES):
                    continue
                else:
                    wmin = min(d.wf for d in nb)
                c0, c1 = _cont_range(geo, pm, net, wmin)
                zlo, zhi = (geo.p_m1_lo, geo.p_m1_hi) if pm else (geo.n_m1_lo, geo.n_m1_hi)
                jp = jplan[side] if jplan is not None else None
                if jp is not None:
                    c0, c1, zlo, zhi = _join_clip(geo, pm, c0, c1, jp["blocked"].get(k, ()))
                rail = "VDD" if pm else "VSS"
                routed = vdd_routed and net == "VDD"
                if net in SUPPLIES and net != rail and not routed:
                    raise PlaceError(f"{net} on a {'pMOS' if pm else 'nMOS'} diffusion: only {rail} "
                                     "reaches that rail; not drawn by the row placer")
                x = xs[2 * k]
                cys = cv_cont_column(cv, x, c0, c1, up, dh)
                for d_ in nb:   # where each device terminal's contacts are (planted faults)
                    for t_, n_ in (("D", d_.d), ("S", d_.s)):
                        if n_ == net:
                            got = meta.setdefault("devices", {}).setdefault(d_.name, {}).setdefault(
                                t_, {"net": net, "contacts": []})["contacts"]
                            got += [(x, y) for y in cys if (x, y) not in got]
                lcy = [Y(y, up) for y in cys]  # lower frame
                m_lo, m_hi = min(lcy) - geo.a / 2 - rule("M1_c1"), max(lcy) + geo.a / 2 + rule("M1_c1")
                if net in SUPPLIES and not (routed and not pm):
                    if pm:
                        m_hi = geo.row_h
                    else:
                        m_lo = 0.0
                    box("Metal1", x - geo.a / 2, m_lo, x + geo.a / 2, m_hi, up)
                    if not routed:
                        continue
                cand = []
                for y in rgrid:
                    if y - geo.dpad_h / 2 >= zlo - 1e-9 and y + geo.dpad_h / 2 <= zhi + 1e-9:
                        cand.append(y)
                if jp is not None and k in jp["group"]:
                    # a joined column: Metal1 from its contacts to its bars, its landings
                    # added to the one terminal of its group
                    lv = _join_levels(geo, pm)
                    lo_, hi_ = m_lo, m_hi
                    for L in jp["reach"].get(k, ()):
                        lo_, hi_ = min(lo_, lv[L][0]), max(hi_, lv[L][1])
                    box("Metal1", x - geo.a / 2, lo_, x + geo.a / 2, hi_, up)
                    gi = jp["group"][k]
                    t_ = jterm.get((side, gi))
                    if t_ is None:
                        t_ = jterm[(side, gi)] = Term(net, [], "diff", ri, 2 * k)
                        terms.append(t_)
                    # a Via1 pad (wider than the stripe) meets its bar or keeps M1.b from it (no notch)
                    cand = [y for y in cand if all(
                        y - geo.dpad_h / 2 <= lv[L][1] + 1e-9 and y + geo.dpad_h / 2 >= lv[L][0] - 1e-9
                        or y - geo.dpad_h / 2 >= lv[L][1] + geo.m1s - 1e-9
                        or y + geo.dpad_h / 2 <= lv[L][0] - geo.m1s + 1e-9 for L in jp["reach"].get(k, ()))]
                    cand.sort(key=lambda y: abs(y - (m_lo + m_hi) / 2))
                    for y in cand:
                        n_ = (2 * k, row_index[Y(y, up)])
                        t_.nodes.append(n_)
                        t_.stripes[n_] = (x, m_lo, m_hi, up, zlo, zhi)
                    continue
                if not cand and not (jp is not None and routed and pm):
                    raise PlaceError(f"no Via1 landing for {net} at column {2 * k}")
                cand.sort(key=lambda y: abs(y - (m_lo + m_hi) / 2))
                if k in joined and pm:
                    t0 = first_of[k]
                    t0.nodes += [(2 * k, row_index[Y(y, up)]) for y in cand]
                    _, lo0, _, _, zlo0, _ = t0.stripe
                    t0.stripe = (x, lo0, m_hi, up, zlo0, zhi)
                    box("Metal1", x - geo.a / 2, lo0, x + geo.a / 2, m_hi, up)
                    continue
                nodes_ = [(2 * k, row_index[Y(y, up)]) for y in cand]
                if routed and pm:
                    # every pMOS VDD column is one terminal (joined through the rail)
                    if vdd_term is None:
                        vdd_term = Term(net, [], "diff", ri, 2 * k)
                        terms.append(vdd_term)
                    vdd_term.nodes += nodes_
                    for n_ in nodes_:
                        vdd_term.stripes[n_] = (x, m_lo, m_hi, up, zlo, zhi)
                    continue
                terms.append(Term(net, nodes_, "diff", ri, 2 * k))
                terms[-1].stripe = (x, m_lo, m_hi, up, zlo, zhi)
                if k in joined:
                    first_of[k] = terms[-1]
        if jplan is not None:
            for side in ("n", "p"):
                pm = side == "p"
                lv = _join_levels(geo, pm)
                for net, L, ka, kb in jplan[side]["bars"]:
                    box("Metal1", xs[2 * ka] - geo.a / 2, lv[L][0], xs[2 * kb] + geo.a / 2, lv[L][1], up)
            for (side, gi), t_ in jterm.items():
                if not t_.nodes:
                    raise PlaceError(f"no Via1 landing for {t_.net} on its joined columns (row {ri})")
    # route: nets with most terminals first; retry other orders if one fails
    nets = {}
    for t in terms:
        nets.setdefault(t.net, []).append(t)
    meta["terminals"] = {n: len(ts) for n, ts in nets.items()}   # as the router sees them
    single = [n for n, ts in nets.items() if len(ts) < 2 and n not in pins]
    if single:
        raise PlaceError(f"nets with one terminal: {single}")
    order = sorted(nets, key=lambda n: -len(nets[n]))
    result = None
    tried = 0
    fails: dict = {}
    def promoted():
        # several wells: the net that failed goes first next time
        cur = list(order)
        while True:
            yield list(cur)
            if last_fail[0] in cur:
                cur.remove(last_fail[0])
                cur.insert(0, last_fail[0])
    last_fail = [None]
    perms = promoted() if multi is not None else itertools.chain([order], itertools.permutations(order))
    # Metal2/Metal3 only on columns whose wire and via pads stay inside the cell, half the
    # metal spacing from its edge (a cell of several wells has unused columns beyond its
    # margins: scarp_lsbias had an X2 wire 0.29 um outside its left edge, which the block
    # router, seeing no OBS there, shorted to the neighbouring route of pin A)
    pad = max(geo.v / 2 + rule("Vn_c1"), geo.h / 2)
    edge = rule("Mn_b") / 2
    inside = {c for c in range(ncols) if xs[c] - pad >= edge - 1e-9 and xs[c] + pad <= width - edge + 1e-9}
    for perm in perms:
        tried += 1
        if tried > ((200 if len(multi) > 2 and multi[2] else 40) if multi is not None else 40 if island else 400):
            break
        rt = Router(ncols, ys, geo.h, inside)
        rt.four = multi is not None
        reserved = {}
        for t in terms:
            if t.kind == "gate":
                reserved[t.nodes[len(t.nodes) // 2]] = t.net
        if island or multi is not None:
            # pin access: keep one landing of each diffusion terminal (with its halo) for
            # its own net, so another net's route cannot take all of them
            for t in terms:
                if t.kind != "diff":
                    continue
                for c, r in t.nodes:
                    if all(reserved.get((c + dc, r + dr), t.net) == t.net
                           for dc in (-1, 0, 1) for dr in (-1, 0, 1)):
                        reserved[(c, r)] = t.net
                        break
        res = {}
        for n in perm:
            ts = nets[n]
            got = rt.route(n, ts, reserved)
            if got is None:
                fails[n] = fails.get(n, 0) + 1
                last_fail[0] = n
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
                xx, m_lo, m_hi, up, zlo, zhi = t.stripes.get((c, r), getattr(t, "stripe", None))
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
    # strap nets: a Via2 on the net's Metal2, a Metal3 pad three columns long, a Via3 and
    # the Metal4 riser up through both Metal5 bands of the strap plan
    plan = tech.strap_plan()
    all_landings = {tuple(l_) for _, (_, _, lands) in result.items() for l_ in lands}
    meta["straps"] = {}
    for net in [n for n in result if n in plan]:
        tree = result[net][0]
        mid = (len(xs) - 1) / 2
        spots = sorted((n_ for n_ in tree if n_[2] == 0), key=lambda n_: (abs(n_[0] - mid), n_[1]))
        for c, r, _ in spots:
            if (c, r) in all_landings or any((c + dc, r) in reserved for dc in (-1, 0, 1)):
                continue
            if not all(rt.free(net, c + dc, r, 1) for dc in (-1, 0, 1)) or any(
                    (c + dc, r + dr, 1) in rt.owner for dc in range(-2, 3) for dr in (-1, 0, 1)):
                continue   # the pad stays clear of every Metal3, its own net's too (no corner touch)
            x, y = xs[c], ys[r]
            cv.box("Via2", x - vh, y - vh, x + vh, y + vh)
            cv.box("Metal2", x - ex, y - m2h, x + ex, y + m2h)
            cv.box("Metal3", xs[c - 1] - hx, y - hy, xs[c + 1] + hx, y + hy)
            for dc in (-1, 0, 1):
                rt.owner[(c + dc, r, 1)] = net
            draw_strap(cv, net, width, x, y)
            meta["straps"][net] = (x, y)
            break
        else:
            raise RouteError(f"{net}: no free Metal3 spot on its route for the strap riser")
    for net in set(plan) & {d.s for d in ds} | set(plan) & {d.d for d in ds}:
        if net not in meta["straps"]:
            raise PlaceError(f"{net}: a strap net without a route in the cell")
    if multi is not None:
        from .wells import draw_wells
        draw_wells(cv, multi[0], rows, xs, width, geos[0], rail_poly_x)
    if vdd_routed and vdd_term is None:
        raise PlaceError("VDD on an nMOS diffusion and no pMOS VDD column to reach the rail")
    # M2 area: a lone landing pad is below Mn.d; lengthen along x (inside its halo)
    meta["well"] = well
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
