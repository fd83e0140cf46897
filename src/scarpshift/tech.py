"""SG13G2 facts, read from the kit's own files: one place for layers, rules and the row grid.

Nothing here is retyped from the rule manual: layer numbers come from the kit's
``sg13g2.lyp``, rule values from ``sg13g2_tech_default.json``, the site and rail
geometry from the kit's standard-cell LEF, and the well edge of the kit's rows from
the kit's standard-cell GDS (measured over all cells, so our cells abut theirs).
"""
from __future__ import annotations

import functools
import json
import os
import re
import xml.etree.ElementTree as ET
from collections import Counter
from dataclasses import dataclass
from pathlib import Path


class KitError(RuntimeError):
    """The process kit (or one of its files) is missing or unreadable."""


def pdk_root() -> Path:
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    if not root.is_dir():
        raise KitError(f"{root}: IHP SG13G2 kit not found; set PDK_ROOT to the folder that holds ihp-sg13g2")
    return root


def kit_file(rel: str) -> Path:
    p = pdk_root() / rel
    if not p.exists():
        raise KitError(f"{p}: kit file missing; check the kit installation (ihp-sg13g2 0.3.0)")
    return p


LYP = "libs.tech/klayout/tech/sg13g2.lyp"
RULES_JSON = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"
STD_LEF = "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"
STD_GDS = "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"
STD_CDL = "libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl"
DBU = 0.001  # um per database unit, as in the kit's GDS


@functools.lru_cache(maxsize=None)
def layers() -> dict[str, tuple[int, int]]:
    """Map 'Activ' (drawing) and 'Metal1.pin', 'Metal1.text'... to (layer, datatype)."""
    out: dict[str, tuple[int, int]] = {}
    for prop in ET.parse(kit_file(LYP)).getroot().iter("properties"):
        name, src = prop.findtext("name"), prop.findtext("source")
        if not name or not src:
            continue
        m = re.match(r"\s*(\d+)/(\d+)", src)
        if not m:
            continue
        ld = (int(m.group(1)), int(m.group(2)))
        out[name] = ld
        base, _, purpose = name.partition(".")
        if purpose == "drawing":
            out[base] = ld
    if "Activ" not in out:
        raise KitError(f"{kit_file(LYP)}: no Activ.drawing layer; is this the SG13G2 .lyp?")
    return out


def layer(name: str) -> tuple[int, int]:
    try:
        return layers()[name]
    except KeyError:
        raise KitError(f"{kit_file(LYP)}: no layer named {name!r}") from None


@functools.lru_cache(maxsize=None)
def rules() -> dict[str, float]:
    with open(kit_file(RULES_JSON)) as f:
        return json.load(f)["drc_rules"]


def rule(name: str) -> float:
    """A rule value in um, e.g. rule('Gat.c') or rule('Gat_c')."""
    key = name.replace(".", "_")
    try:
        return float(rules()[key])
    except KeyError:
        raise KitError(f"{kit_file(RULES_JSON)}: no rule {key}") from None


@functools.lru_cache(maxsize=None)
def _std_lef() -> str:
    return kit_file(STD_LEF).read_text()


@dataclass(frozen=True)
class Row:
    """The kit's single-height row, as its LEF declares it."""
    site_w: float
    height: float
    rail_w: float  # Metal1 rail width, centred on the row edge

    @property
    def dh(self) -> float:
        """Height of our double-height cells."""
        return 2 * self.height


@functools.lru_cache(maxsize=None)
def row() -> Row:
    lef = _std_lef()
    m = re.search(r"SITE\s+CoreSite.*?SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", lef, re.S)
    if not m:
        raise KitError(f"{kit_file(STD_LEF)}: no SITE CoreSite")
    site_w, height = float(m.group(1)), float(m.group(2))
    # rail: the VSS pin rectangle of the narrowest filler
    m = re.search(r"MACRO sg13g2_fill_1\b.*?PIN VSS.*?RECT\s+([-\d.]+)\s+([-\d.]+)\s+([-\d.]+)\s+([-\d.]+)", lef, re.S)
    if not m:
        raise KitError(f"{kit_file(STD_LEF)}: no VSS pin in sg13g2_fill_1")
    y0, y1 = float(m.group(2)), float(m.group(4))
    if abs(y0 + y1) > 1e-6:
        raise KitError(f"{kit_file(STD_LEF)}: VSS rail of sg13g2_fill_1 not centred on the row edge")
    return Row(site_w, height, round(y1 - y0, 4))


