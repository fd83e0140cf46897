"""Running external tools: a missing tool or a failed run is one clear line, never a pass."""
from __future__ import annotations

import os
import shutil
import subprocess
from pathlib import Path


class ToolError(RuntimeError):
    """A tool is missing, failed, or left no result file."""


def require(exe: str, hint: str) -> str:
    p = shutil.which(exe) if os.sep not in exe else (exe if os.access(exe, os.X_OK) else None)
    if not p:
        raise ToolError(f"{exe}: not found; {hint}")
    return p


def require_gds_top(gds: Path, top: str) -> None:
    """A GDS that exists and holds the top cell, or one clear line naming file, cell and fix."""
    gds = Path(gds)
    if not gds.is_file():
        raise ToolError(f"{gds}: no such GDS; build it first (make gds)")
    import klayout.db as kdb
    ly = kdb.Layout()
    try:
        ly.read(str(gds))
    except Exception as e:
        raise ToolError(f"{gds}: not a readable GDS ({str(e).splitlines()[0]}); rebuild it (make gds)") from None
    if ly.cell(top) is None:
        names = ", ".join(sorted(c.name for c in ly.top_cells())[:5]) or "none"
        raise ToolError(f"{gds}: no cell {top!r} (top cells: {names}); rebuild it (scarp run {top})")


def kit_python() -> str:
    """The Python that runs the kit's run_drc.py / run_lvs.py: ours (they need only klayout),
    unless SCARP_KIT_PYTHON names another."""
    import sys
    exe = os.environ.get("SCARP_KIT_PYTHON") or sys.executable
    return require(exe, "set SCARP_KIT_PYTHON to a Python that has the klayout module")


def run(cmd: list[str], log: Path, cwd: Path | None = None, env: dict | None = None) -> int:
    """Run cmd, output to log; returns the exit code (callers judge results from files).
    No limit in seconds: a run is bounded by the tool's own counts (ngspice's ``stop after``,
    z3's rlimit) where its caller sets them."""
    log.parent.mkdir(parents=True, exist_ok=True)
    with open(log, "w") as f:
        try:
            p = subprocess.run(cmd, stdout=f, stderr=subprocess.STDOUT, cwd=cwd,
                               env={**os.environ, **(env or {})}, stdin=subprocess.DEVNULL)
        except OSError as e:
            raise ToolError(f"{cmd[0]}: could not start ({e}); check the installation") from None
    if p.returncode < 0:   # killed by a signal: a crash, whatever files it left
        raise ToolError(f"{cmd[0]}: crashed (signal {-p.returncode}); see {log}")
    return p.returncode
