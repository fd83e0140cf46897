"""Several NWells in one cell for the two-row placer (:mod:`scarpshift.layout.rows`).

A pMOS sits in the NWell of its body net. The template's middle well (VDD, with its rail
tie) stays where the template puts it, so kit cells abut; every other body net gets a
*well island*: an x range of the middle band, in both rows, holding that net's pMOS and
one N+ tie column on the net (routed like any terminal of the net). Islands keep NW.b1
from each other, from the VDD well (which is cut back around them) and from the
neighbours' VDD wells beyond the cell edges; the VDD rail tie runs only inside the VDD
well. Every value comes from :mod:`scarpshift.tech`.

Placement: a cell holds many pairs (an nMOS and a pMOS on one gate line), so the rows'
orders are found by simulated annealing (seeded: the same schematic gives the same
layout) over both rows at once: swap or move a pair or a tie, flip a device. The cost is
the legal cell width, then the nets' spans. Legal widths come from :func:`legalize`:
columns take the pitch of their longest gate, and the empty gate slots (no device in any
row) stretch until pMOS of different wells keep their well spacing; a placement where no
empty slot can take the stretch, an island split in two, or a pMOS whose gate goes up to
the VDD rail beside another row's pMOS of another gate, is charged a penalty.
"""
from __future__ import annotations

import math
import random

from ..tech import rule, snap
from .rows import Dev, Geo, Pair, PlaceError, RowPlan, SUPPLIES, _seq, _up, emit_columns


def well_map(ds: list[Dev], bodies: dict[str, str]) -> dict[str, str]:
    """Device name -> the net of its NWell (pMOS only)."""
    return {d.name: bodies[d.name] for d in ds if d.pmos}


def pairs_by_gate(ds: list[Dev], alone=()) -> list[Pair]:
    """An nMOS and a pMOS share a gate line when their gate net and length agree;
    devices in ``alone`` (named by a planted fault that exchanges gates) keep a gate
    line of their own, so the faulty copy keeps the placement."""
    by: dict = {}
    out = [Pair(d.g, None if d.pmos else d, d if d.pmos else None) for d in ds if d.name in alone]
    for d in ds:
        if d.name in alone:
            continue
        by.setdefault((d.g, d.hv, d.l), [[], []])[d.pmos].append(d)
    for (g, _, _), (ns, ps) in by.items():
        ns = sorted(ns, key=lambda d: -d.nf)
        ps = sorted(ps, key=lambda d: -d.nf)
        for i in range(max(len(ns), len(ps))):
            out.append(Pair(g, ns[i] if i < len(ns) else None, ps[i] if i < len(ps) else None))
    return out


def build(items: list, wells: dict[str, str]) -> RowPlan:
    """One row from its items: ``("P", pair, flip_n, flip_p)`` or ``("T", net)`` (a well
    island's tie column, alone on the pMOS side between empty gate slots). Consecutive
    devices share a diffusion column where the nets (and, for pMOS, the wells) agree."""
    rp = RowPlan()
    rp.ties = {}
    nd: list = [None]
    pd: list = [None]
    lastw = [None]     # well of the pMOS owning pd[-1]

    def empty_slot():
        rp.ng.append(None); rp.pg.append(None)
        nd.append(None); pd.append(None)
        lastw[0] = None

    for it in items:
        if it[0] == "E":
            empty_slot()
            continue
        if it[0] == "T":
            if pd[-1] is not None or (rp.pg and rp.pg[-1] is not None):
                empty_slot()
            pd[-1] = it[1]
            rp.ties[len(pd) - 1] = it[1]
            empty_slot()
            continue
        _, pair, fn, fp = it
        sn = _seq(pair.n, fn) if pair.n else None
        sp = _seq(pair.p, fp) if pair.p else None
        brk = False
        if sn is not None and nd[-1] is not None and nd[-1] != sn[0]:
            brk = True
        if sp is not None and pd[-1] is not None and (pd[-1] != sp[0] or lastw[0] != wells[pair.p.name]):
            brk = True
        if brk and rp.gates:
            empty_slot()
        emit_columns(rp, nd, pd, pair, sn, sp)
        if pair.cols:   # the well of the last pMOS column, if the pair's pMOS reaches it
            lastw[0] = wells[pair.p.name] if sp is not None and pair.cols < len(sp) else None
    rp.nd, rp.pd = nd, pd
    return rp


