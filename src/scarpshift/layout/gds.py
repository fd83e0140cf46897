"""Write one cell's GDS from its generator."""
from __future__ import annotations

from pathlib import Path

from ..cells import CellSpec
from .draw import new_layout


def write_gds(spec: CellSpec, out: Path) -> Path:
    ly = new_layout()
    spec.generate(ly)
    out.parent.mkdir(parents=True, exist_ok=True)
    tmp = out.with_name(out.stem + ".tmp.gds")
    ly.write(str(tmp))
    tmp.replace(out)  # never leave half a file behind
    return out
