"""Run the characterisation: one ngspice process per (cell, corner, arc) holding every table
point of that arc, plus one operating-point run per (cell, corner) for leakage; jobs side by
side on every core this process may use (taskset is honoured). Results per (cell, corner) in
build/char/<corner>/<cell>.json."""
from __future__ import annotations

import functools
import json
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from pathlib import Path

from ... import cells, tech
from ...flow import workers
from ...sim.ngspice import simulate
from ...verify.tools import ToolError
from .corners import lib_corner, lib_corners
from .measure import arc_tables, leakage
from .model import LibCell, lib_cell
from .stimuli import arc_deck, leak_deck, points, unsettled

KIT_STD_LIB = "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
KIT_TEMPLATE = "TIMING_DELAY_7x7ds1"
#: which of the kit's 7 indices we characterise. Transitions: all 7. With 5 (0, 1, 3, 5, 6)
#: an energy that grows faster than linearly with the input transition read 25 % high between
#: 0.0966 and 0.3294 ns (scarp_trxtol3 PAD->DIN, VDD2, at 0.174 ns: 0.0271 pJ where it is
#: 0.0217). Loads: its ends, its middle and one between on each side (5 of 7)
SLEW_GRID = (0, 1, 2, 3, 4, 5, 6)
LOAD_GRID = (0, 1, 3, 5, 6)
#: settle time of an edge, in multiples of the cell's period_ns, tried in turn. period_ns is
#: the time an edge takes to cross its 80 %; settling to SETTLE of the swing, with the rails'
#: currents static, takes a few times more. A run costs about the same at any stretch (the
#: step cap grows with the window), so the first try is long: on the 5 x 5 grid with pulse
#: ramps, starting at 1 ran the library in 2390 CPU-s, starting at 4 in 1864
STRETCHES = (4, 8, 16, 32)


class CharError(RuntimeError):
    pass


def build_dir() -> Path:
    return cells.repo_root() / "build"


@functools.lru_cache(maxsize=None)
def kit_grid() -> tuple[list[float], list[float]]:
    """(input transitions ns, loads pF): SLEW_GRID / LOAD_GRID of the index_1 / index_2 of the
    kit's delay template."""
    from liberty.parser import parse_liberty
    path = tech.kit_file(KIT_STD_LIB)
    lib = parse_liberty(path.read_text())
    for g in lib.get_groups("lu_table_template"):
        if g.args and str(g.args[0]).strip('"') == KIT_TEMPLATE:
            i1 = [float(x) for x in str(g["index_1"][0]).strip('"').split(",")]
            i2 = [float(x) for x in str(g["index_2"][0]).strip('"').split(",")]
            return [i1[k] for k in SLEW_GRID], [i2[k] for k in LOAD_GRID]
    raise tech.KitError(f"{path}: no lu_table_template {KIT_TEMPLATE}")


def cell_loads(cell) -> list[float]:
    """The cell's load indices (pF): the kit's, times liberty.load_scale for a weak cell."""
    return [float(f"{x * cell.load_scale:.6g}") for x in kit_grid()[1]]


def pex(name: str) -> Path:
    p = build_dir() / "pex" / f"{name}.spice"
    if not p.is_file():
        raise cells.CellError(f"{p}: no extracted netlist; run `scarp run {name}` (or make cells) first")
    return p


def model(name: str) -> LibCell:
    return lib_cell(cells.load(name), build_dir() / "char" / "model" / name)


def _run(deck: str, work: Path, stem: str, names: list[str]) -> dict[str, float]:
    """ngspice, unless the same deck (it names the netlist's hash) already ran to completion."""
    import re
    work = work / stem       # one folder per job: jobs of one cell never share .spiceinit
    sp, log = work / f"{stem}.sp", work / f"{stem}.log"
    if sp.is_file() and log.is_file() and sp.read_text() == deck:
        found = dict(re.findall(r"^RESULT\s+(\S+)\s+(\S+)", log.read_text(errors="replace"), re.M))
        try:
            res = {k: float(found[k]) for k in names}
            return res
        except (KeyError, ValueError):
            pass
    return simulate(deck, work, stem, names)


