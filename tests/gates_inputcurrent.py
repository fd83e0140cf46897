"""Judges of the input-current family (tests/cases/gates/inputcurrent.yaml, issue 34): the
check of char/inputcurrent.py, run through ngspice on a planted cell
(tests/cases/gates/inputcurrent/scarp_icgate) whose pad is held by the element a row names:

- the pad gates: a voltage source of `value` V on the pad, one case (``run_case``, as ``run``
  makes each), pulled to 0 or to the I/O supply through 1 Mohm, so the current through the
  pull (under 0.4 uA) stays inside its bound and the pad's level alone decides;
- the current gates: a current source of `value` uA into the pad (negative: out of it), every
  case ``run`` makes (tt and ss, pulled to 0 and to the I/O supply, through 10 k and 1 k, read
  at the end of the transient and at DC; the pad then stays within 11 mV of the pulled level).

`element` rows name the pad's element(s) themselves (ngspice lines in the planted subcircuit,
nodes PAD VDD VDD2 VSS). Limits: the check's defaults (the planted cell states none), or the
tolerance / max_ua / level that real cell `cell` states. A failing case must fail for the
gate's own reason (the pad level or the current), else the planted case is wrong."""
from __future__ import annotations

from pathlib import Path

import yaml

from scarpshift import cells
from scarpshift.char import inputcurrent
from scarpshift.sim.corners import corner

CASE = Path(__file__).parent / "cases" / "gates" / "inputcurrent"
CELL = "scarp_icgate"
PAD_OHM = 1e6
LEVEL, CURRENT = "sits at", " uA ("     # how the check words each kind of failure


def _planted(row, work: Path, elements: list[str]):
    """The planted cell (its cell.yaml, with a real cell's stated limits if the row names one)
    and its netlist: one idle nMOS and the row's element(s) on the pad."""
    raw = yaml.safe_load((CASE / CELL / "cell.yaml").read_text())
    if row.get("cell"):
        real = cells.load(row["cell"]).raw["input_current"]
        for k in ("tolerance", "max_ua", "level"):
            if k in real:
                raw["input_current"][k] = real[k]
    folder = work / "cells" / CELL
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cell.yaml").write_text(yaml.safe_dump(raw))
    net = work / f"{CELL}.spice"
    net.write_text(f"* planted pad: {' / '.join(elements)}\n.subckt {CELL} PAD VDD VDD2 VSS\n"
                   "XM0 VSS VSS VSS VSS sg13_lv_nmos w=0.15u l=0.13u\n" + "\n".join(elements) + "\n.ends\n")
    return cells.load(CELL, work / "cells"), net


def _verdict(results, reason: str) -> bool:
    for r in results:
        assert all(reason in f for f in r.failures), f"the planted case failed for another reason: {r.failures}"
    return all(r.ok for r in results)


def _pad(row, work: Path, low: bool) -> bool:
    spec, net = _planted(row, work, row.get("element") or [f"VF PAD VSS {row['value']}"])
    r = inputcurrent.run_case(spec, net, work / "run", corner(row.get("corner", "tt")), "PAD", low, PAD_OHM,
                              inputcurrent._cfg(spec))
    return _verdict([r], LEVEL)


def _current(row, work: Path) -> bool:
    spec, net = _planted(row, work, row.get("element") or [f"IF VSS PAD {row['value']}u"])
    res = inputcurrent.run(spec, net, work / "run", ("tt", "ss"))
    assert len(res) == 8, res
    return _verdict(res, CURRENT)


JUDGES = {
    "input_current_pad_pulled_low": lambda row, work: _pad(row, work, True),
    "input_current_pad_pulled_low_under": lambda row, work: _pad(row, work, True),
    "input_current_pad_pulled_high": lambda row, work: _pad(row, work, False),
    "input_current_pad_pulled_high_over": lambda row, work: _pad(row, work, False),
    "input_current_sourced": _current,
    "input_current_sunk": _current,
}
