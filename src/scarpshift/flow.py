"""Run every step for many cells side by side (one process per cell, nproc wide) and
write the results table to build/reports/."""
from __future__ import annotations

import json
import os
import sys
import time
import traceback
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import asdict, dataclass, field
from pathlib import Path

from . import cells

BUILD = cells.repo_root() / "build"


def paths(name: str) -> dict[str, Path]:
    return {
        "gds": BUILD / "gds" / f"{name}.gds",
        "drc": BUILD / "drc" / name,
        "lvs": BUILD / "lvs" / name,
        "magic": BUILD / "pex" / "work" / name,
        "pex": BUILD / "pex" / f"{name}.spice",
        "sim": BUILD / "sim" / name,
    }


@dataclass
class CellResult:
    cell: str
    drc_errors: int | None = None
    drc_rules: dict = field(default_factory=dict)
    lvs: str = "not run"          # MATCH / MISMATCH (method)
    netgen: str = "not run"       # MATCH / MISMATCH / n/a
    sim: str = "n/a"              # PASS / FAIL (what) / n/a
    error: str = ""
    seconds: float = 0.0
    steps: dict = field(default_factory=dict)
    stamp: str = ""               # source stamp the result was made from (scarpshift.stamp)
    gds_sha: str = ""
    pex_sha: str = ""

    @property
    def ok(self) -> bool:
        return (not self.error and self.drc_errors == 0 and self.lvs.startswith("MATCH")
                and not self.netgen.startswith("MISMATCH") and not self.sim.startswith("FAIL"))


def _say(name: str, step: str, t0: float) -> None:
    print(f"  [{name}] {step} done in {time.time() - t0:.1f} s", flush=True)


def run_cell(name: str, steps=("gds", "drc", "lvs", "pex", "sim")) -> CellResult:
    """All steps for one cell; any tool error is recorded, never turned into a pass."""
    from .layout.gds import write_gds
    from .verify import drc, lvs, magic, netgen
    from .verify.tools import ToolError
    from .stamp import cell_stamp
    r = CellResult(name)
    start = time.time()
    stamp = cell_stamp(name)   # taken before building: a source edited meanwhile never matches
    try:
        spec = cells.load(name)
        p = paths(name)
        if "gds" in steps:
            # a new build starts from nothing: no earlier GDS, netlist or record can pass for it
            for f in (p["gds"], p["pex"], STAMPS / f"{name}.json"):
                f.unlink(missing_ok=True)
            t = time.time(); write_gds(spec, p["gds"]); r.steps["gds"] = time.time() - t; _say(name, "gds", t)
        if "drc" in steps:
            t = time.time()
            d = drc.run_drc(p["gds"], name, p["drc"])
            r.drc_errors, r.drc_rules = d.errors, d.by_rule
            r.steps["drc"] = time.time() - t; _say(name, f"drc ({d.errors} errors)", t)
        if "lvs" in steps:
            t = time.time()
            lv = lvs.run_cell_lvs(spec, p["gds"], p["lvs"])
            r.lvs = f"{'MATCH' if lv.match else 'MISMATCH'} ({lv.method})"
            if not lv.match:
                r.lvs += f": {lv.detail}"
            r.steps["lvs"] = time.time() - t; _say(name, f"lvs {r.lvs}", t)
        if "pex" in steps:
            t = time.time()
            ex = magic.extract(p["gds"], name, p["magic"])
            p["pex"].parent.mkdir(parents=True, exist_ok=True)
            tmp = p["pex"].with_suffix(".tmp")
            if spec.raw.get("pex_merge"):  # parallel fingers merged, schematic names (verify/merge.py)
                from .verify.merge import merge
                p["pex"].with_name(f"{name}_fingers.spice").write_text(ex.pex.read_text())
                merge(ex.pex, spec.cdl, name, tmp)
            else:
                tmp.write_text(ex.pex.read_text())
            tmp.replace(p["pex"])
            if magic.count_devices(ex.lvs) == 0:
                r.netgen = "n/a (no devices)"
            else:
                ng = netgen.compare(ex.lvs, spec.cdl, name, p["lvs"] / "netgen")
                r.netgen = "MATCH" if ng.match else f"MISMATCH (see {ng.report})"
            r.steps["pex"] = time.time() - t; _say(name, f"magic + netgen {r.netgen}", t)
        if "sim" in steps and spec.raw.get("dc_test"):
            from .sim.tie_dc import run_tie_dc
            t = time.time()
            levels = run_tie_dc(spec, p["pex"], p["sim"])
            bad = [lv for lv in levels if not lv.ok]
            r.sim = ("PASS " if not bad else "FAIL ") + "; ".join(f"{lv.corner}: {lv.note}" for lv in levels)
            r.steps["sim"] = time.time() - t; _say(name, f"dc test {'PASS' if not bad else 'FAIL'}", t)
        if "sim" in steps and spec.raw.get("logic"):
            t = time.time()
            ok, text = logic_step(spec, p["pex"], p["sim"] / "logic")
            r.sim = ("FAIL " if not ok or r.sim.startswith("FAIL") else "PASS ") + \
                (r.sim.split(" ", 1)[1] + "; " if r.sim not in ("n/a", "") else "") + text
            r.steps["logic"] = time.time() - t; _say(name, f"logic test {'PASS' if ok else 'FAIL'}", t)
    except (ToolError, cells.CellError, ValueError, OSError) as e:
        r.error = str(e).splitlines()[0]
    except Exception as e:  # a bug: keep the trace, fail the cell
        r.error = f"{type(e).__name__}: {e} | {traceback.format_exc().splitlines()[-3].strip()}"
    if r.error:   # a broken run leaves no GDS or netlist that a later step could take for good
        for k in ("gds", "pex"):
            paths(name)[k].unlink(missing_ok=True)
        (STAMPS / f"{name}.json").unlink(missing_ok=True)
    r.seconds = time.time() - start
    if tuple(steps) == ALL_STEPS and not r.error:
        from .stamp import file_hash
        p = paths(name)
        r.stamp, r.gds_sha, r.pex_sha = stamp, file_hash(p["gds"]), file_hash(p["pex"])
        record(r)
    return r


