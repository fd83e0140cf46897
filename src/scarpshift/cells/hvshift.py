"""Thick-oxide (3.3 V) level shifters on the double-height site.

``lsup_hv``: a 1.2 -> 3.3 V up-shifter. A cross-coupled hv pMOS latch (MPA, MPB) on
VDDH, pulled down on the P side by MNA (gate A) and on the Q side by MNB, whose gate is
VDD and whose source is A itself: with A low, MNB pulls Q low; with A high it is off.
This needs no 1.2 V inverter, hence no VDD NWell in the cell; the only NWell is the
VDDH well, isolated from the kit rows' VDD wells. An hv inverter (MNO/MPO) drives X
from P. VDDH arrives on both Metal5 bands of the library's strap plan.

Floor plan (x): the VDDH well keeps NW.b1 from the neighbours' VDD well (which
overhangs our boundary by the kit's overhang), hv N+ Activ keeps NW.d1 from it.
Floor plan (y): hv nMOS strips in the lower row, MNB and MNA two fingers each with the
latch nodes in the middle column, [A|VDD|Q|VDD|A] [VSS|A|P|A|VSS] [VSS|P|X] (A joined
on Metal2 along the bottom); both gates of a pair joined by a poly bar with one contact
(zone 1) under the VDD rail; VDDH well above the rail with the latch strip
[Q|P|VDDH|Q|P] (MPA, the right gate, may be wider than MPB: its Activ grows downwards
right of the zone-2 P gate pad) and above it the output pMOS [X|P|VDDH] on the latch's
left two columns (same P gate poly), then the VDDH well tie. Metal2 carries P, Q and X
across the VDD rail.

Sizing (extracted, tt, 10 fF): the slow edge was X falling, i.e. P rising through MPA
against P's load; a wide MPA needs a strong MNA (contention, ss 1.08 V / -40 C) and a
narrow MPB lets MNB pull Q down fast.
"""
from __future__ import annotations

import math

from .. import tech
from ..layout.draw import Canvas, Strip
from ..layout.straps import draw_strap
from ..layout.template import draw_frame, sites
from ..tech import rule, snap
from . import CellError, family


def _num(spec, key, lo, hi, default=None):
    v = spec.params.get(key, default)
    if isinstance(v, bool) or not isinstance(v, (int, float)) or not lo <= v <= hi:
        raise CellError(f"{spec.folder / 'cell.yaml'}: params.{key} must be a number in [{lo}, {hi}], got {v!r}")
    return v


def draw_hv_body(cv: Canvas, width: float, well: tuple, nstrips: tuple, pstrips: tuple,
                 tgo_y0: float, tgo_y1: float) -> None:
    """The frame with VSS rail ties only (these cells have no VDD NWell: the VDD rail carries
    no tap), the VDDH well in place of the frame's, one ThickGateOx over every strip, and the
    hv nMOS and pMOS strips."""
    draw_frame(cv, width, taps="VSS")
    cv.cell.shapes(cv.li("NWell")).clear()
    cv.box("NWell", *well)
    xs = [s.x0 for s in nstrips + pstrips] + [s.x1 for s in nstrips + pstrips]
    cv.box("ThickGateOx", min(xs) - rule("TGO_c"), tgo_y0, max(xs) + rule("TGO_c"), tgo_y1)
    for s in nstrips:
        s.draw(cv, pmos=False)
    for s in pstrips:
        s.draw(cv, pmos=True)


