"""Checks of the Liberty we write, reading it back with liberty-parser.

- :func:`audit` : every cell has area, a pg_pin per rail (voltage_map'd), every signal pin
  related_power_pin / related_ground_pin, inputs a capacitance, outputs a function and
  power_down_function, every arc 4 NLDM tables of at least 5x5 (returns a list of faults).

The entries themselves are re-checked against an independent simulation by
``scarpshift.verify.libcheck`` (its own deck and measurement).
"""
from __future__ import annotations

from pathlib import Path

from liberty.parser import parse_liberty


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
    return faults + limits(path)


#: how far below its limit a pin's worst transition may stay and the limit still count as
#: reached: the written 5 significant digits of a limit
REACHED = 1e-4


def limits(path: Path) -> list[str]:
    """Faults of the design limits: each input pin states max_transition within the input
    transitions of the tables it drives; each output (inout) pin's transition tables, at every
    input transition and every load up to its max_capacitance (linear between load indices, as
    STA reads them), stay at or below its max_transition, max_capacitance lies within every
    table, and the limits are reached, not merely respected: the worst transition at
    max_capacitance is max_transition, unless max_capacitance is the tables' largest load."""
    lib = read(path)
    faults = []
    for name, c in _cells(lib).items():
        pins = {_s(p.args[0]): p for p in c.get_groups("pin")}
        covered = {}                   # input pin -> largest input transition of its tables
        for pn, p in pins.items():
            for t in p.get_groups("timing"):
                for q in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                    g = t.get_group(q)
                    if g is not None:
                        rel = _s(t.get("related_pin"))
                        top = float(g.get_array("index_1")[0][-1])
                        covered[rel] = min(covered.get(rel, top), top)
        for pn, p in pins.items():
            where = f"{path}: cell {name} pin {pn}"
            d = _s(p.get("direction"))
            mt = p.get("max_transition")
            if d == "input" and pn in covered:
                if mt is None:
                    faults.append(f"{where}: input without max_transition")
                elif float(mt) > covered[pn]:
                    faults.append(f"{where}: max_transition {float(mt):g} beyond its tables' input "
                                  f"transitions ({covered[pn]:g})")
            tables = [t.get_group(q) for t in p.get_groups("timing") for q in ("rise_transition", "fall_transition")]
            tables = [g for g in tables if g is not None]
            if d not in ("output", "inout") or not tables:
                continue
            mc = p.get("max_capacitance")
            if mt is None or mc is None:
                faults.append(f"{where}: output without max_transition / max_capacitance")
                continue
            mt, mc = float(mt), float(mc)
            worst, top = 0.0, min(float(g.get_array("index_2")[0][-1]) for g in tables)
            for g in tables:
                i2 = [float(x) for x in g.get_array("index_2")[0]]
                if mc > i2[-1] * (1 + 1e-9) or mc < i2[0]:
                    faults.append(f"{where}: max_capacitance {mc:g} outside its table's loads "
                                  f"{i2[0]:g}..{i2[-1]:g}")
                    continue
                for row in g.get_array("values"):
                    row = [float(x) for x in row]
                    seen = [v for x, v in zip(i2, row) if x <= mc]
                    k = max(j for j, x in enumerate(i2) if x <= mc)
                    if k + 1 < len(i2) and mc > i2[k]:
                        f = (mc - i2[k]) / (i2[k + 1] - i2[k])
                        seen.append(row[k] + f * (row[k + 1] - row[k]))
                    worst = max(worst, max(seen))
            if worst > mt:
                faults.append(f"{where}: transition {worst:.5g} ns within max_capacitance {mc:g} pF "
                              f"exceeds max_transition {mt:g} ns")
            elif worst < mt * (1 - REACHED) and mc < top * (1 - 1e-9):
                faults.append(f"{where}: max_capacitance {mc:g} pF short of its limit: the worst "
                              f"transition there is {worst:.5g} ns, max_transition {mt:g} ns")
            elif worst < mt * (1 - REACHED) and mt > min(float(g.get_array("index_1")[0][-1]) for g in tables):
                faults.append(f"{where}: max_transition {mt:g} ns above both its tables' input "
                              f"transitions and the {worst:.5g} ns it reaches")
    return faults


def interp(group, slew: float, load: float) -> float:
    """Bilinear interpolation in an NLDM table (index_1 transition, index_2 load)."""
    i1 = list(group.get_array("index_1")[0])
    i2 = list(group.get_array("index_2")[0])
    v = group.get_array("values")
    from ..liberty import bilinear
    return bilinear(i1, i2, lambda r, c: v[r][c], slew, load)


def cell_span(text: str, cell: str) -> tuple[int, int]:
    """Where one cell's group sits in a Liberty text written by our writer (start, end);
    ValueError if the cell is not there."""
    start = text.index(f"cell ({cell})")
    nxt = text.find("\n  cell (", start + 1)
    return start, (nxt if nxt > 0 else len(text))


def scale_delays(text: str, cell: str, factor: float) -> str:
    """The Liberty text with every cell_rise/cell_fall value of one cell scaled (a damage
    ``verify.libcheck`` must catch)."""
    import re
    start, end = cell_span(text, cell)
    body = text[start:end]

    def fix(m):
        vals = re.sub(r"-?[\d.]+(?:e-?\d+)?", lambda v: f"{float(v.group(0)) * factor:.5g}", m.group(2))
        return m.group(1) + vals + m.group(3)
    body = re.sub(r"((?:cell_rise|cell_fall) \(\w+\) \{.*?values \()(.*?)(\);)", fix, body, flags=re.S)
    return text[:start] + body + text[end:]
