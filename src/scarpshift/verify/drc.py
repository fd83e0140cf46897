"""The kit's KLayout DRC (run_drc.py), counted from its report database.

The script's exit code and log summary are not trusted: violations are the items of
the ``*_full.lyrdb`` it writes.
"""
from __future__ import annotations

import shutil
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

from .. import tech
from .tools import ToolError, kit_python, require_gds_top, run

RUN_DRC = "libs.tech/klayout/tech/drc/run_drc.py"
DRC_ATTEMPTS = 3     # see run_drc: KLayout was seen to crash on a good layout


@dataclass
class DrcResult:
    cell: str
    errors: int
    by_rule: dict = field(default_factory=dict)
    report: Path | None = None

    @property
    def clean(self) -> bool:
        return self.errors == 0


def count_lyrdb(path: Path) -> Counter:
    import klayout.rdb as rdb
    db = rdb.ReportDatabase("")
    try:
        db.load(str(path))
    except Exception as e:  # klayout raises RuntimeError with a long text
        raise ToolError(f"{path}: unreadable DRC report ({str(e).splitlines()[0]}); rerun the DRC") from None
    c: Counter = Counter()
    for it in db.each_item():
        c[db.category_by_id(it.category_id()).name()] += 1
    return c


def run_drc(gds: Path, top: str, run_dir: Path) -> DrcResult:
    gds = Path(gds)
    require_gds_top(gds, top)
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    script = tech.kit_file(RUN_DRC)
    cmd = [kit_python(), str(script), f"--path={gds.resolve()}", f"--topcell={top}", "--no_density",
           "--mp=1", f"--run_dir={run_dir.resolve()}"]
    # KLayout's deep-mode DRC was seen to crash (exit 11 in the sg13g2_maximal table) on a
    # strap abutment array that it checks cleanly in 1-2 min on other runs of the same GDS.
    # A run that crashes or leaves no report is started again from scratch, at most
    # DRC_ATTEMPTS times in all (a count; no run has a limit in seconds: one seen to hang,
    # a thread spinning for 16 min, is waited for); the verdict is only ever read from a
    # complete report, never assumed.
    dbs: list[Path] = []
    for attempt in range(1, DRC_ATTEMPTS + 1):
        why = ""
        try:
            run(cmd, run_dir / "run.log")
        except ToolError as e:
            if "crashed" not in str(e):
                raise
            why = str(e)
        dbs = sorted(run_dir.glob("*_full.lyrdb"))
        if dbs and not why:
            break
        why = why or "run_drc.py left no *_full.lyrdb (a KLayout table crashed)"
        if attempt == DRC_ATTEMPTS:
            raise ToolError(f"{run_dir / 'run.log'}: kit DRC of {top} failed {attempt} times, last: {why}")
        print(f"  [{top}] kit DRC attempt {attempt} gave no report ({why}); running it again", flush=True)
        for p in run_dir.iterdir():
            if p.is_file():
                p.unlink()
    return read_run(top, run_dir)


def read_run(top: str, run_dir: Path) -> DrcResult:
    """The verdict of a finished kit DRC run in run_dir: every item of its ``*_full.lyrdb``
    counts, per category; clean only with none (no report is an error, never clean)."""
    dbs = sorted(Path(run_dir).glob("*_full.lyrdb"))
    if not dbs:
        raise ToolError(f"{Path(run_dir) / 'run.log'}: run_drc.py left no *_full.lyrdb; read the log")
    c = count_lyrdb(dbs[0])
    return DrcResult(top, sum(c.values()), dict(c), dbs[0])
