"""Reading the kit's standard-cell Liberty (NLDM) and LEF: area, SIZE and one timing arc
interpolated at a given input transition and load, to set our cells beside the kit's."""
from __future__ import annotations

import functools
import re
from dataclasses import dataclass
from pathlib import Path

from .. import tech

LIB_DIR = "libs.ref/sg13g2_stdcell/lib"


class LibertyError(ValueError):
    pass


@functools.lru_cache(maxsize=None)
def _text(name: str) -> str:
    return tech.kit_file(f"{LIB_DIR}/{name}").read_text()


def _block(text: str, start: int) -> str:
    """The {...} block whose opening brace is the first at or after start."""
    i = text.index("{", start)
    depth = 0
    for j in range(i, len(text)):
        if text[j] == "{":
            depth += 1
        elif text[j] == "}":
            depth -= 1
            if depth == 0:
                return text[i + 1:j]
    raise LibertyError("unbalanced braces")


def _floats(s: str) -> list[float]:
    return [float(x) for x in re.findall(r"[-+\d.eE]+", s)]


@dataclass(frozen=True)
class KitArc:
    cell: str
    pin: str
    out: str
    rise: float   # s, output rising (cell_rise)
    fall: float   # s, output falling (cell_fall)


def _interp(table: str, slew_ns: float, load_pf: float, where: str) -> float:
    i1 = _floats(re.search(r"index_1\s*\(\s*\"([^\"]*)\"", table).group(1))
    i2 = _floats(re.search(r"index_2\s*\(\s*\"([^\"]*)\"", table).group(1))
    vals = _floats(" ".join(re.findall(r"\"([^\"]*)\"", table.split("values", 1)[1])))
    if len(vals) != len(i1) * len(i2):
        raise LibertyError(f"{where}: table of {len(vals)} values for {len(i1)}x{len(i2)} indices")

    return bilinear(i1, i2, lambda r, c: vals[r * len(i2) + c], slew_ns, load_pf)


def bilinear(i1: list[float], i2: list[float], v, x1: float, x2: float) -> float:
    """Bilinear interpolation in an NLDM table (index_1, index_2, value v(row, column)),
    extrapolating linearly beyond the last index as Liberty readers do."""
    def seg(ix, x):
        for k in range(len(ix) - 1):
            if x <= ix[k + 1] or k == len(ix) - 2:
                return k, (x - ix[k]) / (ix[k + 1] - ix[k])
    a, fa = seg(i1, x1)
    b, fb = seg(i2, x2)
    return float((1 - fa) * (1 - fb) * v(a, b) + fa * (1 - fb) * v(a + 1, b)
                 + (1 - fa) * fb * v(a, b + 1) + fa * fb * v(a + 1, b + 1))


def kit_arc(cell: str, pin: str, out: str, slew_ns: float, load_pf: float,
            lib: str = "sg13g2_stdcell_typ_1p20V_25C.lib") -> KitArc:
    """cell_rise / cell_fall of pin -> out, bilinear in (input transition, load).

    The kit's transitions are 20-80 % (slew_*_threshold_pct in its header); delays 50-50 %."""
    text = _text(lib)
    where = f"{tech.kit_file(LIB_DIR)}/{lib}"
    m = re.search(rf"\bcell\s*\(\s*\"?{re.escape(cell)}\"?\s*\)", text)
    if not m:
        raise LibertyError(f"{where}: no cell {cell}")
    body = _block(text, m.end())
    m = re.search(rf"\bpin\s*\(\s*\"?{re.escape(out)}\"?\s*\)", body)
    if not m:
        raise LibertyError(f"{where}: cell {cell} has no pin {out}")
    pbody = _block(body, m.end())
    for tm in re.finditer(r"\btiming\s*\(\s*\)", pbody):
        t = _block(pbody, tm.end())
        if re.search(rf"related_pin\s*:\s*\"{re.escape(pin)}\"", t):
            r = re.search(r"cell_rise\s*\([^)]*\)", t)
            f = re.search(r"cell_fall\s*\([^)]*\)", t)
            if not r or not f:
                raise LibertyError(f"{where}: {cell} {pin}->{out} lacks cell_rise/cell_fall")
            return KitArc(cell, pin, out, _interp(_block(t, r.end()), slew_ns, load_pf, where) * 1e-9,
                          _interp(_block(t, f.end()), slew_ns, load_pf, where) * 1e-9)
    raise LibertyError(f"{where}: cell {cell} has no timing arc {pin} -> {out}")


@functools.lru_cache(maxsize=None)
def kit_size(cell: str) -> tuple[float, float]:
    """(width, height) in um from the kit's standard-cell LEF."""
    lef = tech.kit_file(tech.STD_LEF).read_text()
    m = re.search(rf"MACRO {re.escape(cell)}\b.*?SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", lef, re.S)
    if not m:
        raise LibertyError(f"{tech.kit_file(tech.STD_LEF)}: no MACRO {cell}")
    return float(m.group(1)), float(m.group(2))
