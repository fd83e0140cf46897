"""Write GDS: one cell's from its generator, or any layout trimmed to one top cell."""
from __future__ import annotations

from pathlib import Path

import klayout.db as kdb

from ..cells import CellSpec
from .draw import new_layout


def save_top(ly: kdb.Layout, top: kdb.Cell, out: Path) -> Path:
    """Keep only ``top`` and what it calls, then write atomically (never half a file)."""
    keep = set(top.called_cells()) | {top.cell_index()}
    for ci in [c.cell_index() for c in ly.each_cell() if c.cell_index() not in keep]:
        ly.delete_cell(ci)
    out.parent.mkdir(parents=True, exist_ok=True)
    tmp = out.with_name(out.stem + ".tmp.gds")
    opt = kdb.SaveLayoutOptions()
    opt.format = "GDS2"
    # no wall-clock time in the GDS header: two builds of the same source are byte-identical
    opt.gds2_write_timestamps = False
    ly.write(str(tmp), opt)
    tmp.replace(out)
    return out


def write_gds(spec: CellSpec, out: Path) -> Path:
    ly = new_layout()
    return save_top(ly, spec.generate(ly), out)
