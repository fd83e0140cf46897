"""The `scarp` command: build, check and report the library's cells."""
from __future__ import annotations

import argparse
import sys
import time
from pathlib import Path

from . import cells, tech
from .verify.netlist import NetlistError
from .verify.tools import ToolError

STEPS = ("gds", "drc", "lvs", "pex", "sim")


def _names(args_cells: list[str]) -> list[str]:
    if not args_cells:
        return [c.name for c in cells.discover()]
    for n in args_cells:
        cells.load(n)  # clear error naming the folder for an unknown cell
    return args_cells


def cmd_list(a) -> int:
    for c in cells.discover():
        print(f"{c.name:16s} {c.family:6s} {c.function}")
    return 0


def _preflight(names: list[str]) -> None:
    """Before any process starts: the kit is there and every cell's yaml and schematic read;
    each problem is one line naming the file and the fix (raised, exit 2)."""
    from .verify.netlist import top_subckt
    tech.pdk_root()
    tech.kit_version()
    for n in names:
        spec = cells.load(n)
        if not spec.cdl.is_file():
            raise cells.CellError(f"{spec.cdl}: no schematic; write the cell's CDL there")
        top_subckt(spec.cdl, n)


def cmd_run(a) -> int:
    from . import flow
    steps = tuple(s for s in a.steps.split(",") if s)
    bad = [s for s in steps if s not in STEPS]
    if bad:
        raise ValueError(f"unknown step(s) {', '.join(bad)}; steps are {', '.join(STEPS)}")
    names = _names(a.cells)
    _preflight(names)
    results = flow.run_all(names, steps)
    failed = [r for r in results if not r.ok]
    if failed:
        first = next((r for r in failed if r.error), None)
        why = f" (first error: {first.cell}: {first.error})" if first else "; see build/reports/results.md"
        print(f"scarp: FAILED: {', '.join(r.cell for r in failed)}{why}", file=sys.stderr)
        return 1
    return 0


def cmd_gds(a) -> int:
    from .flow import paths, reusable
    from .layout.gds import write_gds
    names = _names(a.cells)
    _preflight(names)
    for n in names:
        t = time.time()
        if not a.force and reusable(n) is not None:
            print(f"{paths(n)['gds']} (current: built by `scarp run` from these sources)")
            continue
        print(f"{write_gds(cells.load(n), paths(n)['gds'])} ({time.time() - t:.1f} s)")
    return 0


def cmd_lef(a) -> int:
    from .flow import BUILD
    from .views.lef import write_lef
    from .views.lefcheck import check
    out = write_lef(cells.discover(), BUILD / "gds", Path(a.out))
    bad = check(out, BUILD / "gds")
    for b in bad:
        print(f"scarp lef: {b}", file=sys.stderr)
    print(f"{out}: {len(bad)} LEF-vs-GDS problem(s)")
    return 1 if bad else 0


def cmd_verilog(a) -> int:
    from .views.verilog import write_verilog
    print(write_verilog(cells.discover(), Path(a.out)))
    return 0


def cmd_cdl(a) -> int:
    from .views.cdl import write_cdl
    print(write_cdl(cells.discover(), Path(a.out)))
    return 0


def cmd_png(a) -> int:
    from .flow import BUILD, paths
    from .views.png import layout_png
    for n in _names(a.cells):
        print(layout_png(paths(n)["gds"], n, BUILD / "reports" / "png" / f"{n}.png"))
    return 0


def cmd_abut(a) -> int:
    from .block.abutment import build
    from .flow import BUILD
    from .verify.drc import run_drc
    from .views.png import layout_png
    top = "scarp_abut"
    t = time.time()
    gds = build(Path(a.case), BUILD / "gds" / f"{top}.gds", top)
    print(f"abutment array: {gds} ({time.time() - t:.1f} s); kit DRC...", flush=True)
    r = run_drc(gds, top, BUILD / "drc" / top)
    png = layout_png(gds, top, BUILD / "reports" / "png" / f"{top}.png", 1600)
    rep = BUILD / "reports" / "abutment.md"
    rules = ", ".join(f"{k}: {v}" for k, v in sorted(r.by_rule.items())) or "none"
    rep.write_text(f"# Abutment array\n\nplan: {a.case}\n\n| array | DRC errors | rules | time (s) |\n"
                   f"|---|---:|---|---:|\n| {top} | {r.errors} | {rules} | {time.time() - t:.1f} |\n\n"
                   f"picture: {png}\n")
    print(rep.read_text())
    return 0 if r.clean else 1


