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


def run(cmd: list[str], log: Path, cwd: Path | None = None, timeout: float | None = None,
        env: dict | None = None, cpu_limit: float | None = None) -> int:
    """Run cmd, output to log; returns the exit code (callers judge results from files).
    cpu_limit (seconds of CPU, not of wall clock) stops a run the same way on a busy or an
    idle machine, so a result chosen by it does not depend on the load. No wall-clock limit
    unless a caller gives ``timeout`` (the kit DRC's retry of a hung run, the die's
    receiver-array stall) or SCARP_TOOL_TIMEOUT is set."""
    log.parent.mkdir(parents=True, exist_ok=True)
    # SCARP_TOOL_TIMEOUT (seconds), when set, caps every tool run; the timeout test sets it
    if os.environ.get("SCARP_TOOL_TIMEOUT"):
        cap = float(os.environ["SCARP_TOOL_TIMEOUT"])
        timeout = cap if timeout is None else min(timeout, cap)
    with open(log, "w") as f:
        try:
            pre = None
            if cpu_limit:
                import resource
                lim = int(cpu_limit)
                pre = lambda: resource.setrlimit(resource.RLIMIT_CPU, (lim, lim + 5))  # noqa: E731
            # own process group, so a time-out stops the tool's children too (run_drc.py
            # starts klayout through a shell; a hung klayout would otherwise keep spinning)
            p = subprocess.Popen(cmd, stdout=f, stderr=subprocess.STDOUT, cwd=cwd,
                                 env={**os.environ, **(env or {})}, stdin=subprocess.DEVNULL,
                                 preexec_fn=pre, start_new_session=True)
            try:
                p.wait(timeout=timeout)
            except subprocess.TimeoutExpired:
                import signal as _sig
                try:
                    os.killpg(p.pid, _sig.SIGKILL)
                except ProcessLookupError:
                    pass
                p.wait()
                raise ToolError(f"{cmd[0]}: timed out after {timeout:.0f} s; see {log}") from None
        except OSError as e:
            raise ToolError(f"{cmd[0]}: could not start ({e}); check the installation") from None
    import signal
    if cpu_limit and p.returncode in (-signal.SIGXCPU, -signal.SIGKILL):
        raise ToolError(f"{cmd[0]}: stopped at its CPU limit of {cpu_limit:.0f} s; see {log}")
    if p.returncode < 0:   # killed by a signal: a crash, whatever files it left
        raise ToolError(f"{cmd[0]}: crashed (signal {-p.returncode}); see {log}")
    return p.returncode
