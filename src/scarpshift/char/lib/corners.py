"""The Liberty corners of the library: one entry each in CORNERS.

Each entry names the kit's ``sg13g2_io`` Liberty file whose core and I/O supplies and
temperature it takes (parsed from the name, e.g. ``sg13g2_io_typ_1p2V_3p3V_25C``) and the
MOS model section. Adding a corner is one line.
"""
from __future__ import annotations

import functools
import re
from dataclasses import dataclass

from ... import tech

IO_LIB_DIR = "libs.ref/sg13g2_io/lib"

#: corner name -> (kit sg13g2_io Liberty name, model section of cornerMOSlv/hv.lib)
CORNERS: dict[str, tuple[str, str]] = {
    "tt": ("sg13g2_io_typ_1p2V_3p3V_25C", "mos_tt"),
    "ss": ("sg13g2_io_slow_1p08V_3p0V_125C", "mos_ss"),
    "ff": ("sg13g2_io_fast_1p32V_3p6V_m40C", "mos_ff"),
}

#: every supply the library knows: name -> (voltage as a function of core/io, is a cell pin)
#: VDD2 = 2 VDD is the receiver's bias rail (README); VIO is the pad swing (no cell pin).
RAILS: dict[str, tuple[str, bool]] = {
    "VSS": ("0", True),
    "VDD": ("core", True),
    "VDD2": ("2*core", True),
    "VDDH": ("io", True),
    "VIO": ("io", False),
}
GROUNDS = ("VSS",)


class CornerError(ValueError):
    pass


@dataclass(frozen=True)
class LibCorner:
    name: str
    kit_lib: str
    model: str
    core: float
    io: float
    temp: float

    def volts(self, rail: str) -> float:
        try:
            expr = RAILS[rail][0]
        except KeyError:
            raise CornerError(f"unknown supply {rail!r}; known: {', '.join(RAILS)} "
                              f"(scarpshift/char/lib/corners.py RAILS)") from None
        return round(float(eval(expr, {}, {"core": self.core, "io": self.io})), 6)  # noqa: S307

    @property
    def kind(self) -> str:
        return self.model.replace("mos_", "")


def _parse(name: str) -> tuple[float, float, float]:
    m = re.fullmatch(r"sg13g2_io_(typ|slow|fast)_(\d+)p(\d+)V_(\d+)p(\d+)V_(m?)(\d+)C", name)
    if not m:
        raise CornerError(f"corner table: {name!r} is not a kit sg13g2_io Liberty name "
                          f"(sg13g2_io_<typ|slow|fast>_<core>V_<io>V_<temp>C)")
    core = float(f"{m.group(2)}.{m.group(3)}")
    io = float(f"{m.group(4)}.{m.group(5)}")
    t = float(m.group(7)) * (-1 if m.group(6) else 1)
    return core, io, t


@functools.lru_cache(maxsize=None)
def lib_corners() -> dict[str, LibCorner]:
    out = {}
    for name, (kit, model) in CORNERS.items():
        core, io, t = _parse(kit)
        try:
            f = tech.kit_file(f"{IO_LIB_DIR}/{kit}.lib")
        except tech.KitError:
            f = None
        if f is None or not f.is_file():
            raise CornerError(f"{IO_LIB_DIR}/{kit}.lib: the corner table names a kit Liberty that is not in the kit; "
                              f"fix CORNERS in scarpshift/char/lib/corners.py")
        out[name] = LibCorner(name, kit, model, core, io, t)
    return out


def lib_corner(name: str) -> LibCorner:
    try:
        return lib_corners()[name]
    except KeyError:
        raise CornerError(f"unknown Liberty corner {name!r}; known: {', '.join(lib_corners())}") from None


def rail_range(rail: str) -> tuple[float, float]:
    v = [c.volts(rail) for c in lib_corners().values()]
    return min(v), max(v)
