"""Kit-equality XOR: none of our cells may equal a cell of the kit's libraries.

For each of our built cells, every cell of the kit's ``sg13g2_stdcell`` and ``sg13g2_io``
GDS whose boundary has the same size (in any of the eight orientations) is transformed,
(for a double-height cell also each of its two rows alone against the kit's row cells)
aligned on our boundary's lower-left corner and XORed with ours on Activ, GatPoly and
Metal1, both clipped to the boundary (rails straddle it). A pair is *equal* when all three XORs are empty. The closest pair (least XOR area
relative to the two cells' area on those layers) is reported per cell.
"""
from __future__ import annotations

import functools
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from .. import tech

KIT_GDS = ("libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds", "libs.ref/sg13g2_io/gds/sg13g2_io.gds")
LAYERS = ("Activ", "GatPoly", "Metal1")
ORIENTS = [(r, m) for m in (False, True) for r in range(4)]


@dataclass
class XorResult:
    cell: str
    compared: int                   # kit cell x orientation pairs of the same size
    equal: list[str]                # kit cells (with orientation) equal on all layers
    closest: str = ""               # kit cell and orientation of the least XOR
    xor_um2: float = 0.0            # XOR area of the closest pair (sum over layers)
    ratio: float = 0.0              # that XOR area / (area of both cells on the layers)


def _boundary(ly: kdb.Layout, c: kdb.Cell) -> kdb.Box:
    b = kdb.Region(c.begin_shapes_rec(ly.layer(*tech.layer("prBoundary.boundary")))).bbox()
    return b if not b.empty() else c.bbox()


def _regions(ly: kdb.Layout, c: kdb.Cell) -> dict[str, kdb.Region]:
    return {n: kdb.Region(c.begin_shapes_rec(ly.layer(*tech.layer(n)))).merged() for n in LAYERS}


@functools.lru_cache(maxsize=None)
def kit_cells() -> tuple:
    """(library:cell, boundary box, regions) of every kit cell with shapes on the layers."""
    out = []
    for rel in KIT_GDS:
        ly = kdb.Layout()
        ly.read(str(tech.kit_file(rel)))
        lib = Path(rel).stem
        for c in ly.each_cell():
            regs = _regions(ly, c)
            if all(r.is_empty() for r in regs.values()):
                continue
            out.append((f"{lib}:{c.name}", _boundary(ly, c), regs))
    return tuple(out)


def compare(gds: Path, top: str, kit=None) -> XorResult:
    ly = kdb.Layout()
    ly.read(str(gds))
    c = ly.cell(top)
    if c is None:
        raise ValueError(f"{gds}: no top cell {top!r}; rebuild it (scarp run {top})")
    if abs(ly.dbu - tech.DBU) > 1e-12:
        raise ValueError(f"{gds}: database unit {ly.dbu} differs from the kit's {tech.DBU}")
    whole = _boundary(ly, c)
    allregs = _regions(ly, c)
    res = XorResult(top, 0, [])
    best = None
    # the whole cell, and for a double-height cell each of its two rows on its own
    rh = int(round(tech.row().height / tech.DBU))
    windows = [("", whole)]
    if whole.height() == 2 * rh:
        windows += [(" lower row", kdb.Box(whole.left, whole.bottom, whole.right, whole.bottom + rh)),
                    (" upper row", kdb.Box(whole.left, whole.bottom + rh, whole.right, whole.top))]
    for wname, ours_b in windows:
        ours = {n: r & kdb.Region(ours_b) for n, r in allregs.items()}
        best = _against(res, wname, ours_b, ours, kit, best)
    if best is not None:
        res.closest = best[1]
        res.xor_um2 = best[0] * tech.DBU * tech.DBU
        res.ratio = best[3]
    return res


def _against(res, wname, ours_b, ours, kit, best):
    ours_area = sum(r.area() for r in ours.values())
    for name, kb, kregs in (kit if kit is not None else kit_cells()):
        for rot, mir in ORIENTS:
            t = kdb.Trans(rot, mir, 0, 0)
            tb = kb.transformed(t)
            if (tb.width(), tb.height()) != (ours_b.width(), ours_b.height()):
                continue
            shift = kdb.Trans(ours_b.left - tb.left, ours_b.bottom - tb.bottom)
            tt = shift * t
            x = 0
            karea = 0
            for n in LAYERS:
                kr = kregs[n].transformed(tt) & kdb.Region(ours_b)
                karea += kr.area()
                x += (ours[n] ^ kr).area()
            res.compared += 1
            label = f"{name} ({'M' if mir else ''}R{rot * 90}){wname}"
            if x == 0:
                res.equal.append(label)
            tot = ours_area + karea
            ratio = x / tot if tot else 0.0
            if best is None or ratio < best[3]:
                best = (x, label, karea, ratio)
    return best


def report(results: list[XorResult], path: Path) -> Path:
    lines = ["# Kit-equality XOR", "",
             f"Each cell XORed on {', '.join(LAYERS)} against every kit cell of sg13g2_stdcell and "
             "sg13g2_io of the same boundary size, in all eight orientations, aligned on the "
             "boundary's lower-left corner. Equal = every XOR empty. Closest = least XOR area "
             "(ratio = XOR area / both cells' area on the layers).", "",
             "| cell | same-size pairs | equal | closest kit cell | XOR (um^2) | ratio |",
             "|---|---:|---|---|---:|---:|"]
    for r in results:
        lines.append(f"| {r.cell} | {r.compared} | {', '.join(r.equal) or 'none'} | "
                     f"{r.closest or 'no kit cell of this size'} | "
                     f"{r.xor_um2:.3f} | {r.ratio:.3f} |" if r.closest else
                     f"| {r.cell} | 0 | none | no kit cell of this size | - | - |")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path
