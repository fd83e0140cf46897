"""Checks of the Liberty we write, reading it back with liberty-parser.

- :func:`audit` : every cell has area, a pg_pin per rail (voltage_map'd), every signal pin
  related_power_pin / related_ground_pin, inputs a capacitance, outputs a function and
  power_down_function, every arc 4 NLDM tables of at least 5x5 (returns a list of faults).
- :func:`check_arcs` : one timing arc per cell re-simulated on the extracted netlist at a
  transition and a load between the table's indices; the table, interpolated as STA does
  (bilinear), must be within ``tolerance`` of the simulation. A halved delay fails it.
"""
from __future__ import annotations

import math
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from liberty.parser import parse_liberty

TOLERANCE = 0.10


def _s(v) -> str:
    return str(v).strip().strip('"')


def read(path: Path):
    try:
        return parse_liberty(Path(path).read_text())
    except Exception as e:  # the parser's own errors carry no file name
        raise ValueError(f"{path}: not readable Liberty ({type(e).__name__}: {str(e)[:120]}); regenerate it") from None


def _cells(lib) -> dict:
    return {_s(c.args[0]): c for c in lib.get_groups("cell")}


def audit(path: Path) -> list[str]:
    lib = read(path)
    vmap = {_s(v[0]) for v in (x.value for x in lib.attributes if x.name == "voltage_map")} \
        if hasattr(lib, "attributes") else set()
    faults = []
    for name, c in _cells(lib).items():
        where = f"{path}: cell {name}"
        if c.get("area") is None:
            faults.append(f"{where}: no area")
        pgs = {_s(g.args[0]): g for g in c.get_groups("pg_pin")}
        if not pgs:
            faults.append(f"{where}: no pg_pin")
        for pn, g in pgs.items():
            vn = _s(g.get("voltage_name"))
            if vmap and vn not in vmap:
                faults.append(f"{where}: pg_pin {pn} voltage_name {vn} has no voltage_map")
        for p in c.get_groups("pin"):
            pn = _s(p.args[0])
            for attr in ("related_power_pin", "related_ground_pin"):
                v = p.get(attr)
                if v is None or _s(v) not in pgs:
                    faults.append(f"{where}: pin {pn} {attr} {v} is not a pg_pin of the cell")
            d = _s(p.get("direction"))
            if d in ("input", "inout") and p.get("capacitance") is None:
                faults.append(f"{where}: {d} {pn} without capacitance")
            if d == "inout":
                types = {_s(t.get("timing_type")) for t in p.get_groups("timing")}
                if p.get("three_state") is None:
                    faults.append(f"{where}: inout {pn} without three_state")
                elif not {"three_state_enable", "three_state_disable"} <= types:
                    faults.append(f"{where}: inout {pn} lacks a three_state_enable / three_state_disable arc")
            if d in ("output", "inout"):
                if p.get("function") is None:
                    faults.append(f"{where}: output {pn} without function")
                if p.get("power_down_function") is None:
                    faults.append(f"{where}: output {pn} without power_down_function")
                for t in p.get_groups("timing"):
                    for q in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                        g = t.get_group(q)
                        if g is None:
                            faults.append(f"{where}: {pn} arc from {_s(t.get('related_pin'))} lacks {q}")
                            continue
                        v = g.get_array("values")
                        if v.shape[0] < 5 or v.shape[1] < 5:
                            faults.append(f"{where}: {pn} {q} is {v.shape}, fewer than 5x5")
    return faults


def interp(group, slew: float, load: float) -> float:
    """Bilinear interpolation in an NLDM table (index_1 transition, index_2 load)."""
    i1 = list(group.get_array("index_1")[0])
    i2 = list(group.get_array("index_2")[0])
    v = group.get_array("values")
    from ..liberty import bilinear
    return bilinear(i1, i2, lambda r, c: v[r][c], slew, load)


@dataclass
class ArcCheck:
    cell: str
    arc: str          # "A->Y"
    slew: float       # ns
    load: float       # pF
    table: dict       # cell_rise/cell_fall from the Liberty, ns
    sim: dict         # the same, re-simulated, ns
    tolerance: float = TOLERANCE

    def error(self, q: str) -> float:
        return abs(self.table[q] - self.sim[q]) / self.sim[q]

    @property
    def ok(self) -> bool:
        return all(self.error(q) <= self.tolerance for q in self.sim)

    @property
    def note(self) -> str:
        return ", ".join(f"{q} table {self.table[q]:.4g} ns sim {self.sim[q]:.4g} ns ({100 * self.error(q):.1f} %)"
                         for q in self.sim)


