"""Simulation corners: the kit's model sections, with the supply and temperature of the
kit's standard-cell Liberty corners (read from their file names, e.g.
``sg13g2_stdcell_slow_1p08V_125C.lib``)."""
from __future__ import annotations

import functools
import re
from dataclasses import dataclass

from .. import tech

LIB_DIR = "libs.ref/sg13g2_stdcell/lib"
_KIND = {"typ": "tt", "slow": "ss", "fast": "ff"}


@dataclass(frozen=True)
class Corner:
    name: str     # tt, ss, ff
    model: str    # section of cornerMOSlv.lib / cornerMOShv.lib
    vdd: float    # core supply, V
    temp: float   # deg C


@functools.lru_cache(maxsize=None)
def corners() -> dict[str, Corner]:
    """The lowest-voltage Liberty corner of each kind (the 1.2 V family)."""
    found: dict[str, Corner] = {}
    for p in sorted(tech.kit_file(LIB_DIR).glob("sg13g2_stdcell_*.lib")):
        m = re.match(r"sg13g2_stdcell_(typ|slow|fast)_(\d+)p(\d+)V_(m?)(\d+)C\.lib$", p.name)
        if not m:
            continue
        kind = _KIND[m.group(1)]
        v = float(f"{m.group(2)}.{m.group(3)}")
        t = -float(m.group(5)) if m.group(4) else float(m.group(5))
        if kind not in found or v < found[kind].vdd:
            found[kind] = Corner(kind, f"mos_{kind}", v, t)
    if set(found) != {"tt", "ss", "ff"}:
        raise tech.KitError(f"{tech.kit_file(LIB_DIR)}: expected typ/slow/fast Liberty files, found {sorted(found)}")
    return found


def corner(name: str) -> Corner:
    try:
        return corners()[name]
    except KeyError:
        raise ValueError(f"unknown corner {name!r}; known: {', '.join(corners())}") from None
