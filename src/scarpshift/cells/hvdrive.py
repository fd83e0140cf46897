"""Thick-oxide up-shifters of higher drive (``lsup_hv_2``, ``_4``): ``lsup_hv_1``'s circuit
scaled, drawn by hand-placement rules like it (the row placer folds the wide hv nMOS into
0.73 um fingers and its routing tripled the latch nodes' capacitance).

Circuit (as ``scarp_lsup_hv_1``): MNA (gate A) pulls P, MNB (gate VDD, source A) pulls Q
while A is low, cross-coupled hv pMOS MPA (gate Q) / MPB (gate P) on VDDH, hv inverter
MNO/MPO from P drives X. The drive series keeps the ratios of ``_1`` (MNB : MPB, MNA : MPA)
and scales every device with the load, so P and Q switch as fast as in ``_1`` at its load.

Floor plan (y), lower row: all hv nMOS on one line beside the VSS rail, ``nfin`` fingers of
MNB [A|VDD|Q|VDD|A...], ``nfa`` (default ``nfin``) of MNA [VSS|A|P|A|VSS...] and ``nno`` of
MNO [VSS|P|X...];
their gate bars and contacts in zone 1 under the VDD rail (MNB's bar straight up into the
rail on Metal1, MNA's to the last A column on Metal1, MNO's to P on Metal2).
Upper row: a VDDH well island (NW.b1 from the neighbours' VDD wells) holding two pMOS
strips of one height ``wp``: [VDDH|Q|P|Q|VDDH|P|Q] (gate names: MPA two fingers, MPB one)
and MPO [X|P|VDDH|P|X...]; the P gates on one poly bar in zone 2 under the strips with a
Metal1 line that also takes MPA's P column, the Q gates on a bar above the strips, then
the VDDH well tie and the strap stack. Metal2 carries Q, P and X across the VDD rail.
Every dimension is derived from rules read by :mod:`scarpshift.tech`.
"""
from __future__ import annotations

import math

from .. import tech
from ..layout.draw import Canvas, Strip
from ..layout.straps import draw_strap
from ..layout.template import sites
from ..tech import rule, snap
from . import CellError, family
from .hvshift import _Draw, _num, draw_hv_body