def cmd_block(a) -> int:
    from .block import pnr
    t = time.time()
    try:
        r = pnr.run_block(Path(a.lib_dir) if a.lib_dir else None, a.skip_orfs,
                          Path(a.out) if a.out else None)
    except pnr.BlockError as e:
        print(f"scarp: error: {str(e).splitlines()[0]}", file=sys.stderr)
        return 2
    print(pnr.summary_table(r))
    print(f"report: {a.out or pnr.ROOT / 'reports' / 'block.md'} ({time.time() - t:.0f} s)")
    return 0 if pnr.ok(r) else 1


def cmd_die(a) -> int:
    from .block import pnr
    from .die import flow
    t = time.time()
    try:
        r = flow.run_die(Path(a.lib_dir) if a.lib_dir else None, a.skip_orfs,
                         measure=not a.no_measure, rx=not a.no_rx)
    except pnr.BlockError as e:
        print(f"scarp: error: {str(e).splitlines()[0]}", file=sys.stderr)
        return 2
    print(flow.summary_table(r))
    print(f"report: {flow.ROOT / 'reports' / 'die.md'} ({time.time() - t:.0f} s)")
    return 0 if flow.ok(r) else 1


def cmd_lvreport(a) -> int:
    from .flow import BUILD
    from .lclayout.report import build_report
    print(build_report(Path(a.out), BUILD))
    return 0


def _built_netlist(name: str) -> Path:
    from .flow import paths
    p = paths(name)["pex"]
    if not p.is_file():
        raise ValueError(f"{p}: no extracted netlist; run `scarp run {name}` first")
    return p


def cmd_overstress(a) -> int:
    from .char import overstress
    from .flow import BUILD
    spec = cells.load(a.cell)
    t = time.time()
    res = overstress.run(spec, _built_netlist(a.cell), BUILD / "overstress" / a.cell, tuple(a.corners.split(",")))
    text = overstress.report(spec, res)
    out = Path(a.out or cells.repo_root() / "reports" / f"overstress_{a.cell}.md")
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(text.split("## Per device")[0])
    pngs = overstress.plot_modes(BUILD / "overstress" / a.cell, BUILD / "reports" / "png", a.cell)
    bad = [f"{r.corner}/{r.mode}" for r in res if not r.ok]
    print(f"waveforms: {len(pngs)} PNG(s) in {BUILD / 'reports' / 'png'}")
    print(f"overstress {a.cell}: {len(res) - len(bad)}/{len(res)} modes pass ({time.time() - t:.0f} s); report {out}")
    return 1 if bad else 0


def cmd_faults(a) -> int:
    from .char import faults
    from .flow import BUILD
    spec = cells.load(a.cell)
    t = time.time()
    res = faults.run(spec, BUILD / "faults" / a.cell, tuple(a.corners.split(",")))
    lines = [f"# Planted faults: {a.cell}", "", "Each fault is drawn into a copy of the layout (never the schematic), "
             "extracted with Magic and run through the overstress check (a `rate` fault: through the receiver "
             "bench at its rate, tt, which the intact cell passes); it must fail for its stated reason.",
             "Regenerate: `scarp faults " + a.cell + "`.", "",
             "| fault | expected reason | caught | first failures |", "|---|---|---|---|"]
    for r in res:
        lines.append(f"| {r.name} | {r.expect} | {'yes' if r.caught else 'NO'} | {'; '.join(r.reasons[:3])} |")
    out = Path(a.out or cells.repo_root() / "reports" / f"faults_{a.cell}.md")
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    missed = [r.name for r in res if not r.caught]
    print(f"faults {a.cell}: {len(res) - len(missed)}/{len(res)} caught ({time.time() - t:.0f} s)")
    return 1 if missed else 0


def cmd_inputcurrent(a) -> int:
    from .char import inputcurrent
    from .flow import BUILD
    spec = cells.load(a.cell)
    t = time.time()
    res = inputcurrent.run(spec, _built_netlist(a.cell), BUILD / "input_current" / a.cell, tuple(a.corners.split(",")))
    lines = [f"# Input current: {a.cell}", "", inputcurrent.DESCRIPTION, "",
             "Regenerate: `scarp inputcurrent " + a.cell + "`.", ""] + inputcurrent.report(res)
    for r in res:
        lines += [f"- {f}" for f in r.failures]
    out = Path(a.out or cells.repo_root() / "reports" / f"input_current_{a.cell}.md")
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    bad = [r for r in res if not r.ok]
    print(f"inputcurrent {a.cell}: {len(res) - len(bad)}/{len(res)} cases pass ({time.time() - t:.0f} s); report {out}")
    return 1 if bad else 0