def off_index(ix: list[float]) -> float:
    """A point between the table's middle indices (geometric mean), never an index."""
    k = len(ix) // 2
    return math.sqrt(ix[k - 1] * ix[k])


def _resim(name: str, arc_index: int, corner: str, slew: float, load: float) -> dict:
    from .corners import lib_corner
    from .simulate import build_dir, model, pex, simulate_arc
    from .stimuli import points
    cell = model(name)
    arc = cell.arcs[arc_index]
    _, res = simulate_arc(cell, arc, lib_corner(corner), pex(name), build_dir() / "char" / "check" / corner / name,
                          f"check_{arc.key}", lambda st: points(cell, [slew * 1e-9], [load * 1e-12], st))
    pos = arc.sense == "positive_unate"
    return {"cell_rise": res["d1_0" if pos else "d2_0"] * 1e9, "cell_fall": res["d2_0" if pos else "d1_0"] * 1e9}


def check_arcs(path: Path, names: list[str] | None = None, corner: str = "tt",
               tolerance: float = TOLERANCE, workers: int | None = None) -> list[ArcCheck]:
    """For every cell of the Liberty at path with timing (or those in names), its first arc
    re-simulated at an off-index point and compared with the interpolated table."""
    from .simulate import model, workers as nproc
    lib = read(path)
    todo = []
    for name, c in _cells(lib).items():
        if names and name not in names:
            continue
        cell = model(name)
        for i, a in enumerate(cell.arcs):
            pin = c.get_group("pin", a.out)
            tim = [t for t in (pin.get_groups("timing") if pin else []) if _s(t.get("related_pin")) == a.pin]
            if not tim:
                raise ValueError(f"{path}: cell {name} has no timing arc {a.pin}->{a.out}; regenerate it")
            g = tim[0].get_group("cell_rise")
            s = off_index(list(g.get_array("index_1")[0]))
            ld = off_index(list(g.get_array("index_2")[0]))
            table = {q: interp(tim[0].get_group(q), s, ld) for q in ("cell_rise", "cell_fall")}
            todo.append((name, i, f"{a.pin}->{a.out}", s, ld, table))
            break
    if names:
        missing = set(names) - {t[0] for t in todo}
        if missing:
            raise ValueError(f"{path}: no timing for {', '.join(sorted(missing))}")
    args = ([t[0] for t in todo], [t[1] for t in todo], [corner] * len(todo), [t[3] for t in todo],
            [t[4] for t in todo])
    if workers == 1:          # in this process (a caller that is itself one of many workers)
        sims = list(map(_resim, *args))
    else:
        with ProcessPoolExecutor(max_workers=workers or nproc()) as ex:
            sims = list(ex.map(_resim, *args))
    return [ArcCheck(t[0], t[2], t[3], t[4], t[5], s, tolerance) for t, s in zip(todo, sims)]


def cell_span(text: str, cell: str) -> tuple[int, int]:
    """Where one cell's group sits in a Liberty text written by our writer (start, end);
    ValueError if the cell is not there."""
    start = text.index(f"cell ({cell})")
    nxt = text.find("\n  cell (", start + 1)
    return start, (nxt if nxt > 0 else len(text))


def scale_delays(text: str, cell: str, factor: float) -> str:
    """The Liberty text with every cell_rise/cell_fall value of one cell scaled (for the
    known-bad test: a halved delay must be caught by :func:`check_arcs`)."""
    import re
    start, end = cell_span(text, cell)
    body = text[start:end]

    def fix(m):
        vals = re.sub(r"-?[\d.]+(?:e-?\d+)?", lambda v: f"{float(v.group(0)) * factor:.5g}", m.group(2))
        return m.group(1) + vals + m.group(3)
    body = re.sub(r"((?:cell_rise|cell_fall) \(\w+\) \{.*?values \()(.*?)(\);)", fix, body, flags=re.S)
    return text[:start] + body + text[end:]