@family("lsup_hvx")
def lsup_hvx(layout, spec):
    where = spec.folder / "cell.yaml"

    def err(msg):
        return CellError(f"{where}: {msg}")

    nfin = int(_num(spec, "nfin", 2, 8))          # MNB fingers (even: A on both ends)
    nfa = int(_num(spec, "nfa", 2, 10, nfin))     # MNA fingers (even: VSS on both ends)
    if nfin % 2 or nfa % 2:
        raise err("params.nfin and params.nfa must be even")
    wn = snap(_num(spec, "wn", 1.0, 2.3))         # per finger
    nno = int(_num(spec, "nno", 1, 8))             # MNO fingers
    wno = snap(_num(spec, "wno", 0.5, 2.3))       # per finger
    wp = snap(_num(spec, "wp", 0.3, 1.6))         # latch pMOS fingers (MPA two, MPB one)
    wpo = snap(_num(spec, "wpo", 0.3, 1.6, wp))   # MPO fingers
    npo = int(_num(spec, "npo", 1, 8))            # MPO fingers
    npa = int(_num(spec, "npa", 2, 6, 2))         # MPA fingers (even: VDDH on both ends)
    if npa % 2:
        raise err("params.npa must be even")
    if wno > wn:
        raise err("params.wno may not exceed wn (one nMOS line)")
    ln = max(rule("Gat_a3"), rule("Gat_a4"))
    a, grid = rule("Cnt_a"), rule("grid")
    row, half_tap = tech.row(), a / 2 + rule("Cnt_c")
    nw_over = tech.kit_nwell_edge()[1]
    cnt_e = rule("Cnt_e") + a / 2
    m1b, mnb = rule("M1_b"), rule("Mn_b")
    cv = Canvas(layout, spec.name)
    d = _Draw(cv)
    hv = d.v / 2 + d.e1                           # half a Via1 pad (Metal1 and Metal2)
    pad = snap(max(rule("V1_a") + 2 * rule("V1_c1"), rule("M1_d") ** 0.5) + 0.01)
    d_v1 = 2 * hv

    # ---- vertical plan, lower row (as lsup_hv)
    tgo_y0 = snap(max(half_tap + rule("TGO_b"), math.ceil(rule("TGO_e") / 2 / grid - 1e-9) * grid))
    n_y0 = snap(max(tgo_y0 + rule("TGO_c"), half_tap + rule("pSD_c1") + rule("pSD_j1")))
    n_y1 = snap(n_y0 + wn)
    z1 = snap(n_y1 + cnt_e)
    rail_lo, rail_hi = row.height - row.rail_w / 2, row.height + row.rail_w / 2
    if z1 + d_v1 / 2 + rule("M1_e") > rail_lo + 1e-9:
        raise err(f"params.wn={wn} leaves no room under the VDD rail")
    well_y0 = snap(n_y1 + rule("NW_d1"))
    # ---- upper row: P bar (zone 2), the strips, Q bar (zone 3), tie
    z2 = snap(rail_hi + m1b + pad / 2)
    # strip Metal1 columns keep M1.b from the zone-2 Metal1 line (contacts enclosed by M1.c1)
    p_y0 = snap(max(z2 + cnt_e, z2 + pad / 2 + m1b - rule("M1_c1") + rule("Cnt_c"),
                    well_y0 + rule("NW_c1"), z2 + a / 2 + rule("Cnt_d") + rule("Gat_d")))
    p_y1 = snap(p_y0 + max(wp, wpo))             # the taller strip sets zone 3 and the tie
    z3 = snap(p_y1 + cnt_e)
    psd_top = snap(max(p_y1 + rule("pSD_i1"), z3 + a / 2 + rule("Cnt_d")))
    tap_y0 = snap(max(psd_top + rule("pSD_d1"), z3 + a / 2 + rule("Cnt_d") + rule("Gat_d"),
                      z3 + pad / 2 + m1b + rule("M1_c1") + rule("Cnt_c") - rule("Cnt_c")))
    tap_y1 = snap(tap_y0 + a + 2 * rule("Cnt_c"))
    ytap = snap((tap_y0 + tap_y1) / 2)
    tap_m1_lo = ytap - a / 2 - rule("M1_c1")
    if z3 + pad / 2 + m1b > tap_m1_lo + 1e-9:
        tap_y0 = snap(tap_y0 + (z3 + pad / 2 + m1b - tap_m1_lo))
        tap_y1 = snap(tap_y0 + a + 2 * rule("Cnt_c"))
        ytap = snap((tap_y0 + tap_y1) / 2)
    well_y1 = snap(tap_y1 + rule("NW_e1"))
    top_tap = row.dh - half_tap
    tgo_y1 = snap(max(tap_y1 + rule("TGO_a"), p_y1 + rule("TGO_c")))
    if well_y1 + rule("NW_f") > top_tap + 1e-9 or tgo_y1 + rule("TGO_b") > top_tap + 1e-9 \
            or tgo_y1 > row.dh - rule("TGO_e") / 2 + 1e-9:
        raise err(f"params.wp/wpo={max(wp, wpo)} leaves no room for the Q gate bar and the VDDH well tie; lower wp")

    # ---- horizontal plan
    edge_n = nw_over + rule("NW_d1")              # hv N+ Activ from the boundary
    edge_w = nw_over + rule("NW_b1")              # VDDH well from the boundary
    gap = rule("Act_b")

    def sw(n):
        return Strip(0, 0, 1, n, l=ln, thick=True).x1

    n_span = sw(nfin) + sw(nfa) + sw(nno) + 2 * gap
    p_span = sw(3) + gap + sw(npo)
    # the MPO strip keeps its X Metal2 line (one Via1 pad beyond its first column) Mn.b from
    # the Q riser on the latch strip's last column
    sw_gap = max(gap, snap(2 * hv + mnb - 2 * (rule("Cnt_c") + a / 2)))
    p_span = sw(npa + 1) + sw_gap + sw(npo)
    width = sites(max(2 * edge_n + n_span, 2 * (edge_w + rule("NW_c1")) + p_span))
    n1 = Strip(snap((width - n_span) / 2), n_y0, wn, nfin, l=ln, thick=True)     # MNB
    n2 = Strip(snap(n1.x1 + gap), n_y0, wn, nfa, l=ln, thick=True)               # MNA
    no = Strip(snap(n2.x1 + gap), n_y0, wno, nno, l=ln, thick=True)              # MNO
    # pMOS: the latch strip from the well's left limit, MPO right-aligned to the well's right limit
    s1 = Strip(snap(edge_w + rule("NW_c1")), p_y0, wp, npa + 1, l=ln, thick=True)  # [VDDH|Q|P|Q|VDDH..|P|Q]
    s2 = Strip(snap(width - edge_w - rule("NW_c1") - sw(npo)), p_y0, wpo, npo, l=ln, thick=True)
    if s2.x0 < s1.x1 + sw_gap - 1e-9:
        raise err("pMOS strips overlap; internal plan error")
    well = (snap(s1.x0 - rule("NW_c1")), well_y0, snap(s2.x1 + rule("NW_c1")), well_y1)

    draw_hv_body(cv, width, well, (n1, n2, no), (s1, s2), tgo_y0, tgo_y1)
    cv.box("pSD", s1.x0 - rule("pSD_c"), p_y0 - rule("pSD_i1"), s2.x1 + rule("pSD_c"), psd_top)
    # VDDH well tie (N+) across both strips
    cv.box("Activ", s1.x0, tap_y0, s2.x1, tap_y1)
    cv.cont_row(s1.x0, s2.x1, ytap, snap(a + rule("Cnt_b")))
    cv.box("Metal1", s1.x0, ytap - a / 2 - rule("M1_c1"), s2.x1, ytap + a / 2 + rule("M1_c1"))

    end = rule("Gat_c")
    zpad = a / 2 + rule("Cnt_d")

    def poly(x0, y0, x1, y1):
        cv.box("GatPoly", x0, y0, x1, y1)

    col = d.col

    def m2(x0, y0, x1, y1):
        d.m(2, min(x0, x1) - hv, min(y0, y1) - hv, max(x0, x1) + hv, max(y0, y1) + hv)

    # ================= lower row
    for s in (n1, n2, no):
        for g in s.x_g:
            poly(g[0], s.y0 - end, g[1], z1 + zpad)
        poly(s.x_g[0][0], z1 - zpad, s.x_g[-1][1], z1 + zpad)          # gate bar in zone 1
    low_hi = z1 - a / 2 - m1b                      # columns passing under zone 1 stop here
    y_lo = snap(n_y0 + rule("Cnt_c") + a / 2)      # A and P Metal2 (bottom)
    y_hi = snap(low_hi - hv - 0.02)                # Q and X Metal2 (top)
    # MNB [A|VDD|Q|VDD|A...]: gate bar contact on the first gate, Metal1 up into the VDD rail
    gx = snap(sum(n1.x_g[0]) / 2)
    d.gate_contact(gx, z1, gx, gx)
    d.m(1, gx - a / 2, z1 - a / 2 - rule("M1_c1"), gx + a / 2, row.height)
    a_cols = list(range(0, nfin + 1, 2))
    for i in a_cols:
        last = i == a_cols[-1]
        col(n1, i, hi=low_hi - rule("M1_c1"), m1_lo=y_lo - hv, m1_hi=z1 + a / 2 if last else None)
        d.via(1, n1.x_sd[i], y_lo)
    m2(n1.x_sd[0], y_lo, n1.x_sd[-1], y_lo)
    q_cols = list(range(1, nfin, 2))
    for i in q_cols:
        col(n1, i, hi=low_hi - rule("M1_c1"))
        d.via(1, n1.x_sd[i], y_hi)
    # MNA [VSS|A|P|A|VSS...]: gate bar contact on its first gate, Metal1 from the last A column
    ax = n1.x_sd[-1]
    g2x = snap(sum(n2.x_g[0]) / 2)
    d.gate_contact(g2x, z1, g2x, g2x)
    d.m(1, ax - a / 2, z1 - a / 2, g2x + a / 2 + rule("M1_c1"), z1 + a / 2)
    cv.pin("A", ax - a / 2, z1 - a / 2, g2x + a / 2 + rule("M1_c1"), z1 + a / 2)
    for i in range(0, nfa + 1, 2):
        col(n2, i, hi=low_hi - rule("M1_c1"), m1_lo=0)
    p_cols = list(range(1, nfa, 2))
    for i in p_cols:
        col(n2, i, hi=low_hi - rule("M1_c1"), m1_lo=y_lo - hv)
        d.via(1, n2.x_sd[i], y_lo)
    # MNO [VSS|P|X|P|VSS...]
    for i in range(0, nno + 1, 2):
        col(no, i, m1_lo=0, hi=low_hi - rule("M1_c1"))
    x_cols = list(range(1, nno + 1, 2))
    for i in x_cols:
        col(no, i, hi=low_hi - rule("M1_c1"), m1_hi=y_hi + hv)
        d.via(1, no.x_sd[i], y_hi)
    gno = snap(no.x_g[0][0] + zpad - 0.03)
    d.gate_contact(gno, z1, gno, gno)
    d.via(1, gno, z1)
    cv.pin("X", no.x_sd[x_cols[0]] - a / 2, no.y0 + rule("Cnt_c") - rule("M1_c1"),
           no.x_sd[x_cols[0]] + a / 2, no.y1 - rule("Cnt_c") + rule("M1_c1"))

    # ================= upper row
    # s1 columns: even VDDH, odd P, the last (npa + 1) Q; gates 0..npa-1 Q (MPA), npa P (MPB)
    # s2 columns: even X, odd VDDH; every gate P (MPO)
    for g in s1.x_g[:npa]:
        poly(g[0], p_y0 - end, g[1], z3 + zpad)
    poly(s1.x_g[0][0], z3 - zpad, s1.x_g[npa - 1][1], z3 + zpad)              # Q bar
    pg = [s1.x_g[npa]] + list(s2.x_g)
    for g in pg:
        poly(g[0], z2 - zpad, g[1], (s1.y1 if g is pg[0] else s2.y1) + end)
    poly(pg[0][0], z2 - zpad, pg[-1][1], z2 + zpad)                      # P bar
    # MPA's P column down to the P line in zone 2 (drawn with the P riser below)
    px = s1.x_sd[1]
    for i in range(1, npa, 2):
        col(s1, i, m1_lo=z2 - hv)
    # VDDH columns up to the tie
    for i in range(0, npa + 1, 2):
        col(s1, i, m1_hi=ytap)
    for i in range(1, npo + 1, 2):
        col(s2, i, m1_hi=ytap)
    # Q: s1 column 3 and the Q bar's contact over column 1, joined on Metal2 at zone 3
    qx = s1.x_sd[npa + 1]
    col(s1, npa + 1)
    yq_up = snap(p_y0 + wp / 2)
    d.via(1, qx, yq_up)
    d.gate_contact(px, z3, px, px)
    d.via(1, px, z3)
    m2(px, z3, qx, z3)
    # X: s2's X columns on Metal2 low in the strip
    xo = [i for i in range(0, npo + 1, 2)]
    yx_up = snap(max(p_y0 + rule("Cnt_c") + a / 2, z2 + 2 * hv + mnb))   # clear of the P riser's pad
    for i in xo:
        col(s2, i, m1_hi=yx_up + hv)
        d.via(1, s2.x_sd[i], yx_up)
    m2(s2.x_sd[xo[0]], yx_up, s2.x_sd[xo[-1]], yx_up)

    # ================= across the VDD rail on Metal2
    # Q riser at qx: from the lower row's Q line (y_hi) up to zone 3
    m2(n1.x_sd[q_cols[0]], y_hi, qx, y_hi)
    m2(qx, y_hi, qx, z3)
    # P riser: right of the Q riser, on a P column of MNA if one is there; lands on the P line
    p_x = snap(qx + 2 * hv + mnb)
    p_lim = snap(pg[-1][1] - zpad)
    cand = [n2.x_sd[i] for i in p_cols if p_x - 1e-9 <= n2.x_sd[i] <= p_lim + 1e-9]
    p_x = cand[0] if cand else p_x
    if p_x > p_lim + 1e-9:
        raise err("no room for the P riser between the Q riser and the P bar; internal plan error")
    m2(min(p_x, n2.x_sd[p_cols[0]]), y_lo, max(p_x, n2.x_sd[p_cols[-1]]), y_lo)
    m2(p_x, y_lo, p_x, z2)
    d.via(1, p_x, z2)
    # the P line: MPA's P column, MPB's gate and the riser; the poly bar carries P on to MPO
    gb = snap(sum(pg[0]) / 2)
    d.gate_contact(gb, z2, gb, gb)
    d.gate_contact(p_x, z2, p_x, p_x)
    d.m(1, px - hv, z2 - hv, p_x + hv, z2 + hv)
    m2(p_x, z1, gno, z1)                           # P to MNO's gate bar
    # X riser: the last X column of MPO, from the lower row's X line
    xr = s2.x_sd[xo[-1]]
    xr = max(xr, snap(gno + 2 * hv + mnb), snap(p_x + 2 * hv + mnb))
    if xr > s2.x_sd[xo[-1]] + 1e-9:
        m2(s2.x_sd[xo[-1]], yx_up, xr, yx_up)
    m2(min(xr, no.x_sd[x_cols[0]]), y_hi, max(xr, no.x_sd[x_cols[-1]]), y_hi)
    m2(xr, y_hi, xr, yx_up)
    if xr > width - hv - mnb / 2 + 1e-9:
        raise err("X riser leaves the cell; internal plan error")
    cv.label("Metal2.text", "P", p_x, y_lo)
    cv.label("Metal2.text", "Q", qx, y_hi)

    # VDDH: via stack on the tie (between s1's VDDH columns), both strap bands
    vx = s1.x_sd[0]
    big = snap(max(d.v + 2 * d.en, rule("Mn_d") ** 0.5 + grid))
    for n in (1, 2):
        d.via(n, vx, ytap, pad_lo=None if n == 1 else big, pad_hi=big)
    draw_strap(cv, "VDDH", width, vx, ytap)
    return cv.cell
