"""The kit's KLayout LVS (run_lvs.py) against a hand-written CDL schematic.

The script always exits 0: the verdict is read from the .lvsdb cross-reference (every
circuit pair must match) and checked against the log's summary line. Cells with no
devices (fill, tap) give the kit deck nothing to compare; they get a net check
(:mod:`.netcheck`) instead, which is reported as such. Every cell's ties are judged on
their own as well (:func:`.netcheck.tie_faults`): a tie that lost its contacts is a
mismatch even where the common substrate or a well hides it from both.
"""
from __future__ import annotations

import shutil
from dataclasses import dataclass
from pathlib import Path

from .. import tech
from . import netcheck
from .netlist import top_subckt
from .tools import ToolError, kit_python, require_gds_top, run

RUN_LVS = "libs.tech/klayout/tech/lvs/run_lvs.py"


@dataclass
class LvsResult:
    cell: str
    match: bool
    method: str
    detail: str = ""


def pin_faults(xref, cp) -> list[str]:
    """Schematic pins of a circuit pair without a layout pin of the same name: the kit deck's
    strict port check fails on these while the circuit itself can still pair as 'match'
    (swapped input labels pair A with ISO; a pin whose only contact is gone pairs with
    nothing)."""
    out = []
    for pp in xref.each_pin_pair(cp):
        a, b = pp.first(), pp.second()
        if b is None:      # a layout-only pin (a labelled inner net): not a schematic port
            continue
        if a is None:
            out.append(f"schematic pin {b.name()} has no layout pin")
        elif a.name().upper() != b.name().upper():
            out.append(f"layout pin {a.name()} pairs with schematic pin {b.name()}")
    return out


def read_lvsdb(path: Path) -> tuple[bool, str]:
    import klayout.db as kdb
    lvs = kdb.LayoutVsSchematic()
    try:
        lvs.read(str(path))
    except Exception as e:
        raise ToolError(f"{path}: unreadable LVS database ({str(e).splitlines()[0]}); rerun LVS") from None
    xref = lvs.xref()
    if xref is None:
        return False, "no cross-reference in the lvsdb"
    bad, n = [], 0
    top = next(iter(lvs.netlist().each_circuit_top_down()), None)
    for cp in xref.each_circuit_pair():
        n += 1
        st = cp.status()
        if st not in (kdb.NetlistCrossReference.Match, kdb.NetlistCrossReference.MatchWithWarning):
            a, b = cp.first(), cp.second()
            bad.append(f"{a.name if a else '-'}/{b.name if b else '-'}:{st}")
        elif top is not None and cp.first() is not None and cp.first().name == top.name and cp.second():
            pf = pin_faults(xref, cp)
            if pf:
                bad.append(f"{cp.first().name}: pins mismatch ({'; '.join(pf)})")
    if n == 0:
        return False, "no circuit compared"
    return not bad, "; ".join(bad) or f"{n} circuit(s) match"


def kit_lvs(gds: Path, cdl: Path, top: str, run_dir: Path, args: tuple[str, ...] = ()) -> tuple[bool, str, Path]:
    """The kit's run_lvs.py on gds against cdl in run_dir (which must exist and be empty);
    returns (match, detail, lvsdb). The lvsdb's verdict (pin pairs included) must agree with
    the log's, or the run is an error to inspect, never a verdict."""
    cmd = [kit_python(), str(tech.kit_file(RUN_LVS)), f"--layout={Path(gds).resolve()}",
           f"--netlist={Path(cdl).resolve()}", f"--topcell={top}", *args, f"--run_dir={Path(run_dir).resolve()}"]
    run(cmd, run_dir / "run.log")
    return read_run(run_dir)


def read_run(run_dir: Path) -> tuple[bool, str, Path]:
    """The verdict of a finished kit LVS run in run_dir (its .lvsdb and run.log), as
    :func:`kit_lvs` returns it."""
    run_dir = Path(run_dir)
    dbs = sorted(run_dir.glob("*.lvsdb"))
    if not dbs:
        raise ToolError(f"{run_dir / 'run.log'}: run_lvs.py left no .lvsdb; read the log")
    ok, detail = read_lvsdb(dbs[0])
    log = (run_dir / "run.log").read_text(errors="replace")
    said_match = "Netlists match" in log and "don't match" not in log
    if ok != said_match:
        raise ToolError(f"{run_dir / 'run.log'}: lvsdb says {'match' if ok else 'mismatch'} "
                        f"but the log says otherwise; inspect both")
    return ok, detail, dbs[0]


def run_lvs(gds: Path, cdl: Path, top: str, run_dir: Path, must_join: tuple[str, ...] = (),
            welltap: bool = False) -> LvsResult:
    """The kit's LVS (a cell with devices) or the net check (a cell without), and in both the
    tie check (:func:`.netcheck.tie_faults`, ``welltap``: every well and substrate region
    tied): a match needs both."""
    gds, cdl = Path(gds), Path(cdl)
    require_gds_top(gds, top)
    sch = top_subckt(cdl, top)  # raises a clear NetlistError on a malformed schematic
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    ties = netcheck.tie_faults(gds, top, sch.pins, bool(sch.devices), welltap)
    if not sch.devices:
        ok, detail = netcheck.check(gds, top, sch.pins, must_join)
        ok, detail = ok and not ties, "; ".join([detail] + ties)
        (run_dir / "netcheck.txt").write_text(f"{'MATCH' if ok else 'MISMATCH'}: {detail}\n")
        return LvsResult(top, ok, "netcheck", detail)
    ok, detail, _ = kit_lvs(gds, cdl, top, run_dir)
    (run_dir / "ties.txt").write_text("".join(f"{f}\n" for f in ties) or "every tie joined\n")
    return LvsResult(top, ok and not ties, "kit LVS", "; ".join([detail] + ties))


def run_cell_lvs(spec, gds: Path, run_dir: Path) -> LvsResult:
    """:func:`run_lvs` of a library cell against its schematic, with what its cell.yaml says:
    ``must_join`` pins and, for ``lef_class ... WELLTAP``, the well-tap rule."""
    return run_lvs(gds, spec.cdl, spec.name, run_dir, tuple(spec.raw.get("must_join") or ()),
                   "WELLTAP" in str(spec.raw.get("lef_class", "")).upper())