def logic_step(spec, netlist: Path, work: Path) -> tuple[bool, str]:
    """The extracted netlist against the cell's model at every corner its cell.yaml names (a
    three-state pad: driven and released vectors): (every corner matched, one note per corner)."""
    from .sim.logic import check_logic
    from .sim.tristate import check_tristate
    if spec.raw["logic"].get("inout"):
        lres = check_tristate(spec, netlist, work)
    else:
        lres = check_logic(spec, netlist, work)
    text = "; ".join(f"{x.corner}: {x.note}" + (f" ({x.released} with the pad released)"
                                                if hasattr(x, "released") else "") for x in lres)
    return all(x.ok for x in lres), text


ALL_STEPS = ("gds", "drc", "lvs", "pex", "sim")
STAMPS = BUILD / "stamps"


def record(r: CellResult) -> None:
    """Write the cell's full-flow result beside its stamp (atomic), for reuse by reuse_or_run."""
    STAMPS.mkdir(parents=True, exist_ok=True)
    tmp = STAMPS / f"{r.cell}.json.tmp"
    tmp.write_text(json.dumps(asdict(r), indent=1))
    tmp.replace(STAMPS / f"{r.cell}.json")


def reusable(name: str) -> CellResult | None:
    """The recorded full-flow result of a cell if its sources are unchanged since and its
    GDS and extracted netlist are the very files it recorded; otherwise None."""
    from .stamp import cell_stamp, file_hash
    f = STAMPS / f"{name}.json"
    if not f.is_file():
        return None
    try:
        d = json.loads(f.read_text())
        r = CellResult(**d)
    except (ValueError, TypeError):
        return None
    p = paths(name)
    if (not r.stamp or r.stamp != cell_stamp(name) or r.gds_sha != file_hash(p["gds"])
            or r.pex_sha != file_hash(p["pex"])):
        return None
    return r


def reuse_or_run(names: list[str], report: Path | None = None) -> list[CellResult]:
    """Results of every cell: reused where the stamp proves them current, run otherwise."""
    kept = {n: r for n in names if (r := reusable(n)) is not None}
    todo = [n for n in names if n not in kept]
    print(f"scarp: {len(kept)} cell(s) reused from build/ (stamp current), {len(todo)} to run", flush=True)
    results = list(kept.values())
    if todo:
        results += run_all(todo, report=BUILD / "reports" / "results_rerun")
    results.sort(key=lambda r: r.cell)
    write_report(results, report or BUILD / "reports" / "results")
    return results