@functools.lru_cache(maxsize=None)
def kit_nwell_edge() -> tuple[float, float]:
    """(bottom, x-overhang) of NWell in the kit's rows, the most common over all cells.

    Our NWell must start where theirs does so that abutted rows form no notch.
    """
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(str(kit_file(STD_GDS)))
    nw = ly.find_layer(*layer("NWell"))
    seen: Counter = Counter()
    for c in ly.each_cell():
        if c.name.startswith("sg13g2_") and not c.shapes(nw).is_empty():
            b = kdb.Region(c.begin_shapes_rec(nw)).bbox()
            seen[(b.bottom, -b.left)] += 1
    (bottom, over), _ = seen.most_common(1)[0]
    return bottom * DBU, over * DBU


@functools.lru_cache(maxsize=None)
def kit_psd_band() -> tuple[float, float, float]:
    """(bottom, top, x-overhang) of the pSD band along the kit rows' pMOS, the most common
    over all cells: our rows draw the same band so abutted cells merge their pSD (pSD.b)."""
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(str(kit_file(STD_GDS)))
    ps = ly.find_layer(*layer("pSD"))
    seen: Counter = Counter()
    for c in ly.each_cell():
        if c.name.startswith("sg13g2_") and not c.shapes(ps).is_empty():
            for poly in kdb.Region(c.begin_shapes_rec(ps)).merged().each():
                b = poly.bbox()
                if b.left <= 0 and b.bottom > 0:
                    seen[(b.bottom, b.top, -b.left)] += 1
    (bottom, top, over), _ = seen.most_common(1)[0]
    return bottom * DBU, top * DBU, over * DBU


def snap(v: float) -> float:
    """Round to the manufacturing grid."""
    g = rule("grid")
    return round(round(v / g) * g, 4)


@functools.lru_cache(maxsize=None)
def kit_version() -> str:
    """The kit's standard-cell revision, for the headers of generated views."""
    notes = kit_file("libs.ref/sg13g2_stdcell/doc/ReleaseNotes.txt").read_text(errors="replace")
    m = re.search(r"Revision\s*:\s*(\S+)", notes)
    return f"ihp-sg13g2 sg13g2_stdcell {m.group(1) if m else 'unknown revision'}"


# -- the library's one Metal5 strap plan ------------------------------------------------
STRAP_NETS = ("VDD2", "VDDH")  # supplies above VDD: never on the rails, only on these straps
STRAP_W = 1.0                  # strap width, um (wide metal: spacing Mn.e applies)


@functools.lru_cache(maxsize=None)
def strap_plan() -> dict[str, list[tuple[float, float]]]:
    """Metal5 strap bands (y0, y1) of every double-height cell, per strap net.

    Each net has one band in the lower row and its mirror image in the upper row, so the
    plan is the same for a cell placed R0 or MX: a block's straight Metal5 stripes meet
    every cell whichever way its row is flipped. Every band keeps the wide-metal spacing
    (Mn.e) from the Metal5 pad of a via stack on a rail (as wide as the rail), and from the
    other band. A cell that uses a strap net draws both of its bands across its full width
    and joins them inside the cell; a cell that does not keeps both bands free of Metal5.
    """
    r = row()
    w = STRAP_W
    s = rule("Mn_e") if w > rule("Mn_e_w") else rule("Mn_b")
    lo = snap(r.rail_w / 2 + s)                 # lowest edge above the VSS rail's pad
    hi = snap(r.height - r.rail_w / 2 - s)      # highest edge below the VDD rail's pad
    if 2 * w + s > hi - lo + 1e-9:
        raise KitError(f"{kit_file(STD_LEF)}: row too low for two {w} um Metal5 straps")
    lower = {"VDD2": (lo, snap(lo + w)), "VDDH": (snap(hi - w), hi)}
    return {net: [(y0, y1), (snap(r.dh - y1), snap(r.dh - y0))] for net, (y0, y1) in lower.items()}
