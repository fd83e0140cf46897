"""ngspice with the kit's models: one small, separately tested runner.

A deck reports its results by ``echo RESULT <name> <value>`` lines in its .control
block; anything ngspice calls an error, or a missing RESULT, is a failure.
"""
from __future__ import annotations

import re
import shutil
from pathlib import Path

from .. import tech
from ..verify.tools import ToolError, require, run
from .corners import Corner

SPICEINIT = "libs.tech/ngspice/.spiceinit"
#: ngspice's OpenMP threads spin while they wait. Two ngspice processes sharing two cores
#: (taskset -c 0,1, parallel jobs) then took 76 s for a 0.7 s deck: each process's threads
#: burnt the cores the other needed. Passive waiting gives 1.3 s for the pair.
OMP_ENV = {"OMP_WAIT_POLICY": "PASSIVE"}
_RESULT = re.compile(r"^RESULT\s+(\S+)\s+(\S+)", re.M)
_INTERRUPTED = re.compile(r"simulation interrupted", re.I)
_ERROR = re.compile(r"^\s*(Error|ERROR)\b.*$|^.*(fatal error|Simulation interrupted|singular matrix|"
                    r"Timestep too small|could not find|unknown subckt).*$", re.M | re.I)


def header(c: Corner, hv: bool = False) -> str:
    """Model and temperature lines for a corner."""
    s = f".lib cornerMOSlv.lib {c.model}\n"
    if hv:
        s += f".lib cornerMOShv.lib {c.model}\n"
    return s + f".temp {c.temp:g}\n"


def _spiceinit(work: Path) -> None:
    """The kit's .spiceinit beside the deck, written atomically: decks of one folder may run
    side by side, and ngspice must never read a half-copied file."""
    import os
    import threading
    src, dst = tech.kit_file(SPICEINIT), work / ".spiceinit"
    if dst.is_file() and dst.read_bytes() == src.read_bytes():
        return
    tmp = work / f".spiceinit.{os.getpid()}.{threading.get_ident()}"
    shutil.copy(src, tmp)
    os.replace(tmp, dst)


def simulate(deck: str, work: Path, name: str, expect: list[str], max_points: int | None = None) -> dict[str, float]:
    """Run deck in work; returns its RESULT values. max_points: a limit by count, never by
    seconds: ngspice's own breakpoint (``stop after N``, first line of the .control block)
    halts the analysis at its Nth time point, and a run it halted before its end is an error
    naming the limit (a run that ends at exactly N points is complete)."""
    exe = require("ngspice", "install ngspice (with the kit's OSDI models) on PATH")
    if max_points is not None:
        if deck.count("\n.control\n") != 1:
            raise ValueError(f"deck {name}: max_points needs one .control block")
        deck = deck.replace("\n.control\n", f"\n.control\nstop after {int(max_points)}\n")
    work.mkdir(parents=True, exist_ok=True)
    _spiceinit(work)
    path = work / f"{name}.sp"
    path.write_text(deck)
    log = work / f"{name}.log"
    run([exe, "-b", path.name], log, cwd=work,
        env={"PDK": "ihp-sg13g2", "PDK_ROOT": str(tech.pdk_root().parent), **OMP_ENV})
    text = log.read_text(errors="replace")
    if max_points is not None and _INTERRUPTED.search(text):
        raise ToolError(f"{log}: ngspice stopped at its limit of {int(max_points)} time points")
    err = _ERROR.search(text)
    if err:
        raise ToolError(f"{log}: ngspice error: {err.group(0).strip()[:160]}")
    res = {}
    for k, v in _RESULT.findall(text):
        try:
            res[k] = float(v)
        except ValueError:
            raise ToolError(f"{log}: result {k} is not a number ({v}); check the measurement") from None
    missing = [k for k in expect if k not in res]
    if missing:
        raise ToolError(f"{log}: ngspice gave no result for {', '.join(missing)}; read the log")
    return res


def subckt_pins(spice: Path, name: str) -> list[str]:
    m = re.search(rf"^\.subckt\s+{re.escape(name)}\s+(.*)$", Path(spice).read_text(), re.M | re.I)
    if not m:
        raise ToolError(f"{spice}: no .subckt {name}; re-extract the cell")
    return m.group(1).split()