def padded(rps: list[RowPlan]) -> list[RowPlan]:
    g = max(r.gates for r in rps)
    out = []
    for r in rps:
        n = g - r.gates
        q = RowPlan(r.nd + [None] * n, r.pd + [None] * n, r.ng + [None] * n, r.pg + [None] * n)
        q.ties = dict(getattr(r, "ties", {}))
        out.append(q)
    return out


class Legal:
    """Column x positions of a placement (see :func:`legalize`)."""

    def __init__(self, xs, width, penalty, islands, rail_poly):
        self.xs, self.width, self.penalty = xs, width, penalty
        self.islands = islands        # net -> (x0, x1) NWell box in x
        self.rail_poly = rail_poly    # (row, slot) of pMOS gates taken up to the VDD rail


def legalize(rps: list[RowPlan], wells: dict[str, str], geo: Geo, lmin: float, fault: bool = False) -> Legal:
    """``fault``: a planted fault's copy (gates exchanged, placement kept): an nMOS gate on
    VDD alone on its line is routed, not taken to the rail."""
    rps = padded(rps)
    G = rps[0].gates
    g2 = 2 * rule("grid")
    a, cf = rule("Cnt_a"), rule("Cnt_f")
    ha = geo.half_act
    # pitch per slot: its longest gate
    hs = []
    empty = []
    for j in range(G):
        devs = [gl[j] for rp in rps for gl in (rp.ng, rp.pg) if gl[j] is not None]
        L = max([d.l for d in devs] or [lmin])
        hs.append(_up((a + 2 * cf + L) / 2, g2))
        empty.append(not devs)
    pos = [0.0]
    for j in range(G):
        pos += [pos[-1] + hs[j], pos[-1] + 2 * hs[j]]
    # pMOS diffusion columns (and ties) with their well
    pcols = []
    for rp in rps:
        for k, net in enumerate(rp.pd):
            if net is None:
                continue
            if k in rp.ties:
                pcols.append((2 * k, rp.ties[k]))
                continue
            adj = [rp.pg[j] for j in (k - 1, k) if 0 <= j < G and rp.pg[j] is not None]
            if adj:
                pcols.append((2 * k, wells[adj[0].name]))
    pcols.sort()
    D = 2 * ha + 2 * rule("NW_c") + rule("NW_b1")
    penalty = 0.0
    shift = [0.0] * (2 * G + 1)     # extra x of each column (stretch of empty slots before it)
    last: dict[str, tuple[float, int]] = {}
    for c, w in pcols:
        x = pos[c] + shift[c]
        req, cc = None, None
        for w2, (x2, c2) in last.items():
            if w2 != w and (req is None or x2 + D > req):
                req, cc = x2 + D, c2
        if req is not None and x < req - 1e-9:
            need = req - x
            js = [j for j in range(G) if empty[j] and cc < 2 * j + 2 <= c]
            if js:
                j = js[-1]
                for c3 in range(2 * j + 2, 2 * G + 1):
                    shift[c3] += need
                x += need
            else:
                penalty += need
        if w not in last or x > last[w][0]:
            last[w] = (x, c)
    xs0 = [pos[c] + shift[c] for c in range(2 * G + 1)]
    # islands in one piece each; the VDD well may be cut in several
    seq = [w for _, w in sorted((xs0[c], w) for c, w in pcols)]
    runs: dict[str, int] = {}
    for i, w in enumerate(seq):
        if i == 0 or seq[i - 1] != w:
            runs[w] = runs.get(w, 0) + 1
    for w, n in runs.items():
        if w != "VDD" and n > 1:
            penalty += 5.0 * (n - 1)
    for w in {wells[d.name] for rp in rps for d in rp.pg if d} - {"VDD"}:
        nt = sum(1 for rp in rps for t in rp.ties.values() if t == w)
        if nt != 1:
            penalty += 5.0 * abs(nt - 1)
    # a pMOS gate on VDD goes up to the rail: the other row's slot holds no pMOS of another gate
    rail_poly = []
    for ri, rp in enumerate(rps):
        for j, d in enumerate(rp.pg):
            dn = rp.ng[j]
            if d is None and dn is not None and dn.g == "VDD" and not fault:
                # an nMOS gate on VDD alone on its line: the poly crosses the empty pMOS side
                if rp.pd[j] is not None or rp.pd[j + 1] is not None:
                    penalty += 1.0
                d = dn
            if d is not None and d.g == "VDD":
                rail_poly.append((ri, j))
                o = rps[1 - ri].pg[j] if len(rps) > 1 else None
                if o is not None and o.g != "VDD":
                    penalty += 1.0
    # margins: nMOS and VDD-well pMOS keep the cell's, islands the neighbours' wells' NW.b1
    m_cell = geo.x0
    m_isl = _up(geo.nw_over + rule("NW_b1") + rule("NW_c") + ha)
    pw = dict(pcols)
    used = set()
    for rp in rps:
        for k in range(G + 1):
            for diffs, gl in ((rp.nd, rp.ng), (rp.pd, rp.pg)):
                if diffs[k] is not None and (k in rp.ties and diffs is rp.pd or any(
                        0 <= j < G and gl[j] is not None for j in (k - 1, k))):
                    used.add(2 * k)
    if not used:
        raise PlaceError("no devices")

    def marg(c):
        return m_isl if pw.get(c, "VDD") != "VDD" else m_cell
    X0 = max(marg(c) - xs0[c] for c in used)
    X0 = snap(math.ceil(X0 / g2 - 1e-6) * g2)
    W = max(X0 + xs0[c] + marg(c) for c in used)
    xs = [snap(X0 + x) for x in xs0]
    islands = {}
    for c, w in pcols:
        if w == "VDD":
            continue
        lo, hi = snap(xs[c] - ha - rule("NW_c")), snap(xs[c] + ha + rule("NW_c"))
        o = islands.get(w)
        islands[w] = (min(lo, o[0]), max(hi, o[1])) if o else (lo, hi)
    return Legal(xs, W, penalty, islands, rail_poly)