def _bench_report(a, bench, step: str, report: str) -> int:
    """Run a benchmark module's ``run`` on the built cell; its text -> reports/<report>."""
    from .flow import BUILD, paths
    spec = cells.load(a.cell)
    text = bench.run(spec, _built_netlist(a.cell), paths(a.cell)["gds"], BUILD / step / a.cell,
                     tuple(a.corners.split(",")))
    out = Path(a.out or cells.repo_root() / "reports" / report)
    out.write_text(text)
    print(text)
    return 0


def cmd_bench(a) -> int:
    from .char import rxbench
    return _bench_report(a, rxbench, "bench", "receiver.md")


def cmd_damage(a) -> int:
    from .flow import BUILD
    from .verify import damage
    t = time.time()
    res = damage.run_all(_names(a.cells), BUILD / "gds", BUILD / "damage", BUILD / "reports" / "damage.md")
    missed = [f"{o.cell}/{o.cls}" for o in res if o.status == "MISSED"]
    print((BUILD / "reports" / "damage.md").read_text().split("## Every damage")[0])
    print(f"damage: {sum(o.status == 'caught' for o in res)} caught, {len(missed)} missed "
          f"({time.time() - t:.0f} s); report {BUILD / 'reports' / 'damage.md'}")
    if missed:
        print(f"scarp: damage not caught: {', '.join(missed)}", file=sys.stderr)
    return 1 if missed else 0


def cmd_kitxor(a) -> int:
    from .flow import BUILD, paths
    from .verify import kitxor
    res = [kitxor.compare(paths(n)["gds"], n) for n in _names(a.cells)]
    out = kitxor.report(res, BUILD / "reports" / "kitxor.md")
    print(out.read_text())
    eq = [r.cell for r in res if r.equal]
    if eq:
        print(f"scarp: cells equal to a kit cell: {', '.join(eq)}", file=sys.stderr)
    return 1 if eq else 0


def cmd_liberty(a) -> int:
    """Characterise every cell (ngspice on the extracted netlists) and write the Liberty files."""
    from .char.lib import simulate, write
    from .char.lib.corners import lib_corners
    names = _names(a.cells)
    corners = [c for c in a.corners.split(",") if c] if a.corners else list(lib_corners())
    t = time.time()
    if not a.write_only:
        simulate.characterise(names, corners)
    out = Path(a.out)
    if a.partial:
        from .char.lib.simulate import build_dir, model
        have = [n for n in names if not model(n).has_devices
                or all((build_dir() / "char" / c / f"{n}.json").is_file() for c in corners)]
        print(f"scarp liberty --partial: leaving out {', '.join(sorted(set(names) - set(have))) or 'nothing'}")
        names = have
    paths = write.write_libraries(names, corners, out)
    sec = time.time() - t
    print("| corner | cells | Liberty |\n|---|---:|---|")
    for c, p in zip(corners, paths):
        print(f"| {c} | {len(names)} | {p} |")
    print(f"scarp liberty: {len(names)} cell(s) x {len(corners)} corner(s) in {sec:.0f} s "
          f"({simulate.workers()} process(es))")
    return 0


def cmd_libcheck(a) -> int:
    """Re-check a Liberty file against ngspice with a deck and measurement of its own."""
    from .verify import libcheck
    import yaml
    points = None
    if a.points:
        pf = Path(a.points)
        try:
            points = (yaml.safe_load(pf.read_text()) or {})["points"]
        except (OSError, KeyError, TypeError, yaml.YAMLError) as e:
            raise cells.CellError(f"{pf}: no list of points ({type(e).__name__}); give "
                                  "points: [{cell, arc: A->X, slew: ns, load: pF}, ...]") from None
    t = time.time()
    jobs = libcheck.plan(Path(a.lib), _names(a.cells) if a.cells else None, points)
    print(f"scarp libcheck: {a.lib}, {len(jobs)} run(s)", flush=True)
    rows = libcheck.run(jobs, log=lambda m: print(m, flush=True))
    bad = libcheck.failed(rows)
    for r in bad:
        print("  FAIL " + r.line())
    table = libcheck.summary(rows)
    print(table)
    out = cells.repo_root() / "build" / "reports" / f"libcheck_{Path(a.lib).stem}.md"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(f"# {a.lib} re-checked (scarp libcheck)\n\n{table}\n\n"
                   + "".join(f"- {'ok' if r.ok else 'FAIL'} {r.line()}\n" for r in rows))
    print(f"scarp libcheck: {len(rows)} entries, {len(bad)} failed, {time.time() - t:.0f} s; {out}")
    return 1 if bad else 0


