"""A PNG picture of a layout, drawn with the kit's layer colours (.lyp)."""
from __future__ import annotations

from pathlib import Path

from .. import tech


def layout_png(gds: Path, top: str, out: Path, width: int = 800, height: int = 800) -> Path:
    import klayout.lay as lay
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(str(gds), True)
    view.load_layer_props(str(tech.kit_file(tech.LYP)))
    view.select_cell_path([view.cellview(0).layout().cell(top).cell_index()], 0)
    view.max_hier()
    view.zoom_fit()
    out.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(out), width, height)
    return out