def _span(rps: list[RowPlan], xs: list[float], net_w: dict | None = None) -> float:
    """The nets' x spans summed; ``net_w``: extra weight per net (``0.02 + w`` in the cost
    instead of 0.02), for nets whose wiring capacitance the circuit cannot afford."""
    nets: dict[str, list[float]] = {}
    for rp in rps:
        for k, (a, b) in enumerate(zip(rp.nd, rp.pd)):
            for n in (a, b):
                if n and n not in SUPPLIES:
                    nets.setdefault(n, []).append(xs[2 * k])
        for k, (a, b) in enumerate(zip(rp.ng, rp.pg)):
            for dv in (a, b):
                if dv and dv.g not in SUPPLIES:
                    nets.setdefault(dv.g, []).append(xs[2 * k + 1])
    return sum((1.0 + (net_w or {}).get(n, 0.0) / 0.02) * (max(v) - min(v)) for n, v in nets.items())


def evaluate(state, wells, geo, lmin, site, fault: bool = False, net_w: dict | None = None):
    rps = padded([build(r, wells) for r in state])
    lg = legalize(rps, wells, geo, lmin, fault)
    w = math.ceil(lg.width / site - 1e-6) * site
    return (w + 0.2 * lg.width + 50.0 * lg.penalty + 0.02 * _span(rps, lg.xs, net_w)), rps, lg