def cmd_libreport(a) -> int:
    from .char.lib.report import build_report
    print(build_report(Path(a.out)))
    return 0


def cmd_trxbench(a) -> int:
    from .char import txbench
    return _bench_report(a, txbench, "trxbench", "transceiver.md")


def cmd_margin(a) -> int:
    """Stress margin of the pad high level for each named cell -> reports/stress_margin.md."""
    from .char import margin
    from .flow import BUILD
    res = {}
    for name in a.cell.split(","):
        res[name] = margin.run(cells.load(name), _built_netlist(name), BUILD / "margin" / name, tuple(a.corners.split(",")))
    text = margin.report(res)
    out = Path(a.out or cells.repo_root() / "reports" / "stress_margin.md")
    out.write_text(text)
    print(text)
    return 0


def cmd_readme(a) -> int:
    from .views import readme
    return readme.run(Path(a.file), a.check)


def cmd_doctor(a) -> int:
    """Check the kit and every external tool, one line each."""
    import shutil
    ok = True
    try:
        print(f"kit       {tech.pdk_root()} ({tech.kit_version()})")
    except tech.KitError as e:
        print(f"kit       MISSING: {e}")
        ok = False
    for exe in ("klayout", "magic", "netgen", "ngspice"):
        p = shutil.which(exe)
        print(f"{exe:9s} {p or 'MISSING: not on PATH'}")
        ok &= bool(p)
    from .lclayout.run import venv_python
    lcl = venv_python()
    print(f"lclayout  {lcl if lcl.is_file() else f'MISSING: {lcl} (make setup builds it)'}")
    ok &= lcl.is_file()
    return 0 if ok else 1


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="scarp", description=__doc__)
    sub = ap.add_subparsers(dest="cmd", required=True)
    sub.add_parser("list", help="cells found in cells/").set_defaults(fn=cmd_list)
    p = sub.add_parser("run", help="generate and check cells side by side, then write the results table")
    p.add_argument("cells", nargs="*", help="cell names (default: every cell)")
    p.add_argument("--steps", default=",".join(STEPS), help=f"comma list of {', '.join(STEPS)}")
    p.set_defaults(fn=cmd_run)
    p = sub.add_parser("gds", help="write GDS only (kept if `scarp run` built it from the same sources)")
    p.add_argument("cells", nargs="*")
    p.add_argument("--force", action="store_true", help="rebuild even if current")
    p.set_defaults(fn=cmd_gds)
    p = sub.add_parser("png", help="a PNG of each cell's layout")
    p.add_argument("cells", nargs="*")
    p.set_defaults(fn=cmd_png)
    p = sub.add_parser("lef", help="write the library LEF")
    p.add_argument("--out", default=str(cells.repo_root() / "lib" / "scarp_dh.lef"))
    p.set_defaults(fn=cmd_lef)
    p = sub.add_parser("verilog", help="write the library's Verilog models (lib/scarp.v)")
    p.add_argument("--out", default=str(cells.repo_root() / "lib" / "scarp.v"))
    p.set_defaults(fn=cmd_verilog)
    p = sub.add_parser("cdl", help="write the library's schematics (lib/scarp.cdl)")
    p.add_argument("--out", default=str(cells.repo_root() / "lib" / "scarp.cdl"))
    p.set_defaults(fn=cmd_cdl)
    p = sub.add_parser("liberty", help="characterise the cells and write lib/scarp_<corner>.lib")
    p.add_argument("cells", nargs="*", help="cell names (default: every cell)")
    p.add_argument("--corners", default="", help="comma list (default: every corner of the table)")
    p.add_argument("--out", default=str(cells.repo_root() / "build" / "lib"),
                   help="folder for the Liberty files (make liberty writes lib/)")
    p.add_argument("--write-only", action="store_true", help="write from build/char results, no simulation")
    p.add_argument("--partial", action="store_true",
                   help="with --write-only: leave out cells not characterised yet (an early, incomplete file)")
    p.set_defaults(fn=cmd_liberty)
    p = sub.add_parser("libcheck", help="re-check a Liberty file against ngspice (own deck and measurement)")
    p.add_argument("cells", nargs="*", help="cell names (default: every cell with timing)")
    p.add_argument("--lib", default=str(cells.repo_root() / "lib" / "scarp_tt.lib"))
    p.add_argument("--points", default="", help="a YAML of points (cell, arc, slew, load) instead of the tables'")
    p.set_defaults(fn=cmd_libcheck)
    p = sub.add_parser("libreport", help="reports/library.md: our cells at tt beside the kit's")
    p.add_argument("--out", default=str(cells.repo_root() / "reports" / "library.md"))
    p.set_defaults(fn=cmd_libreport)
    p = sub.add_parser("abut", help="build the abutment array with kit cells and run the kit DRC on it")
    p.add_argument("--case", default=str(cells.repo_root() / "tests" / "cases" / "abutment.yaml"))
    p.set_defaults(fn=cmd_abut)
    p = sub.add_parser("block", help="place and route the block with ORFS, then STA, kit DRC and LVS")
    p.add_argument("--lib-dir", default=None, help="folder with scarp_{tt,ss,ff}.lib (default lib/)")
    p.add_argument("--skip-orfs", action="store_true", help="judge the existing ORFS result again")
    p.add_argument("--out", default=None, help="report (default reports/block.md)")
    p.set_defaults(fn=cmd_block)
    p = sub.add_parser("die", help="the test die: pad ring, ORFS core, seal ring; kit DRC/LVS; ring and receiver measurements")
    p.add_argument("--lib-dir", default=None, help="folder with scarp_{tt,ss,ff}.lib (default lib/)")
    p.add_argument("--skip-orfs", action="store_true", help="judge the existing ORFS result again")
    p.add_argument("--no-measure", action="store_true", help="skip the ngspice measurements")
    p.add_argument("--no-rx", action="store_true", help="measure the rings only (no receiver array)")
    p.set_defaults(fn=cmd_die)
    p = sub.add_parser("lvreport", help="the lclayout pieces beside the kit's cells (area, delay)")
    p.add_argument("--out", default=str(cells.repo_root() / "reports" / "lv_pieces.md"))
    p.set_defaults(fn=cmd_lvreport)
    for name, fn, hlp in (("overstress", cmd_overstress, "per-device stress of the extracted cell in its modes"),
                          ("faults", cmd_faults, "plant the cell's faults in layout copies; all must be caught"),
                          ("inputcurrent", cmd_inputcurrent, "the pad left to a pull resistor: the cell must not drive it"),
                          ("bench", cmd_bench, "receiver benchmark (rate, delay, static current, area)"),
                          ("trxbench", cmd_trxbench, "transceiver benchmark (transmit delay, edges, rate, drive; receive rate)"),
                          ("margin", cmd_margin, "highest pad voltage every device holds at DC (comma list of cells)")):
        p = sub.add_parser(name, help=hlp)
        p.add_argument("cell")
        p.add_argument("--corners", default={"faults": "tt", "bench": "tt,ss,ff", "margin": "tt,ss,ff"}.get(name, "tt,ss"))
        p.add_argument("--out", default=None)
        p.set_defaults(fn=fn)
    p = sub.add_parser("damage", help="damage copies of the built cells; every damage must be caught")
    p.add_argument("cells", nargs="*")
    p.set_defaults(fn=cmd_damage)
    p = sub.add_parser("kitxor", help="XOR each built cell against the kit's cells of its size (none may be equal)")
    p.add_argument("cells", nargs="*")
    p.set_defaults(fn=cmd_kitxor)
    p = sub.add_parser("readme", help="write README.md's figures from the build (--check: change nothing, exit 1 if one differs)")
    p.add_argument("--check", action="store_true")
    p.add_argument("--file", default=str(cells.repo_root() / "README.md"))
    p.set_defaults(fn=cmd_readme)
    sub.add_parser("doctor", help="check the kit and the tools").set_defaults(fn=cmd_doctor)
    a = ap.parse_args(argv)
    try:
        return a.fn(a)
    except (tech.KitError, cells.CellError, ToolError, NetlistError, ValueError) as e:
        print(f"scarp: error: {str(e).splitlines()[0]}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
