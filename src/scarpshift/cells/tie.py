"""Double-height tie-high / tie-low cells.

A self-biasing pair sets two internal nodes, A (held low by an nMOS) and B (held high
by a pMOS), each pulled by exactly one device so their DC level is unique; the output
is the drain of an extra device gated by A (tie-high, pMOS) or B (tie-low, nMOS). No
gate is ever wired straight to a rail, and the output is never a rail.

Floor plan (lower row; the upper row holds only its rail tie): the *output strip*
(X) has three diffusion columns [N1 | rail | OUT] with two gates on N2; the *core
strip* (Y) of the other polarity has [rail | N2] with one gate on N1. For tie-high
X is the pMOS strip (N1=B, N2=A); for tie-low X is the nMOS strip (N1=A, N2=B).
Between the strips two poly zones hold the gate contacts: the zone next to each strip
carries the contact of that strip's gates.
"""
from __future__ import annotations

from .. import tech
from ..layout.draw import Canvas, Strip
from ..layout.template import draw_frame, sites
from ..tech import rule, snap
from . import CellError, family


def _param(spec, key, lo, hi):
    v = spec.params.get(key)
    if not isinstance(v, (int, float)) or not lo <= v <= hi:
        raise CellError(f"{spec.folder / 'cell.yaml'}: params.{key} must be a number in [{lo}, {hi}] um, got {v!r}")
    return float(v)


@family("tie")
def tie(layout, spec):
    kind = spec.params.get("output")
    if kind not in ("hi", "lo"):
        raise CellError(f"{spec.folder / 'cell.yaml'}: params.output must be 'hi' or 'lo', got {kind!r}")
    a, enc_a, enc_p = rule("Cnt_a"), rule("Cnt_c"), rule("Cnt_d")
    m1_end, m1_s = rule("M1_c1"), rule("M1_b")
    row = tech.row()
    half_tap = a / 2 + enc_a
    nw_bottom, _ = tech.kit_nwell_edge()
    min_w = a + 2 * enc_a

    # --- vertical plan (lower row), every step from a named rule
    n_y0 = snap(half_tap + rule("pSD_c1") + rule("pSD_j"))          # nFET gate clear of the tap's pSD
    wn = _param(spec, "wn", min_w, 1.0)
    n_y1 = snap(n_y0 + wn)
    lz = snap(n_y1 + rule("Cnt_e") + a / 2)                          # lower-zone contact centre
    pad = a / 2 + enc_p
    uz = snap(lz + 2 * pad + rule("Gat_b"))                          # upper-zone contact centre
    p_y0 = snap(max(uz + pad + rule("Gat_d"), uz + a / 2 + rule("Cnt_e"), nw_bottom + rule("NW_c")))
    p_top_max = row.height - half_tap - rule("pSD_d1") - rule("pSD_i")
    wp = _param(spec, "wp", min_w, p_top_max - p_y0)
    n_rail_top = lz - a / 2 - m1_end - m1_s - m1_end                  # rail contacts stay clear of zone metal
    p_rail_bot = uz + a / 2 + m1_end + m1_s + m1_end

    x0 = snap(max(rule("Act_b"), rule("Gat_b"), m1_s) / 2 + tech.rule("grid"))
    nstrip_gates, pstrip_gates = (1, 2) if kind == "hi" else (2, 1)
    nst = Strip(x0, n_y0, wn, nstrip_gates)
    pst = Strip(x0, p_y0, wp, pstrip_gates)
    X, Y = (pst, nst) if kind == "hi" else (nst, pst)
    width = sites(X.x1 + x0)

    cv = Canvas(layout, spec.name)
    draw_frame(cv, width, taps=True)
    nst.draw(cv, pmos=False)
    pst.draw(cv, pmos=True)
    # the pFET's pSD spans the whole cell width, as in the kit's cells (theirs even overhang
    # the boundary): an edge inset by pSD.b (tie-high's right side) met an overhanging
    # neighbour's pSD closer than pSD.b in the placed block
    cv.box("pSD", 0, pst.y0 - rule("pSD_i"), width, pst.y1 + rule("pSD_i"))

    zone = {nst: lz, pst: uz}                 # gate-contact zone next to each strip
    rail_y = {nst: 0.0, pst: row.height}
    rail_lim = {nst: (None, n_rail_top), pst: (p_rail_bot, None)}

    def m1_column(x, ylo, yhi):
        cv.box("Metal1", x - a / 2, ylo, x + a / 2, yhi)

    def contacts(strip, col, rail=False):
        ys = strip.contacts(cv, col, *(rail_lim[strip] if rail else (None, None)))
        return min(ys) - a / 2 - m1_end, max(ys) + a / 2 + m1_end

    def to_rail(strip, col):
        lo, hi = contacts(strip, col, rail=True)
        m1_column(strip.x_sd[col], min(lo, rail_y[strip]), max(hi, rail_y[strip]))

    def gate_poly(strip, g, far_to):
        gx0, gx1 = strip.x_g[g]
        end = rule("Gat_c")
        far = strip.y0 - end if far_to < strip.y0 else strip.y1 + end
        zy = zone[strip]
        near = zy + pad if zy > strip.y1 else zy - pad
        cv.box("GatPoly", gx0, far, gx1, near)

    def zone_contact(x, zy, px0, px1, m1_from):
        cv.box("GatPoly", px0, zy - pad, px1, zy + pad)
        cv.cont(x, zy)
        m1_column(x, min(m1_from, zy - a / 2 - m1_end), max(m1_from, zy + a / 2 + m1_end))

    # X: [N1 | rail | OUT], gates N2 joined by a bar in X's zone, contacted at column 1
    for g in range(2):
        gate_poly(X, g, far_to=rail_y[X])
    to_rail(X, 1)
    lo1, hi1 = contacts(X, 0)
    lo2, hi2 = contacts(X, 2)
    # Y: [rail | N2], gate N1 bent to a pad at column 0 in Y's zone
    gate_poly(Y, 0, far_to=rail_y[Y])
    to_rail(Y, 0)
    lo3, hi3 = contacts(Y, 1)

    c0, c1, c2 = X.x_sd
    # N1: X column 0 down/up to Y's pad at column 0
    n1_end = lo1 if zone[Y] < X.y0 else hi1
    zone_contact(c0, zone[Y], c0 - pad, Y.x_g[0][1], n1_end)
    m1_column(c0, lo1, hi1)
    # N2: Y column 1 through to X's bar contact at column 1
    n2_end = hi3 if zone[X] > Y.y1 else lo3
    zone_contact(c1, zone[X], X.x_g[0][0], X.x_g[1][1], n2_end)
    m1_column(c1, lo3, hi3)
    # output pin on X column 2
    out = "L_HI" if kind == "hi" else "L_LO"
    cv.pin(spec.ports.get("output", out), c2 - a / 2, lo2, c2 + a / 2, hi2)
    return cv.cell