def anneal(pairs: list[Pair], wells: dict[str, str], geo: Geo, lmin: float, seed: int = 1,
           iters: int = 20000, init: list[list] | None = None, T0: float = 2.0,
           net_w: dict | None = None) -> list[list]:
    """Both rows' item lists, found by simulated annealing (deterministic for a seed);
    ``init``: start from these rows (with a lower ``T0``: a local re-placement);
    ``net_w``: extra span weights of named nets (:func:`_span`)."""
    rng = random.Random(seed)
    site = geo.site
    islands = sorted({wells[p.p.name] for p in pairs if p.p} - {"VDD"})
    # start: pairs grouped by well, each island's tie after its pMOS, rows balanced
    groups: dict = {}
    for p in pairs:
        groups.setdefault(wells[p.p.name] if p.p else "", []).append(p)
    items = []
    for w in sorted(groups, key=lambda w: (w == "", w)):
        items += [["P", p, False, False] for p in groups[w]]
        if w in islands:
            items.append(["T", w])
    state = [[], []]
    tot = [0, 0]
    for it in items:
        i = 0 if tot[0] <= tot[1] else 1
        state[i].append(it)
        tot[i] += it[1].cols if it[0] == "P" else 2
    if init is not None:
        state = [list(map(list, r)) for r in init]
    cost = evaluate(state, wells, geo, lmin, site, net_w=net_w)[0]
    best = (cost, [list(map(list, r)) for r in state])
    T1 = 0.005
    for n in range(iters):
        T = T0 * (T1 / T0) ** (n / iters)
        new = [list(map(list, r)) for r in state]
        m = rng.random()
        es = [(i, k) for i in (0, 1) for k in range(len(new[i])) if new[i][k][0] == "E"]
        if m < 0.08:        # an empty gate slot: slides the rest of a row along the other
            i = rng.randrange(2)
            new[i].insert(rng.randrange(len(new[i]) + 1), ["E"])
        elif m < 0.16 and es:
            i, k = rng.choice(es)
            new[i].pop(k)
        elif m < 0.45:      # move one item anywhere
            src = rng.choice([i for i in (0, 1) if new[i]])
            it = new[src].pop(rng.randrange(len(new[src])))
            dst = rng.randrange(2)
            new[dst].insert(rng.randrange(len(new[dst]) + 1), it)
        elif m < 0.72:      # swap two items
            allp = [(i, k) for i in (0, 1) for k in range(len(new[i]))]
            (i1, k1), (i2, k2) = rng.sample(allp, 2)
            new[i1][k1], new[i2][k2] = new[i2][k2], new[i1][k1]
        else:               # flip a device
            allp = [(i, k) for i in (0, 1) for k in range(len(new[i])) if new[i][k][0] == "P"]
            i, k = rng.choice(allp)
            side = 2 if rng.random() < 0.5 else 3
            new[i][k][side] = not new[i][k][side]
        c = evaluate(new, wells, geo, lmin, site, net_w=net_w)[0]
        if c <= cost or rng.random() < math.exp(-(c - cost) / T):
            state, cost = new, c
            if c < best[0]:
                best = (c, [list(map(list, r)) for r in new])
    return best[1]


