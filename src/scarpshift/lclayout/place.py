"""Placing single-height pieces inside our double-height cells.

The double-height template (:mod:`scarpshift.layout.template`) has VSS at y = 0 and at
the top, VDD on the middle rail. A piece is drawn upright (VSS at its bottom, VDD at its
top, like a kit row): in the lower row it goes in as is; in the upper row it is mirrored
about the x axis and lifted by two row heights, so its VDD lands on the middle rail and
its VSS on the top rail. Its NWell (from the kit rows' edge to over its VDD tap) stays
inside the template's NWell either way, and its rails coincide with the template's.
"""
from __future__ import annotations

import klayout.db as kdb

from .. import tech


def row_trans(row: int, x_um: float, mirror_x: bool = False) -> kdb.Trans:
    """Transformation of a piece into row 0 (lower) or 1 (upper) at x (its left edge);
    mirror_x flips it left-right about its own width (give the width in x_um + width)."""
    if row not in (0, 1):
        raise ValueError(f"row must be 0 (lower) or 1 (upper), got {row!r}")
    x = int(round(tech.snap(x_um) / tech.DBU))
    h2 = int(round(tech.row().dh / tech.DBU))
    # Trans(rotation in quarter turns, mirror about the x axis first, dx, dy)
    if row == 0:   # as is, or x -> -x (mirror at x axis, then half a turn)
        return kdb.Trans(2, True, x, 0) if mirror_x else kdb.Trans(0, False, x, 0)
    # y -> 2H - y, or additionally x -> -x (half a turn)
    return kdb.Trans(2, False, x, h2) if mirror_x else kdb.Trans(0, True, x, h2)


def place(parent: kdb.Cell, piece: kdb.Cell, row: int, x_um: float, mirror_x: bool = False) -> kdb.CellInstArray:
    """Instantiate piece in parent's row (0 lower, 1 upper) with its left edge at x_um."""
    layout = parent.layout()
    if piece.layout() is not layout:
        raise ValueError(f"{piece.name}: the piece must be in the parent's layout (generate it there first)")
    bnd = kdb.Region(piece.begin_shapes_rec(layout.layer(*tech.layer("prBoundary.boundary")))).bbox()
    h = int(round(tech.row().height / tech.DBU))
    if bnd.bottom != 0 or bnd.top != h or bnd.left != 0:
        raise ValueError(f"{piece.name}: not a single-height piece (boundary {bnd}); only rows: 1 cells go in a row")
    t = row_trans(row, x_um + (bnd.width() * tech.DBU if mirror_x else 0), mirror_x)
    return parent.insert(kdb.CellInstArray(piece.cell_index(), t))
