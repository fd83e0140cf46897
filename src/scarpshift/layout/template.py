"""The double-height template: two kit rows, VSS on both outer rails, VDD shared in the middle.

Row 0 is upright (VSS at y=0, VDD at one row height), row 1 is mirrored (VDD at the
middle, VSS at the top), exactly as a placer stacks the kit's rows, so the kit's cells
abut ours above and below. Rails are Metal1, as wide as the kit's, centred on the row
edges. Supplies above VDD (VDD2, VDDH) never use these rails: they come in on Metal5.
"""
from __future__ import annotations

from dataclasses import dataclass

from .. import tech
from ..tech import rule
from .draw import Canvas


@dataclass(frozen=True)
class Frame:
    width: float  # cell width, um (a whole number of sites)

    @property
    def rails(self) -> dict[str, list[float]]:
        r = tech.row()
        return {"VSS": [0.0, r.dh], "VDD": [r.height]}

    @property
    def height(self) -> float:
        return tech.row().dh

    def tap_box(self, y: float) -> tuple[float, float, float, float]:
        """Activ of the rail tap centred on rail y (one contact high)."""
        h = rule("Cnt_a") / 2 + rule("Cnt_c")
        return (0.0, y - h, self.width, y + h)


def sites(width_um: float) -> float:
    """Round a width up to whole sites."""
    s = tech.row().site_w
    n = int(-(-round(width_um / tech.DBU) // round(s / tech.DBU)))
    return round(n * s, 4)


def draw_frame(cv: Canvas, width: float, taps: bool | str, nwell: bool = True, psd_band: bool = False) -> Frame:
    """Boundary, rails with pins, NWell across the middle, (if taps) rail taps (``taps="VSS"``:
    the substrate ties under the VSS rails only, for a cell without a VDD well) and (if
    psd_band) the kit rows' pSD band in both rows, full width and beyond by the kit's
    overhang: a narrow cell between two kit cells then bridges their pSD, where an empty
    gap of 0.48 um left their overhanging pSD closer than pSD.b (seen in the block)."""
    fr = Frame(width)
    r = tech.row()
    half = r.rail_w / 2
    cv.box("prBoundary.boundary", 0, 0, width, fr.height)
    for net, ys in fr.rails.items():
        for y in ys:
            cv.pin(net, 0, y - half, width, y + half)
    if nwell:
        nw_bottom, nw_over = tech.kit_nwell_edge()
        cv.box("NWell", -nw_over, nw_bottom, width + nw_over, fr.height - nw_bottom)
    if psd_band:
        b0, b1, over = tech.kit_psd_band()
        cv.box("pSD", -over, b0, width + over, b1)
        cv.box("pSD", -over, fr.height - b1, width + over, fr.height - b0)
    if taps:
        pitch = r.site_w
        for net, ys in fr.rails.items():
            if taps is not True and net != taps:
                continue
            for y in ys:
                x0, y0, x1, y1 = fr.tap_box(y)
                cv.box("Activ", x0, y0, x1, y1)
                if net == "VSS":  # substrate tie: P+ in the p-substrate
                    e = rule("pSD_c1")
                    cv.box("pSD", x0 - e, y0 - e, x1 + e, y1 + e)
                cv.cont_row(0, width, y, pitch)
    return fr