def draw_wells(cv, lg: Legal, rows: list[RowPlan], xs: list[float], width: float, geo: Geo,
               rail_poly_x: list[float]) -> None:
    """The islands, the template's VDD well cut back by NW.b1 around them (pieces
    narrower than NW.a dropped), the VDD rail tie inside the VDD well only (apart from
    the poly of gates taken to the rail), and the pSD band opened over the island ties."""
    import klayout.db as kdb
    from .. import tech
    ly, cell = cv.ly, cv.cell
    dbu = tech.DBU

    def B(x0, y0, x1, y1):
        return kdb.Box(round(x0 / dbu), round(y0 / dbu), round(x1 / dbu), round(y1 / dbu))
    dh, rh = geo.dh, geo.row_h
    y0, y1 = geo.nwb, dh - geo.nwb
    band = kdb.Region(B(-geo.nw_over, y0, width + geo.nw_over, y1))
    isl = kdb.Region()
    cut = kdb.Region()
    for net, (a, b) in lg.islands.items():
        isl.insert(B(a, y0, b, y1))
        cut.insert(B(a - rule("NW_b1"), y0, b + rule("NW_b1"), y1))
    vdd = kdb.Region()
    for p in (band - cut).each():
        bb = p.bbox()
        if bb.width() * dbu >= rule("NW_a") - 1e-9:
            vdd.insert(p)
    # VDD rail tie: Activ inside the VDD well by NW.e, clear of rail poly pads by Gat.d
    hole = kdb.Region()
    e = geo.ppad / 2 + rule("Gat_d")
    for x in rail_poly_x:
        hole.insert(B(x - e, 0, x + e, dh))
    ht = geo.a / 2 + geo.enc
    tap = kdb.Region()
    for p in vdd.each():
        bb = p.bbox()
        a = max(bb.left * dbu + rule("NW_e"), 0.0)
        b = min(bb.right * dbu - rule("NW_e"), width)
        if b - a > 0:
            tap.insert(B(a, rh - ht, b, rh + ht))
    tap -= hole
    act = ly.layer(*tech.layer("Activ"))
    ce = geo.ppad / 2 + rule("Cnt_e")
    taps = []      # (Activ piece, contact x) of the rail tie
    for p in tap.each():
        bb = p.bbox()
        a, b = bb.left * dbu, bb.right * dbu
        if b - a < geo.a + 2 * geo.enc - 1e-9:
            continue
        # contacts on the site grid, enclosed by Cnt.c, Cnt.e from rail poly pads
        xs_ = []
        k = math.ceil((a + geo.enc + geo.a / 2 - geo.site / 2) / geo.site - 1e-9)
        while True:
            x = snap(geo.site / 2 + k * geo.site)
            if x + geo.a / 2 + geo.enc > b + 1e-9:
                break
            if all(abs(x - xp) >= ce + geo.a / 2 - 1e-9 for xp in rail_poly_x):
                xs_.append(x)
            k += 1
        taps.append((p, xs_))
    # a piece of the VDD well with no device and no tie contact (a sliver beside an island
    # at the cell edge) is left out: it would float (an abutting cell's well overhangs the
    # edge anyway, and legalize keeps the islands NW.b1 from that)
    devs_ = kdb.Region(cell.shapes(act))
    keep = kdb.Region()
    for p in vdd.each():
        pr = kdb.Region(p)
        tied = any(xs_ and not (pr & kdb.Region(q)).is_empty() for q, xs_ in taps)
        if tied or not (devs_ & pr).is_empty():
            keep.insert(p)
    if keep.count() != vdd.count():
        vdd = keep
        taps = [(q, xs_) for q, xs_ in taps if not (vdd & kdb.Region(q)).is_empty()]
    nw = ly.layer(*tech.layer("NWell"))
    cell.shapes(nw).insert(vdd)
    cell.shapes(nw).insert(isl)
    for p, xs_ in taps:
        cell.shapes(act).insert(p)
        for x in xs_:
            cv.cont(x, rh)
    # pSD opened over each island tie (pSD.d1), up to the band's outer edge
    pb0, pb1, _ = tech.kit_psd_band()
    notch = kdb.Region()
    wmin = _up(max(geo.a + 2 * geo.enc, rule("Act_d") / (2 * geo.half_act)))
    for ri, rp in enumerate(rows):
        for k in rp.ties:
            x = xs[2 * k]
            e = geo.half_act + rule("pSD_d1")
            lo, hi = geo.p_a1 - wmin - rule("pSD_d1"), max(pb1, rh)
            if ri == 1:
                lo, hi = dh - hi, dh - lo
            notch.insert(B(x - e, lo, x + e, hi))
    if not notch.is_empty():
        psd = ly.layer(*tech.layer("pSD"))
        reg = kdb.Region(cell.shapes(psd)) - notch
        cell.shapes(psd).clear()
        cell.shapes(psd).insert(reg)


def to_data(state: list[list]) -> list[list[str]]:
    """Rows of a placement as text: ``"MNA|MPA"`` (an apostrophe: that device drawn
    mirrored; ``-``: no device on that side), ``"tie NET"``, ``"gap"``."""
    out = []
    for row in state:
        r = []
        for it in row:
            if it[0] == "E":
                r.append("gap")
            elif it[0] == "T":
                r.append(f"tie {it[1]}")
            else:
                _, p, fn, fp = it
                n = p.n.name + ("'" if fn else "") if p.n else "-"
                q = p.p.name + ("'" if fp else "") if p.p else "-"
                r.append(f"{n}|{q}")
        out.append(r)
    return out