class _Draw:
    def __init__(self, cv: Canvas):
        self.cv = cv
        self.a = rule("Cnt_a")
        self.v = rule("V1_a")
        # Metal1 endcap over Via1 on all sides, grown so a lone pad meets M1.d
        self.e1 = snap(max(rule("V1_c1"), (rule("M1_d") ** 0.5 - rule("V1_a")) / 2 + 0.005))
        self.en = rule("Vn_c1")   # Metal(n) endcap over Via(n)

    def m(self, n: int, x0, y0, x1, y1):
        self.cv.box(f"Metal{n}", x0, y0, x1, y1)

    def via(self, n: int, x, y, pad_lo=None, pad_hi=None):
        """Via n (1..4) at (x, y) with square pads on Metal n and n+1."""
        h = self.v / 2
        self.cv.box(f"Via{n}", x - h, y - h, x + h, y + h)
        for k, p in ((n, pad_lo), (n + 1, pad_hi)):
            e = h + (self.e1 if k == 1 else self.en) if p is None else p / 2
            if e > 0:
                self.m(k, x - e, y - e, x + e, y + e)

    def col(self, strip, i, lo=None, hi=None, m1_lo=None, m1_hi=None):
        """Contacts on diffusion column i of a strip (between lo and hi) under one Metal1
        stripe, stretched down to m1_lo / up to m1_hi if given; the contacts' y."""
        a = self.a
        ys = strip.contacts(self.cv, i, lo, hi)
        y0 = min(ys) - a / 2 - rule("M1_c1")
        y1 = max(ys) + a / 2 + rule("M1_c1")
        y0 = y0 if m1_lo is None else min(y0, m1_lo)
        y1 = y1 if m1_hi is None else max(y1, m1_hi)
        self.m(1, strip.x_sd[i] - a / 2, y0, strip.x_sd[i] + a / 2, y1)
        return ys

    def gate_contact(self, x, y, px0, px1):
        """Contact on a poly pad spanning px0..px1 (and the contact), Metal1 over it."""
        a, ep = self.a / 2, rule("Cnt_d")
        self.cv.box("GatPoly", min(px0, x - a - ep), y - a - ep, max(px1, x + a + ep), y + a + ep)
        self.cv.cont(x, y)


