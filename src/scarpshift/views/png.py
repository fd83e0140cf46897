"""A PNG picture of a layout, drawn with the kit's layer colours (.lyp), framed on the cell.

The picture takes the aspect ratio of the cell's boundary (prBoundary, or the bounding box
where there is none) plus a small margin, with its longer side ``size`` pixels, so a
126 um x 7.56 um cell is a strip, not a line in a square."""
from __future__ import annotations

from pathlib import Path

from .. import tech


def frame(ly, top) -> tuple[float, float, float, float]:
    """The cell's frame in um: its prBoundary box, else its bounding box."""
    import klayout.db as kdb
    cell = ly.cell(top)
    bnd = kdb.Region(cell.begin_shapes_rec(ly.layer(*tech.layer("prBoundary.boundary"))))
    b = bnd.bbox() if not bnd.is_empty() else cell.bbox()
    d = ly.dbu
    return b.left * d, b.bottom * d, b.right * d, b.top * d


def picture_size(w_um: float, h_um: float, size: int, min_side: int = 60) -> tuple[int, int]:
    """Pixels (width, height) with the frame's aspect ratio; the longer side is ``size``."""
    if w_um <= 0 or h_um <= 0:
        raise ValueError(f"empty frame {w_um} x {h_um} um")
    if w_um >= h_um:
        return size, max(min_side, round(size * h_um / w_um))
    return max(min_side, round(size * w_um / h_um)), size


def layout_png(gds: Path, top: str, out: Path, size: int = 1200, margin: float = 0.04) -> Path:
    import klayout.db as kdb
    import klayout.lay as lay
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(str(gds), True)
    view.load_layer_props(str(tech.kit_file(tech.LYP)))
    ly = view.cellview(0).layout()
    view.select_cell_path([ly.cell(top).cell_index()], 0)
    view.max_hier()
    x0, y0, x1, y1 = frame(ly, top)
    m = margin * min(x1 - x0, y1 - y0)
    w, h = picture_size(x1 - x0 + 2 * m, y1 - y0 + 2 * m, size)
    view.zoom_box(kdb.DBox(x0 - m, y0 - m, x1 + m, y1 + m))
    out.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(out), w, h)
    return out