def from_data(data, ds: list[Dev], wells: dict[str, str], where: str, split: bool = False,
              alone=()) -> list[list]:
    """The inverse of :func:`to_data`, checked against the schematic's devices.
    ``split``: a gate line whose two devices no longer share a gate (a planted fault that
    exchanges gate nets) is kept, its poly cut in two (see rows._attempt); ``alone``:
    devices taken off shared gate lines (the nMOS, then the pMOS)."""
    by = {d.name: d for d in ds}
    seen: list[str] = []
    if not (isinstance(data, list) and len(data) == 2 and all(isinstance(r, list) for r in data)):
        raise PlaceError(f"{where}: 'rows' must be two lists of items")
    state = []
    for row in data:
        items = []
        for t in row:
            t = str(t).strip()
            if t == "gap":
                items.append(["E"])
            elif t.startswith("tie "):
                items.append(["T", t[4:].strip()])
            elif "|" in t:
                a, b = (x.strip() for x in t.split("|", 1))
                side = []
                for x, pm in ((a, False), (b, True)):
                    if x == "-":
                        side.append((None, False))
                        continue
                    nm, fl = x.rstrip("'"), x.endswith("'")
                    if nm not in by or by[nm].pmos != pm:
                        raise PlaceError(f"{where}: {t!r}: {nm} is no {'pMOS' if pm else 'nMOS'} of the schematic")
                    seen.append(nm)
                    side.append((by[nm], fl))
                (dn, fn), (dp, fp) = side
                if dn and dp and (dn.name in alone or dp.name in alone):
                    items.append(["P", Pair(dn.g, dn, None), fn, False])
                    items.append(["P", Pair(dp.g, None, dp), False, fp])
                    continue
                if dn and dp and ((dn.g != dp.g and not split) or dn.l != dp.l):
                    raise PlaceError(f"{where}: {t!r}: a gate line needs one gate net and length")
                if not (dn or dp):
                    raise PlaceError(f"{where}: {t!r}: no device")
                items.append(["P", Pair((dn or dp).g, dn, dp), fn, fp])
            else:
                raise PlaceError(f"{where}: {t!r}: an item is 'N|P', 'tie NET' or 'gap'")
        state.append(items)
    missing = sorted(set(by) - set(seen))
    twice = sorted({n for n in seen if seen.count(n) > 1})
    if missing or twice:
        raise PlaceError(f"{where}: devices missing {missing}, placed twice {twice}: "
                         "re-place with python -m scarpshift.layout.wells CELL")
    return state


def place_wells(cv, devs, pins: list[str], seeds=(1, 2, 3, 4, 5, 6), iters: int | None = None,
                placement=None, alone=(), init=None, T0: float = 2.0, join: bool = False,
                net_w: dict | None = None) -> dict:
    """Place and route a cell whose pMOS sit in several wells (see the module text).
    ``placement``: (rows as text, file name) of a stored placement (:func:`to_data`),
    drawn as it is; without it the rows are annealed (a minute for a dozen pairs).
    ``join``: a device's fingers joined inside the device (rows._attempt)."""
    from .rows import RouteError, _attempt, fold
    from .tiles import _um
    ds, bodies = [], {}
    for d in devs:
        pm = "pmos" in d.model
        if "_hv_" in d.model:
            raise PlaceError(f"{d.name}: thick-oxide devices in a cell of several wells are not drawn "
                             "by the row placer")
        if not pm and d.nodes[3] != "VSS":
            raise PlaceError(f"{d.name}: nMOS body {d.nodes[3]}; the row placer draws nMOS on VSS")
        nf = int(d.params.get("ng", "1"))
        ds.append(Dev(d.name, pm, d.nodes[0], d.nodes[1], d.nodes[2], nf,
                      snap(_um(d.params["w"]) / nf), snap(_um(d.params.get("l", "130n")))))
        bodies[d.name] = d.nodes[3]
    wells = well_map(ds, bodies)
    lmin = min(d.l for d in ds)
    geo = Geo(lmin)
    for d in ds:
        if d.wf < rule("Cnt_a") + 2 * rule("Cnt_c") - 1e-9:
            raise PlaceError(f"{d.name}: finger width {d.wf:.3f} um is below one contact")
        mw = (geo.p_a1 - geo.p_a0_min) if d.pmos else (geo.n_a1_max - geo.n_a0)
        if d.wf > mw + 1e-9:
            fold(d, mw)
    pairs = pairs_by_gate(ds, alone)
    if init is not None:
        init = from_data(init, ds, wells, "initial rows", alone=alone)
    n_it = iters or 1500 * len(pairs)
    errors = []
    name = cv.cell.name
    cands = []
    if placement is not None:
        data, where = placement[:2]
        fault = len(placement) > 2 and bool(placement[2])
        state = from_data(data, ds, wells, where, split=fault)
        cost, rps, lg = evaluate(state, wells, geo, lmin, geo.site, fault)
        if lg.penalty > 1e-9:
            raise PlaceError(f"{where}: not a legal placement (wells too close, an island split or "
                             f"without its one tie; penalty {lg.penalty:.2f})")
        try:
            meta = _attempt(cv, ds, rps, pins, lmin, False, "VDD", multi=(lg, wells, fault), join=join)
        except RouteError as e:
            raise PlaceError(f"{where}: does not route ({e}); re-place with python -m scarpshift.layout.wells CELL") from None
        meta["wells"] = {w: lg.islands.get(w) for w in sorted(set(wells.values()))}
        meta["placement"] = to_data(state)
        return meta
    for seed in seeds:
        state = anneal(pairs, wells, geo, lmin, seed, n_it, init=init, T0=T0, net_w=net_w)
        cost, rps, lg = evaluate(state, wells, geo, lmin, geo.site, net_w=net_w)
        cands.append((cost, seed, rps, lg, state))
    for cost, seed, rps, lg, state in sorted(cands, key=lambda c: (c[0], c[1])):
        if lg.penalty > 1e-9:
            errors.append(f"seed {seed}: no legal placement found (penalty {lg.penalty:.2f})")
            continue
        import os, time
        t0 = time.time()
        try:
            meta = _attempt(cv, ds, rps, pins, lmin, False, "VDD", multi=(lg, wells), join=join)
        except RouteError as e:
            if os.environ.get("SCARP_WELLS_DEBUG"):
                print(f"seed {seed} width {lg.width:.2f}: {e} ({time.time() - t0:.1f} s)")
            errors.append(f"seed {seed}: {e}")
            cv.ly.delete_cell(cv.cell.cell_index())
            cv.cell = cv.ly.create_cell(name)
            continue
        meta["wells"] = {w: lg.islands.get(w) for w in sorted(set(wells.values()))}
        meta["seed"] = seed
        meta["placement"] = to_data(state)
        return meta
    raise PlaceError("several wells: " + "; ".join(errors))


