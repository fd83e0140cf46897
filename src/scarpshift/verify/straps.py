"""Geometric check of a cell against the library's Metal5 strap plan (tech.strap_plan).

For every strap net the cell labels on Metal5: both of the net's bands must be covered by
Metal5 across the whole cell width (pin shape and text inside the band), and the two bands
must be joined inside the cell (Metal5 - Via4 - Metal4 - Via4 - Metal5, one Metal4 shape
meeting a Via4 in each band). A band of a net the cell does not use must hold no Metal5.
Returns a list of problems (empty: the cell follows the plan).
"""
from __future__ import annotations

import klayout.db as kdb

from .. import tech


def check(layout: kdb.Layout, cell: kdb.Cell) -> list[str]:
    def region(name: str) -> kdb.Region:
        return kdb.Region(cell.begin_shapes_rec(layout.layer(*tech.layer(name)))).merged()

    dbu = layout.dbu
    bound = region("prBoundary.boundary").bbox()
    if bound.empty():
        return [f"{cell.name}: no prBoundary"]
    m5, m5pin, m4, v4 = region("Metal5"), region("Metal5.pin"), region("Metal4"), region("Via4")
    labels = {}
    for s in cell.shapes(layout.layer(*tech.layer("Metal5.text"))).each():
        if s.is_text():
            labels.setdefault(s.text.string, []).append(s.text.trans.disp.y * dbu)
    problems = []
    for net, bands in tech.strap_plan().items():
        boxes = [kdb.Box(bound.left, round(y0 / dbu), bound.right, round(y1 / dbu)) for y0, y1 in bands]
        if net not in labels:
            for b in boxes:
                if not (m5 & kdb.Region(b)).is_empty():
                    problems.append(f"{cell.name}: Metal5 in the {net} band {b.bottom * dbu:.2f}-{b.top * dbu:.2f} "
                                    f"of a cell that does not use {net}")
            continue
        for b in boxes:
            band = f"{net} band {b.bottom * dbu:.2f}-{b.top * dbu:.2f}"
            if not (kdb.Region(b) - m5).is_empty() or not (kdb.Region(b) - m5pin).is_empty():
                problems.append(f"{cell.name}: {band} not covered by Metal5 pin across the cell")
            if not any(b.bottom * dbu <= y <= b.top * dbu for y in labels[net]):
                problems.append(f"{cell.name}: {band} has no {net} text")
        # joined: one Metal4 polygon touching a Via4 inside each band
        vias = [v4 & kdb.Region(b) & m5 for b in boxes]
        joined = any(all(not (kdb.Region(p) & v).is_empty() for v in vias) for p in m4.each())
        if not joined:
            problems.append(f"{cell.name}: the two {net} bands are not joined inside the cell (Via4-Metal4-Via4)")
    return problems
