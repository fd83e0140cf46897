"""The abutment array: our double-height cells in a row, with kit cells in the
single-height rows above and below and stacked between ours, stepped by prBoundary."""
from __future__ import annotations

from pathlib import Path

import klayout.db as kdb
import yaml

from .. import cells, tech
from ..layout.draw import new_layout
from ..layout.gds import save_top

ORIENT = {"R0": kdb.Trans.R0, "MX": kdb.Trans.M0, "MY": kdb.Trans.M90, "R180": kdb.Trans.R180}


class ArrayError(ValueError):
    pass


def _boundary(cell: kdb.Cell, ly: kdb.Layout) -> kdb.Box:
    li = ly.layer(*tech.layer("prBoundary.boundary"))
    b = kdb.Region(cell.begin_shapes_rec(li)).bbox()
    if b.empty():
        raise ArrayError(f"cell {cell.name} has no prBoundary; cannot step it")
    return b


def _place(top: kdb.Cell, cell: kdb.Cell, b: kdb.Box, orient: str, x: int, y: int) -> None:
    """Put the cell's boundary at [x, x+w] x [y, y+h] in the given orientation."""
    t = kdb.Trans(ORIENT[orient])
    bb = b.transformed(t)
    top.insert(kdb.CellInstArray(cell.cell_index(), kdb.Trans(x - bb.left, y - bb.bottom) * t))


def build(case: Path, out: Path, top_name: str = "scarp_abut") -> Path:
    try:
        plan = yaml.safe_load(Path(case).read_text())
        middle, below, above = plan["middle"], plan["below"], plan["above"]
    except (OSError, yaml.YAMLError, KeyError, TypeError) as e:
        raise ArrayError(f"{case}: not an abutment plan ({e}); it needs below/middle/above lists") from None
    ly = new_layout()
    ly.read(str(tech.kit_file(tech.STD_GDS)))
    top = ly.create_cell(top_name)
    ours: dict[str, kdb.Cell] = {}

    def get(name: str) -> kdb.Cell:
        if name.startswith("scarp_"):
            if name not in ours:
                ours[name] = cells.load(name).generate(ly)
            return ours[name]
        c = ly.cell(name)
        if c is None:
            raise ArrayError(f"{case}: no kit cell {name} in {tech.kit_file(tech.STD_GDS)}")
        return c

    row_h = int(round(tech.row().height / tech.DBU))
    x = 0
    for item in middle:
        if isinstance(item, dict) and "kit_pair" in item:
            lo, hi = (get(n) for n in item["kit_pair"])
            blo, bhi = _boundary(lo, ly), _boundary(hi, ly)
            _place(top, lo, blo, "R0", x, 0)
            _place(top, hi, bhi, "MX", x, row_h)
            w_lo, w_hi = blo.width(), bhi.width()
            # square the pair off with kit fillers so the row stays flush
            fill = get("sg13g2_fill_1")
            bf = _boundary(fill, ly)
            for (w, y, o) in ((w_lo, 0, "R0"), (w_hi, row_h, "MX")):
                xx = x + w
                while xx < x + max(w_lo, w_hi):
                    _place(top, fill, bf, o, xx, y)
                    xx += bf.width()
            x += max(w_lo, w_hi)
            continue
        name, orient = (item, "R0") if isinstance(item, str) else (item[0], item[1])
        if orient not in ORIENT:
            raise ArrayError(f"{case}: orientation {orient} of {name}; use one of {', '.join(ORIENT)}")
        c = get(name)
        b = _boundary(c, ly)
        _place(top, c, b, orient, x, 0)
        x += b.width()
    width = x
    for names, y, orient in ((below, 0, "MX"), (above, 2 * row_h, "R0")):
        xx = 0
        for n in names:
            c = get(n)
            b = _boundary(c, ly)
            if xx + b.width() > width:
                break
            _place(top, c, b, orient, xx, y - (row_h if orient == "MX" else 0))
            xx += b.width()
        fill = get("sg13g2_fill_1")
        bf = _boundary(fill, ly)
        while xx < width:
            _place(top, fill, bf, orient, xx, y - (row_h if orient == "MX" else 0))
            xx += bf.width()
    return save_top(ly, top, out)
