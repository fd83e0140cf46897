"""Judges of the logic gates (tests/cases/gates/logic.yaml): the extracted-netlist-vs-model
check (scarpshift.sim.logic.check_logic) on a buffer whose netlist is a behavioural source
settling at a planted fraction of the output's swing, run through ngspice at the corners
its cell.yaml names (tt, ss), judged as the flow judges a cell (flow.logic_step: every corner
must match)."""
from __future__ import annotations

import re
from pathlib import Path

from scarpshift import cells, flow

CASE = Path(__file__).parent / "cases" / "gates" / "logic"
CELL = "scarp_gbuf"


def _netlist(work: Path, expr: str) -> Path:
    """The buffer with Y = expr (a B-source expression over V(A), V(VDD), V(VSS))."""
    work.mkdir(parents=True, exist_ok=True)
    f = work / f"{CELL}.spice"
    f.write_text(f"* planted buffer: Y = {expr}\n.subckt {CELL} A Y VDD VSS\n"
                 f"B1 Y VSS V = {expr}\nRA A VSS 1G\n.ends\n")
    return f


def _run(expr: str, work: Path) -> bool:
    spec = cells.load(CELL, CASE)
    ok, text = flow.logic_step(spec, _netlist(work, expr), work / "run")
    assert re.findall(r"(?:^|; )(\w+): \d+(?:/\d+)? vectors", text) == ["tt", "ss"], text
    return ok


def _high(row, work: Path) -> bool:
    """A high output settles at `value` of the swing (the low one at 0 V)."""
    return _run(f"{row['value']} * V(A,VSS)", work)


def _low(row, work: Path) -> bool:
    """A low output settles at `value` of the swing (the high one at the rail)."""
    f = row["value"]
    return _run(f"{f} * V(VDD,VSS) + {1 - f} * V(A,VSS)", work)


def _corners(row, work: Path) -> bool:
    """The high level at `value` of the swing at the corner whose VDD is `vdd` only (the ss
    corner's 1.08 V), at full swing at the other."""
    f, vdd = row["value"], row["vdd"]
    return _run(f"V(A,VSS) * (abs(V(VDD,VSS) - {vdd}) < 1m ? {f} : 1)", work)


JUDGES = {"logic_high": _high, "logic_low": _low, "logic_corners": _corners}