def _job(name: str, corner: str, what: str) -> tuple[str, str, str, dict, float]:
    t = time.time()
    cell = model(name)
    c = lib_corner(corner)
    net = pex(name)
    work = build_dir() / "char" / corner / name
    if what == "leak":
        nodeset = None
        if cell.pads:   # the state reached after the pad went to its level (stimuli.leak_deck)
            deck, names, _ = leak_deck(cell, c, net, settle=True)
            nodeset = _run(_stamp(deck, net), work, "leak_settle", names)
        deck, names, vectors = leak_deck(cell, c, net, nodeset=nodeset)
        res = _run(_stamp(deck, net), work, "leak", names)
        return name, corner, what, {"leakage": leakage(cell, c, vectors, res)}, time.time() - t
    ai, row = (int(x) for x in what.split(":"))
    arc = cell.arcs[ai]
    slews, loads = kit_grid()
    pts, res = simulate_arc(cell, arc, c, net, work, f"arc_{arc.key}_{row}",
                            lambda st: [p for p in points(cell, [s * 1e-9 for s in slews],
                                                          [x * 1e-12 for x in cell_loads(cell)], st)
                                        if p.k // len(loads) == row])
    return name, corner, what, arc_tables(cell, arc, c, pts, res), time.time() - t


def simulate_arc(cell: LibCell, arc, c, net: Path, work: Path, stem: str, make_points) -> tuple[list, dict]:
    """Run the points ``make_points(stretch)`` of one arc in one ngspice process.

    An edge that has not settled within its time (its output short of its 80 %, or of its
    final level, or a rail current still moving: ``stimuli.unsettled``; a weak cell at its
    largest load, a slow corner) is no measurement: the points run again with each edge given
    twice the time (those points only), up to STRETCHES[-1] times the cell's period (then
    CharError); what is measured never changes. Returns (points, results)."""
    pending = {p.k for p in make_points(STRETCHES[0])}
    done, res = {}, {}
    for stretch in STRETCHES:
        pts = [p for p in make_points(stretch) if p.k in pending]
        deck, names = arc_deck(cell, arc, c, net, pts)
        try:
            got = _run(_stamp(deck, net), work, stem if stretch == STRETCHES[0] else f"{stem}_x{stretch}", names)
        except ToolError as e:
            if "out of interval" not in str(e) or stretch == STRETCHES[-1]:
                raise
            continue
        left = []
        for p in pts:        # a settled point is kept; only the others run again, longer
            why = unsettled(cell, arc, c, p, got)
            if why:
                left.append(why[0])
                continue
            done[p.k] = p
            res.update({n: v for n, v in got.items() if n.endswith(f"_{p.k}")})
            pending.discard(p.k)
        if not pending:
            return [done[k] for k in sorted(done)], res
        if stretch == STRETCHES[-1]:
            raise CharError(f"{net}: {cell.name} {arc.pin}->{arc.out} {c.name}: not settled in "
                            f"{stretch} x period_ns: {left[0]}; raise liberty.period_ns in its cell.yaml")
    raise AssertionError("unreachable")


def _stamp(deck: str, net: Path) -> str:
    import hashlib
    return f"* netlist sha256 {hashlib.sha256(net.read_bytes()).hexdigest()[:16]}\n" + deck


def jobs_for(name: str) -> list[str]:
    cell = model(name)
    if not cell.has_devices:
        return []
    rows = len(kit_grid()[0])
    return ["leak"] + [f"{i}:{r}" for i in range(len(cell.arcs)) for r in range(rows)]


def runs(names: list[str], corners: list[str]) -> list[tuple[str, str, str]]:
    """Every ngspice run of names at corners: (cell, corner, job), in no particular order."""
    return [(n, c, w) for n in names for c in corners for w in jobs_for(n)]


def characterise(names: list[str], corners: list[str] | None = None, log=None) -> dict:
    """Characterise names at corners; returns {corner: {cell: data}} and writes the JSONs."""
    log = log or (lambda m: print(m, flush=True))
    corners = corners or list(lib_corners())
    for n in names:
        pex(n) if model(n).has_devices else None
    todo = runs(names, corners)
    # corners in table order (the first is ready first); in each, the biggest netlists first
    order = {c: i for i, c in enumerate(corners)}
    todo.sort(key=lambda j: (order[j[1]], -pex(j[0]).stat().st_size * model(j[0]).period, j[2]))
    out = {c: {n: {"arcs": {}, "leakage": []} for n in names} for c in corners}
    rows: dict = {}
    left = {}
    for j in todo:
        left[(j[1], j[0])] = left.get((j[1], j[0]), 0) + 1
    n = min(workers(), len(todo)) or 1
    log(f"scarp liberty: {len(names)} cell(s), {len(corners)} corner(s), {len(todo)} ngspice run(s), "
        f"{n} process(es)")
    t0 = time.time()
    import os
    import resource
    load = os.getloadavg()[0]
    cpu0 = resource.getrusage(resource.RUSAGE_CHILDREN)
    with ProcessPoolExecutor(max_workers=n) as ex:
        futs = {ex.submit(_job, *j): j for j in todo}
        failed = []
        for k, f in enumerate(as_completed(futs), 1):
            try:
                name, corner, what, data, sec = f.result()
            except Exception as e:  # noqa: BLE001 - every failure is reported, the others go on
                j = futs[f]
                failed.append(f"{j[0]} {j[1]} {j[2]}: {str(e).splitlines()[0] if str(e) else type(e).__name__}")
                log(f"  [{k}/{len(todo)}] {j[0]} {j[1]} {j[2]} FAILED: {failed[-1]}")
                left[(j[1], j[0])] = -1
                continue
            if what == "leak":
                out[corner][name]["leakage"] = data["leakage"]
            else:
                ai, row = what.split(":")
                rows.setdefault((corner, name, ai), {})[int(row)] = data
            log(f"  [{k}/{len(todo)}] {name} {corner} {'leakage' if what == 'leak' else 'arc:row ' + what} "
                f"{sec:.1f} s (elapsed {time.time() - t0:.0f} s)")
            left[(corner, name)] -= 1
            if left[(corner, name)] == 0:
                _flush(out, rows, corner, name)
    cpu1 = resource.getrusage(resource.RUSAGE_CHILDREN)
    _record_run({"cells": len(names), "corners": corners, "jobs": len(todo), "workers": n,
                 "cpus": ",".join(str(x) for x in sorted(os.sched_getaffinity(0))),
                 "seconds": round(time.time() - t0, 1), "load": load,
                 "cpu_seconds": round(cpu1.ru_utime + cpu1.ru_stime - cpu0.ru_utime - cpu0.ru_stime, 1),
                 "date": time.strftime("%Y-%m-%d %H:%M UTC", time.gmtime(t0))})
    if failed:
        raise CharError(f"{len(failed)} characterisation run(s) failed (the others are in build/char): "
                        + "; ".join(failed[:5]))
    return out


def _flush(out: dict, rows: dict, corner: str, name: str) -> None:
    """Join the rows of every arc of (corner, name) and write its JSON."""
    for (c, n, ai), parts in rows.items():
        if (c, n) == (corner, name):
            merged = None
            for r in sorted(parts):
                merged = _concat(merged, parts[r])
            out[corner][name]["arcs"][ai] = merged
    d = build_dir() / "char" / corner
    d.mkdir(parents=True, exist_ok=True)
    (d / f"{name}.json").write_text(json.dumps(out[corner][name], indent=1, sort_keys=True))


def _record_run(r: dict) -> None:
    """Keep the last runs' timings (build/char/run.json) for reports/library.md."""
    p = build_dir() / "char" / "run.json"
    p.parent.mkdir(parents=True, exist_ok=True)
    runs = json.loads(p.read_text()).get("runs", []) if p.is_file() else []
    p.write_text(json.dumps({"runs": (runs + [r])[-5:]}, indent=1))


def _concat(a: dict | None, b: dict) -> dict:
    """Tables of consecutive slew rows joined (lists append; dicts of lists per key)."""
    if a is None:
        return json.loads(json.dumps(b))
    for k, v in b.items():
        if isinstance(v, dict):
            for r, x in v.items():
                a[k][r] += x
        else:
            a[k] += v
    return a


def load_results(name: str, corner: str) -> dict:
    p = build_dir() / "char" / corner / f"{name}.json"
    if not p.is_file():
        raise cells.CellError(f"{p}: not characterised; run `scarp liberty` first")
    return json.loads(p.read_text())
