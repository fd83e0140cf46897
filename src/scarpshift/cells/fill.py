"""Double-height fill and tap cells: the template alone."""
from __future__ import annotations

from ..layout.draw import Canvas
from ..layout.template import draw_frame
from . import CellError, family


def _sites(spec) -> float:
    from .. import tech
    n = spec.params.get("sites")
    if not isinstance(n, int) or n < 1:
        raise CellError(f"{spec.folder / 'cell.yaml'}: params.sites must be a positive integer, got {n!r}")
    return round(n * tech.row().site_w, 4)


@family("fill")
def fill(layout, spec):
    """Rails, NWell and the rows' pSD band only, no diffusion: tapless, placed between tap cells."""
    cv = Canvas(layout, spec.name)
    draw_frame(cv, _sites(spec), taps=False, psd_band=True)
    return cv.cell


@family("tap")
def tap(layout, spec):
    """Substrate ties under both VSS rails and an NWell tie under the VDD rail."""
    cv = Canvas(layout, spec.name)
    draw_frame(cv, _sites(spec), taps=True, psd_band=True)
    return cv.cell