def main(argv=None) -> int:
    """``python -m scarpshift.layout.wells CELL [--seeds N]``: anneal the cell's rows,
    route them and store the placement in cells/CELL/placement.yaml."""
    import argparse
    import sys
    from pathlib import Path
    import yaml
    from .. import cells
    from ..cells.dense import placement_file
    from ..verify.netlist import top_subckt
    from .draw import Canvas, new_layout
    ap = argparse.ArgumentParser(prog="python -m scarpshift.layout.wells")
    ap.add_argument("cell")
    ap.add_argument("--seeds", default="1-6", help="seeds, e.g. 1-6 or 3,7")
    ap.add_argument("--from-stored", action="store_true",
                    help="re-place locally, starting from the stored rows (lower temperature)")
    ap.add_argument("--out", default=None, help="write here instead of cells/CELL/placement.yaml")
    a = ap.parse_args(argv)
    spec = cells.load(a.cell)
    sch = top_subckt(spec.cdl, spec.name)
    from ..cells.dense import SUPPLIES as SUP
    seeds = []
    for part in a.seeds.split(","):
        lo, _, hi = part.partition("-")
        seeds += list(range(int(lo), int(hi or lo) + 1))
    alone = {n for f in spec.raw.get("faults") or [] for n in f.get("swap_gates", [])}
    init = None
    if a.from_stored:
        init = (yaml.safe_load(placement_file(spec).read_text()) or {}).get("rows")
    try:
        meta = place_wells(Canvas(new_layout(), spec.name), sch.devices,
                           [p for p in sch.pins if p not in SUP], seeds=tuple(seeds), alone=alone,
                           init=init, T0=0.3 if init else 2.0,
                           join=bool(spec.raw.get("join_fingers")),
                           net_w=spec.raw.get("place_net_weights"))
    except PlaceError as e:
        print(f"{spec.folder / 'cell.yaml'}: {e}", file=sys.stderr)
        return 1
    out = Path(a.out) if a.out else placement_file(spec)
    head = (f"# {spec.name}: rows of the two-row placer (layout/wells.py), annealed with seed "
            f"{meta['seed']}; cell width {meta['width']:.2f} um.\n"
            "# Items left to right: 'nMOS|pMOS' on one gate line (' = mirrored, - = none),\n"
            "# 'tie NET' (a well island's tie), 'gap' (an empty gate slot). Row 0 is the lower row.\n"
            f"# Regenerate: python -m scarpshift.layout.wells {spec.name} --seeds {meta['seed']}\n")
    out.write_text(head + yaml.safe_dump({"rows": meta["placement"]}, default_flow_style=None, width=100))
    print(f"{out}: width {meta['width']:.2f} um, area {meta['width'] * 7.56:.1f} um^2")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