def workers() -> int:
    """Processes (one ngspice, KLayout... each) to run side by side: the cores this process may
    use (taskset), not the machine's."""
    return max(1, len(os.sched_getaffinity(0)) if hasattr(os, "sched_getaffinity") else os.cpu_count() or 1)


def run_all(names: list[str], steps=("gds", "drc", "lvs", "pex", "sim"), report: Path | None = None) -> list[CellResult]:
    n = min(workers(), len(names)) or 1
    print(f"scarp: {len(names)} cell(s), steps {'/'.join(steps)}, {n} process(es)", flush=True)
    results: list[CellResult] = []
    with ProcessPoolExecutor(max_workers=n) as ex:
        futs = {ex.submit(run_cell, name, steps): name for name in names}
        for f in as_completed(futs):
            r = f.result()
            results.append(r)
            print(f"[{len(results)}/{len(names)}] {r.cell}: {'ok' if r.ok else 'FAILED'} "
                  f"({r.seconds:.1f} s){' - ' + r.error if r.error else ''}", flush=True)
    results.sort(key=lambda r: r.cell)
    write_report(results, report or BUILD / "reports" / "results")
    return results


def table(results: list[CellResult]) -> str:
    rows = ["| cell | DRC errors | LVS | netgen | extracted sim | time (s) | result |",
            "|---|---:|---|---|---|---:|---|"]
    for r in results:
        drc = "-" if r.drc_errors is None else str(r.drc_errors)
        if r.drc_rules:
            drc += " (" + ", ".join(f"{k}: {v}" for k, v in sorted(r.drc_rules.items())) + ")"
        sim = r.sim.split(" ", 1)[0] if r.sim else ""
        res = "PASS" if r.ok else f"FAIL{': ' + r.error if r.error else ''}"
        rows.append(f"| {r.cell} | {drc} | {r.lvs} | {r.netgen} | {sim} | {r.seconds:.1f} | {res} |")
    return "\n".join(rows)


def write_report(results: list[CellResult], stem: Path) -> None:
    stem.parent.mkdir(parents=True, exist_ok=True)
    md = ["# Cell results", "", "Kit DRC (--no_density, counted from the lyrdb), kit LVS against the "
          "hand-written schematic (net check for cells without devices), Magic + netgen second "
          "opinion, extracted DC tests.", "", table(results), ""]
    from .tech import rule
    lu = max(rule("LU_a"), rule("LU_b"))
    md += [f"Tap spacing: the kit's latch-up rules LU.a/LU.b allow at most {lu:g} um from any "
           f"diffusion to a well or substrate tie, so tapless cells sit between scarp_tapdh cells "
           f"placed at most {2 * lu:g} um apart (edge to edge). Cells with devices carry their own "
           f"rail ties; fill cells have no diffusion.", ""]
    for r in results:
        if r.sim not in ("n/a", ""):
            md += [f"- {r.cell}: {r.sim}"]
    md += ["", "## Time per step (summed over cells)", "", step_table(results)]
    stem.with_suffix(".md").write_text("\n".join(md) + "\n")
    stem.with_suffix(".json").write_text(json.dumps([{**asdict(r), "ok": r.ok} for r in results], indent=1))
    print("\n" + table(results) + "\n\n" + step_table(results) + f"\n\nreport: {stem.with_suffix('.md')}", flush=True)


def step_table(results: list[CellResult]) -> str:
    """Seconds per step summed over the cells (CPU-side wall time of each cell's process)."""
    tot: dict[str, float] = {}
    for r in results:
        for k, v in r.steps.items():
            tot[k] = tot.get(k, 0.0) + v
    rows = ["| step | cells | total (s) | slowest cell (s) |", "|---|---:|---:|---|"]
    for k, v in tot.items():
        slow = max((r for r in results if k in r.steps), key=lambda r: r.steps[k])
        rows.append(f"| {k} | {sum(k in r.steps for r in results)} | {v:.1f} | {slow.cell} {slow.steps[k]:.1f} |")
    return "\n".join(rows)