@family("lsup_hv")
def lsup_hv(layout, spec):
    d_v1 = rule("V1_a") + 2 * snap(max(rule("V1_c1"), (rule("M1_d") ** 0.5 - rule("V1_a")) / 2 + 0.005))
    wn = snap(_num(spec, "wn", 1.0, 2.3))         # MNA, MNB: per finger (two fingers each)
    wp = snap(_num(spec, "wp", 0.3, 0.3))         # MPB (one contact high)
    wpa = snap(_num(spec, "wpa", 0.3, 0.6, 0.3))  # MPA: the latch strip grows downwards on its side
    wno = snap(_num(spec, "wno", 0.5, 1.5))       # output nMOS, per finger
    wpo = snap(_num(spec, "wpo", 0.3, 0.6))       # output pMOS, per finger
    nf = int(_num(spec, "fingers", 1, 4, 1))      # output fingers
    if nf != 1:
        raise CellError(f"{spec.folder / 'cell.yaml'}: params.fingers > 1 not drawn yet; use 1")
    ln = max(rule("Gat_a3"), rule("Gat_a4"))      # one hv gate length for both types
    a, grid = rule("Cnt_a"), rule("grid")
    row, half_tap = tech.row(), rule("Cnt_a") / 2 + rule("Cnt_c")
    nw_over = tech.kit_nwell_edge()[1]
    cnt_e = rule("Cnt_e") + a / 2                 # contact centre on poly from Activ
    m1b, mnb = rule("M1_b"), rule("Mn_b")
    pad1 = a / 2 + rule("M1_c1")

    # ---- vertical plan
    # clear of the VSS rail tap, and half of TGO.e inside the cell's edge: two cells mirrored
    # about a shared rail keep TGO.e between their ThickGateOx (seen in the test die: 0.84 um)
    tgo_y0 = snap(max(half_tap + rule("TGO_b"), math.ceil(rule("TGO_e") / 2 / rule("grid") - 1e-9) * rule("grid")))
    n_y0 = snap(max(tgo_y0 + rule("TGO_c"), half_tap + rule("pSD_c1") + rule("pSD_j1")))
    n_y1 = snap(n_y0 + wn)
    z1 = snap(n_y1 + cnt_e)                                         # zone 1 contact centre
    rail_lo, rail_hi = row.height - row.rail_w / 2, row.height + row.rail_w / 2
    if z1 + d_v1 / 2 + rule("M1_e") > rail_lo + 1e-9:   # via pads in zone 1 vs the wide rail
        raise CellError(f"{spec.folder / 'cell.yaml'}: params.wn={wn} leaves no room under the VDD rail")
    well_y0 = snap(n_y1 + rule("NW_d1"))
    pad_big1 = snap(max(rule("V1_a") + 2 * rule("V1_c1"), rule("M1_d") ** 0.5) + 0.01)  # lone Metal1 pad
    z2 = snap(rail_hi + m1b + pad_big1 / 2)                         # P gate contact under the latch
    # the VDDH column's Metal1 over the latch keeps M1.b from the zone-2 pad
    px_y0 = snap(max(z2 + cnt_e, z2 + pad_big1 / 2 + m1b - wp / 2 + a / 2 + rule("M1_c1"),
                     well_y0 + rule("NW_c1")))
    px_y1 = snap(px_y0 + wp)
    po_y0 = snap(px_y1 + rule("Gat_c") + rule("Gat_d"))             # clear of the Q gate's end cap
    po_y1 = snap(po_y0 + wpo)
    z3 = snap(px_y1 + cnt_e)                                        # Q gate contact, right of the output pMOS
    psd_top = snap(po_y1 + rule("pSD_i1"))
    tap_y0 = snap(psd_top + rule("pSD_d1"))
    tap_y1 = snap(tap_y0 + a + 2 * rule("Cnt_c"))
    well_y1 = snap(tap_y1 + rule("NW_e1"))
    top_tap = row.dh - half_tap
    if well_y1 + rule("NW_f") > top_tap + 1e-9:
        raise CellError(f"{spec.folder / 'cell.yaml'}: params.wpo={wpo} leaves no room for the VDDH well tie")
    tgo_y1 = snap(max(tap_y1 + rule("TGO_a"), po_y1 + rule("TGO_c")))
    if tgo_y1 + rule("TGO_b") > top_tap + 1e-9 or tgo_y1 > row.dh - rule("TGO_e") / 2 + 1e-9:
        raise CellError(f"{spec.folder / 'cell.yaml'}: ThickGateOx reaches the top rail tap; lower wpo")

    # ---- horizontal plan
    edge_n = nw_over + rule("NW_d1")              # hv N+ Activ from the boundary
    edge_w = nw_over + rule("NW_b1")              # VDDH well from the boundary
    s1w = Strip(0, 0, 1, 1, l=ln, thick=True).x1  # width of a one-gate hv strip
    s2w = Strip(0, 0, 1, 2, l=ln, thick=True).x1
    gap = rule("Act_b")                           # between nMOS strips
    n_span = 2 * s2w + s1w + 2 * gap
    well_w = snap(s2w + 2 * rule("NW_c1"))
    width = sites(max(2 * edge_n + n_span, 2 * edge_w + well_w))
    px_x0 = snap((width - s2w) / 2)
    px = Strip(px_x0, px_y0, wp, 2, l=ln, thick=True)
    # MNB [A | VDD | Q | VDD | A]; the nMOS row ends at the right edge's NW.d1 limit
    n1 = Strip(snap(width - edge_n - n_span), n_y0, wn, 2, l=ln, thick=True)
    n2 = Strip(snap(n1.x1 + gap), n_y0, wn, 2, l=ln, thick=True)      # MNA [VSS | A | P | A | VSS]
    no = Strip(snap(n2.x1 + gap), n_y0, wno, 1, l=ln, thick=True)     # [VSS | P | X]
    if no.x1 > width - edge_n + 1e-9 or n1.x0 < edge_n - 1e-9:
        raise CellError(f"{spec.folder / 'cell.yaml'}: nMOS strips do not fit; internal plan error")
    po = Strip(px.x0, po_y0, wpo, 1, l=ln, thick=True)                # [X | P | VDDH]
    well = (snap(px.x0 - rule("NW_c1")), well_y0, snap(px.x1 + rule("NW_c1")), well_y1)
    if well[0] < edge_w - 1e-9 or well[2] > width - edge_w + 1e-9:
        raise CellError(f"{spec.folder / 'cell.yaml'}: VDDH well too close to the cell edge")

    # MPA (gate Q, right gate of the latch strip) wider than MPB: its Activ grows downwards
    # right of MPB's P gate pad (zone 2), clear of that pad by Gat.d
    ext_y0 = snap(px_y0 - (wpa - wp))
    if ext_y0 < well_y0 + rule("NW_c1") - 1e-9:
        raise CellError(f"{spec.folder / 'cell.yaml'}: params.wpa={wpa} leaves the VDDH well")
    cv = Canvas(layout, spec.name)
    draw_hv_body(cv, width, well, (n1, n2, no), (px, po), tgo_y0, tgo_y1)
    # pSD over both pMOS strips as one box
    cv.box("pSD", px.x0 - rule("pSD_c"), ext_y0 - rule("pSD_i1"), px.x1 + rule("pSD_c"), psd_top)
    # VDDH well tie (N+, no pSD) across the latch width
    cv.box("Activ", px.x0, tap_y0, px.x1, tap_y1)
    ytap = snap((tap_y0 + tap_y1) / 2)
    tx0 = snap(px.x_sd[1] - a / 2 - rule("M1_c1"))   # tie contacts right of the X column only
    cv.cont_row(tx0, px.x1, ytap, snap(a + rule("Cnt_b")))
    cv.box("Metal1", tx0, ytap - a / 2, px.x1, ytap + a / 2)

    d = _Draw(cv)
    end = rule("Gat_c")
    hv = d.v / 2 + d.e1                           # half a Via1 pad

    def poly(g, y0, y1):
        cv.box("GatPoly", g[0], y0, g[1], y1)

    col = d.col

    # -- nMOS: n1 [A | VDD | Q | VDD | A] (MNB), n2 [VSS | A | P | A | VSS] (MNA), no [VSS | P | X]
    # Q and P sit in the middle columns (one drain column each, half the junction per width).
    zpad = a / 2 + rule("Cnt_d")
    for s in (n1, n2):
        for g in s.x_g:
            poly(g, s.y0 - end, z1 + zpad)
    poly(no.x_g[0], no.y0 - end, z1 + zpad)
    z1_m1_lo = z1 - a / 2                         # zone-1 Metal1 has its end caps along x
    low_hi = z1_m1_lo - m1b                       # columns passing under zone 1 stop here
    # Q: n1 column 1, to Metal2
    col(n1, 1, hi=low_hi - rule("M1_c1"))
    qn_x, q_x = n1.x_sd[1], px.x_sd[0]
    yq_lo = snap(low_hi - hv - 0.02)
    d.via(1, qn_x, yq_lo)
    d.m(2, min(qn_x, q_x) - hv, yq_lo - hv, max(qn_x, q_x) + hv, yq_lo + hv)   # over to the latch's Q column
    # VDD gates of MNB: one poly bar over both gates in zone 1, contact on the left gate,
    # Metal1 straight up into the VDD rail
    gx = snap(sum(n1.x_g[0]) / 2)
    d.gate_contact(gx, z1, n1.x_g[0][0], n1.x_g[1][1])
    d.m(1, gx - a / 2, z1 - a / 2 - rule("M1_c1"), gx + a / 2, row.height)
    # A: n1 columns 0 and 2 joined on Metal2 at the bottom; column 2 up into zone 1, across
    # to the contact on MNA's poly bar (both gates)
    y_a = snap(n_y0 + rule("Cnt_c") + a / 2)
    for i in (0, 2):
        col(n1, i, hi=low_hi - rule("M1_c1"), m1_lo=y_a - hv,
            m1_hi=z1 + a / 2 if i == 2 else None)
        d.via(1, n1.x_sd[i], y_a)
    d.m(2, n1.x_sd[0] - hv, y_a - hv, n1.x_sd[2] + hv, y_a + hv)
    ax = n1.x_sd[2]
    g2x = snap(sum(n2.x_g[0]) / 2)
    d.gate_contact(g2x, z1, n2.x_g[0][0], n2.x_g[1][1])
    d.m(1, ax - a / 2, z1 - a / 2, g2x + a / 2 + rule("M1_c1"), z1 + a / 2)
    cv.pin("A", ax - a / 2, z1 - a / 2, g2x + a / 2 + rule("M1_c1"), z1 + a / 2)
    # VSS: n2 columns 0 and 2 and no column 0 down to the rail
    col(n2, 0, hi=low_hi - rule("M1_c1"), m1_lo=0)
    col(n2, 2, hi=low_hi - rule("M1_c1"), m1_lo=0)
    col(no, 0, m1_lo=0)
    # P: n2 column 1 to Metal2, up across the rail
    col(n2, 1, hi=low_hi - rule("M1_c1"))
    p_x = n2.x_sd[1]
    yp_lo = yq_lo
    d.via(1, p_x, yp_lo)
    # internal nets named, so extracted netlists keep the schematic's names (P, Q)
    cv.label("Metal2.text", "P", p_x, yp_lo)
    cv.label("Metal2.text", "Q", q_x, yq_lo)
    # output nMOS gate (P): contact in zone 1 on the left part of its gate
    gno = snap(no.x_g[0][0] + zpad - 0.03)        # clear of the X Metal2 (Mn.b)
    d.gate_contact(gno, z1, *no.x_g[0])
    d.via(1, gno, z1, pad_lo=None)
    d.m(2, p_x - hv, z1 - hv, gno + hv, z1 + hv)
    # X: no column 1 to Metal2, up the right side
    ysx = col(no, 1)
    x_x = no.x_sd[1]
    yx_lo = snap(min(ysx) + hv)
    d.via(1, x_x, yx_lo)
    cv.pin("X", x_x - a / 2, min(ysx) - a / 2 - rule("M1_c1"), x_x + a / 2, max(ysx) + a / 2 + rule("M1_c1"))

    # -- pMOS: px [Q | P | VDDH | Q | P], po [X | P | VDDH] under the same P gate
    g0, g1 = px.x_g
    poly(g0, z2 - zpad, po.y1 + end)              # P gate of MPB and MPO, pad below in zone 2
    poly(g1, ext_y0 - end, px.y1 + end)           # Q gate of MPA
    # P gate contact (zone 2), right part of the gate
    c0 = snap(g0[1] - zpad + 0.03)                # clear of the Q Metal2 (Mn.b)
    d.gate_contact(c0, z2, *g0)
    d.via(1, c0, z2, pad_lo=pad_big1)
    if ext_y0 < px.y0:
        ext_x0 = snap(max(c0 + a / 2 + rule("Cnt_d"), g0[1]) + rule("Gat_d"))
        cv.box("Activ", ext_x0, ext_y0, px.x1, px.y0)
    # Q gate contact (zone 3), above the latch, right of the output pMOS
    c1 = snap(max(g1[0] + zpad, po.x1 + rule("Gat_d") + zpad))
    cv.box("GatPoly", g1[0], px.y1, g1[1], z3 - zpad)
    d.gate_contact(c1, z3, c1, c1)
    d.via(1, c1, z3, pad_lo=0)                    # narrow Metal1 (V1.c on the sides), tall for M1.d
    wq = d.v + 2 * rule("V1_c")
    d.m(1, c1 - wq / 2, z3 - d.v / 2 - rule("V1_c1"), c1 + wq / 2, z3 - d.v / 2 - rule("V1_c1") + snap(rule("M1_d") / wq + 0.01))
    # VDDH: px column 1 and po column 1 up to the tie
    col(px, 1, m1_hi=ytap)
    col(po, 1, m1_hi=ytap)
    # P: px column 2 down to the zone-2 Metal2
    ys2 = cv.cont_column(px.x_sd[2], ext_y0 + rule("Cnt_c"), px.y1 - rule("Cnt_c"))   # down into MPA's extension
    d.m(1, px.x_sd[2] - a / 2, min(min(ys2) - a / 2 - rule("M1_c1"), z2 - hv),
        px.x_sd[2] + a / 2, max(ys2) + a / 2 + rule("M1_c1"))
    d.via(1, px.x_sd[2], z2)
    d.m(2, c0 - hv, z2 - hv, p_x + hv, z2 + hv)
    d.m(2, p_x - hv, yp_lo - hv, p_x + hv, z2 + hv)
    # Q: px column 0 via, Metal2 down to n1 and across to the Q gate contact
    col(px, 0)
    yq_hi = snap(px.y0 + wp / 2)
    d.via(1, q_x, yq_hi)
    d.m(2, q_x - hv, yq_lo - hv, q_x + hv, z3 + hv)
    d.m(2, q_x - hv, z3 - hv, c1 + hv, z3 + hv)
    # X: po column 0 via, Metal2 across and down the right side
    ysxo = po.contacts(cv, 0)
    yxo = snap(max(max(ysxo), z3 + 2 * hv + mnb))
    d.m(1, po.x_sd[0] - a / 2, min(ysxo) - a / 2 - rule("M1_c1"), po.x_sd[0] + a / 2, max(ysxo) + a / 2 + rule("M1_c1"))
    d.via(1, po.x_sd[0], yxo)
    d.m(2, po.x_sd[0] - hv, yxo - hv, x_x + hv, yxo + hv)
    d.m(2, x_x - hv, yx_lo - hv, x_x + hv, yxo + hv)
    # VDDH: via stack on the tie up to Metal3, then both bands of the library's strap plan
    vx = snap((px.x_sd[1] + px.x_sd[2]) / 2)
    big = snap(max(d.v + 2 * d.en, (rule("Mn_d")) ** 0.5 + grid))
    for n in (1, 2):
        d.via(n, vx, ytap, pad_lo=None if n == 1 else big, pad_hi=big)
    draw_strap(cv, "VDDH", width, vx, ytap)
    return cv.cell


