"""Planted faults: damage a copy of a cell's layout, extract it, run the overstress check,
and require that it fails for the stated reason.

cell.yaml::

    faults:
      - name: blocking gates swapped
        swap_gates: [MN2, MN1]             # tiles: each gate's Metal2 drop moved to the other's
                                           # track; rows: the layout drawn with the two gates exchanged
        expect: overstress
      - name: MP1 contact removed
        remove_contacts: {device: MP1, terminal: D}
        expect: static current
      - name: coupling capacitor plate cut
        remove_contacts: {device: MCC1, terminal: G}
        expect: rate                       # judged by the receiver bench, not the overstress modes
        rate_ghz: 1.0

``expect: rate``: a fault that only slows the cell down (a coupling capacitor cut: every DC
state is still reached) is judged by the receiver bench (char/rxbench.py) at ``rate_ghz``
at tt: it is caught when a judged half period fails one of the bench's conditions. The
intact cell (the flow's extracted netlist) is benched at the same rate first and must pass,
else the fault cannot be judged and that is an error.

The schematic is never touched; the damaged GDS is written under build/faults/.
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from .. import cells, tech
from ..cells import CellError
from ..layout.draw import new_layout
from ..layout.gds import save_top
from ..verify import magic
from . import overstress


import threading

_ROWS_LOCK = threading.Lock()


@dataclass
class FaultResult:
    name: str
    expect: str
    caught: bool
    reasons: list[str]


def _dbu(v: float) -> int:
    return int(round(v / tech.DBU))


def _erase_at(cell: kdb.Cell, ly: kdb.Layout, lname: str, x: float, y: float) -> int:
    li = ly.layer(*tech.layer(lname))
    pt = kdb.Point(_dbu(x), _dbu(y))
    hit = [s for s in cell.shapes(li).each() if s.is_box() and s.box.contains(pt)]
    for s in hit:
        cell.shapes(li).erase(s)
    return len(hit)


def _box(cell, ly, lname, x0, y0, x1, y1):
    cell.shapes(ly.layer(*tech.layer(lname))).insert(
        kdb.Box(_dbu(min(x0, x1)), _dbu(min(y0, y1)), _dbu(max(x0, x1)), _dbu(max(y0, y1))))


def _damage_rows(spec, fault: dict, out: Path) -> Path:
    """A cell of the row placer: gates swapped by drawing the layout with the two gate
    nets exchanged (placement kept), contacts removed from the drawn layout."""
    with _ROWS_LOCK:   # faults run side by side; LAST_META is shared
        return _damage_rows_locked(spec, fault, out)


def _damage_rows_locked(spec, fault: dict, out: Path) -> Path:
    from ..cells.dense import LAST_META, rows
    where = spec.folder / "cell.yaml"
    ly = new_layout()
    if "swap_gates" in fault:
        cell = rows(ly, spec, swap_gates=tuple(fault["swap_gates"]))
    elif "remove_contacts" in fault:
        cell = spec.generate(ly)
        rc = fault["remove_contacts"]
        try:
            pts = LAST_META[spec.name]["devices"][rc["device"]][rc["terminal"]]["contacts"]
        except KeyError as e:
            raise CellError(f"{where}: fault {fault.get('name')!r} names {e} which the layout does not have") from None
        n = sum(_erase_at(cell, ly, "Cont", x, y) for x, y in pts)
        if n != len(pts) or n == 0:
            raise CellError(f"{where}: found {n} of {len(pts)} contacts of {rc['device']}.{rc['terminal']}")
    else:
        raise CellError(f"{where}: fault {fault.get('name')!r} needs swap_gates or remove_contacts")
    return save_top(ly, cell, out)


def damage(spec, fault: dict, out: Path) -> Path:
    if spec.family == "rows":
        return _damage_rows(spec, fault, out)
    from ..cells.iocell import LAST_META
    ly = new_layout()
    cell = spec.generate(ly)
    meta = LAST_META.get(spec.name)
    where = spec.folder / "cell.yaml"
    if meta is None:
        raise CellError(f"{where}: faults need a cell drawn by the tiles family")
    try:
        if "swap_gates" in fault:
            a, b = fault["swap_gates"]
            ga, gb = meta[a]["G"], meta[b]["G"]
            v = tech.rule("V1_a") / 2
            m2 = tech.rule("Mn_a") / 2
            for g, other in ((ga, gb), (gb, ga)):
                if _erase_at(cell, ly, "Via2", g["x"], g["track_y"]) != 1:
                    raise CellError(f"{where}: no Via2 on {g['net']} track at x={g['x']}")
                trk = meta["_tracks"][other["net"]]
                if not trk["x0"] - 1e-9 <= g["x"] <= trk["x1"] + 1e-9:
                    raise CellError(f"{where}: {other['net']} track does not pass x={g['x']}")
                _box(cell, ly, "Metal2", g["x"] - m2, g["y"], g["x"] + m2, other["track_y"])
                _box(cell, ly, "Metal2", g["x"] - m2, other["track_y"] - v - 0.05, g["x"] + m2, other["track_y"] + v + 0.05)
                _box(cell, ly, "Via2", g["x"] - v, other["track_y"] - v, g["x"] + v, other["track_y"] + v)
        elif "remove_contacts" in fault:
            rc = fault["remove_contacts"]
            pts = meta[rc["device"]][rc["terminal"]]["contacts"]
            n = sum(_erase_at(cell, ly, "Cont", x, y) for x, y in pts)
            if n != len(pts) or n == 0:
                raise CellError(f"{where}: found {n} of {len(pts)} contacts of {rc['device']}.{rc['terminal']}")
        else:
            raise CellError(f"{where}: fault {fault.get('name')!r} needs swap_gates or remove_contacts")
    except KeyError as e:
        raise CellError(f"{where}: fault {fault.get('name')!r} names {e} which the layout does not have") from None
    return save_top(ly, cell, out)


def verdict(spec, fault: dict, net: Path, work: Path, corners=("tt",), name: str | None = None) -> FaultResult:
    """A fault judged on the damaged cell's netlist: caught when the check its ``expect`` names
    fails the cell for that reason (a failure of the overstress modes at `corners` that starts
    with it; ``rate``: the receiver bench at ``rate_ghz``, tt, fails)."""
    want = str(fault["expect"])
    name = name or fault.get("name", "fault")
    if want == "rate":
        from . import rxbench
        rate = float(fault["rate_ghz"])
        why = rxbench.verdict_at(spec, net, work / "bench", "tt", rate * 1e9)
        return FaultResult(name, want, bool(why), [f"tt/bench at {rate:g} GHz: {why}"] if why else [])
    res = overstress.run(spec, net, work / "sim", corners)
    reasons = [x for r in res for x in r.failures]
    caught = any(x.startswith(want) for x in reasons)
    return FaultResult(name, want, caught, [f"{r.corner}/{r.mode}: {x}" for r in res for x in r.failures])


def run(spec, work: Path, corners=("tt",)) -> list[FaultResult]:
    faults = spec.raw.get("faults")
    if not faults:
        raise CellError(f"{spec.folder / 'cell.yaml'}: no 'faults:' list")

    where = spec.folder / "cell.yaml"
    rates = sorted({float(f.get("rate_ghz", 0)) for f in faults if str(f.get("expect")) == "rate"})
    if any(r <= 0 for r in rates):
        raise CellError(f"{where}: a fault with 'expect: rate' needs 'rate_ghz' (a number above 0)")
    if rates:   # the intact cell must pass the bench at each rate a fault is judged at
        from ..flow import paths
        from . import rxbench
        intact = paths(spec.name)["pex"]
        if not intact.is_file():
            raise CellError(f"{intact}: no extracted netlist of the intact cell; run `scarp run {spec.name}` first")
        for r in rates:
            why = rxbench.verdict_at(spec, intact, work / f"intact_{r:g}GHz", "tt", r * 1e9)
            if why:
                raise CellError(f"{where}: the intact cell already fails the bench at {r:g} GHz tt ({why}); "
                                "a rate fault cannot be judged there: lower its rate_ghz")

    def one(k, f):
        d = work / f"fault{k + 1}"
        gds = damage(spec, f, d / f"{spec.name}.gds")
        ex = magic.extract(gds, spec.name, d / "magic")
        net = ex.pex
        if spec.raw.get("pex_merge"):  # as the flow does for this cell: fingers merged, names kept where they match
            from ..verify.merge import merge
            net = merge(ex.pex, spec.cdl, spec.name, d / f"{spec.name}_merged.spice", strict=False)
        return verdict(spec, f, net, d, corners, f.get("name", f"fault {k + 1}"))

    from concurrent.futures import ThreadPoolExecutor
    with ThreadPoolExecutor(max_workers=len(faults)) as ex_:   # faults side by side
        return list(ex_.map(lambda kf: one(*kf), enumerate(faults)))
