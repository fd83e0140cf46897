"""The test die: the kit's sg13g2_io pad ring around a core of our cells and the kit's,
placed and routed by OpenROAD-flow-scripts (die/), the kit's seal ring merged in, then the
kit's DRC and LVS on the merged GDS. Reuses the block flow (block/pnr.py) on die/."""
from __future__ import annotations

import os
import re
import shutil
import subprocess
import time
from collections import Counter
from pathlib import Path

import klayout.db as kdb

from .. import cells, tech
from ..block import pnr
from ..verify.drc import count_lyrdb
from ..verify.tools import kit_python, run

ROOT = cells.repo_root()
SRC = ROOT / "die"
BUILD = ROOT / "build" / "die"
TOP = "scarp_die"
IO_CDL = "libs.ref/sg13g2_io/cdl/sg13g2_io.cdl"
SEALRING = "libs.tech/klayout/tech/scripts/sealring.py"
#: the kit's io cells in the pad ring: pads, io fillers, corners
KIT_IO_CELL = re.compile(r"^(sg13g2_IOPad\w*|sg13g2_Filler\d+|sg13g2_Corner)$")
#: everything of the pad ring: the kit's io cells, our bond pads, the seal ring
IO_MASTER = re.compile(rf"^({KIT_IO_CELL.pattern[1:-1]}|scarp_bondpad|scarp_die_sealring)$")


def _say(msg: str) -> None:
    print(f"[die] {msg}", flush=True)


def _config_box(var: str) -> tuple[float, float, float, float]:
    """`export <var> = x0 y0 x1 y1` of die/config.mk, in um."""
    for ln in (SRC / "config.mk").read_text().splitlines():
        if ln.startswith(f"export {var}"):
            x0, y0, x1, y1 = map(float, ln.split("=", 1)[1].split())
            return x0, y0, x1, y1
    raise pnr.BlockError(f"{SRC / 'config.mk'}: no `export {var}`; add it")


def die_size() -> tuple[float, float]:
    """The die's width and height in um, from DIE_AREA in die/config.mk."""
    x0, y0, x1, y1 = _config_box("DIE_AREA")
    return x1 - x0, y1 - y0


def core_box() -> tuple[float, float, float, float]:
    """CORE_AREA of die/config.mk in um."""
    return _config_box("CORE_AREA")


def io_cdl(out: Path) -> Path:
    """The kit's sg13g2_io CDL for the kit's LVS: its resistors name their model
    `$[res_rppd]`, which the kit's LVS netlist reader (custom_reader.lvs, RES_DEV in
    globals.lvs: rsil, rppd, rhigh) does not know ("Can't find a value for a R ... device"),
    so the copy in build/ names it `$[rppd]`; nothing else changes."""
    src = tech.kit_file(IO_CDL).read_text()
    n = src.count("$[res_rppd]")
    if n == 0:
        raise pnr.BlockError(f"{tech.kit_file(IO_CDL)}: no $[res_rppd] resistor; drop the io_cdl rewrite")
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(f"* {IO_CDL}: resistor model res_rppd named rppd ({n} resistors) for the kit LVS reader\n"
                   + src.replace("$[res_rppd]", "$[rppd]"))
    return out


def sealring(out: Path) -> Path:
    """The kit's seal ring (its KLayout generator) for the die's size."""
    w, h = die_size()
    env = dict(os.environ, KLAYOUT_PATH=str(tech.kit_file("libs.tech/klayout")))
    cmd = ["klayout", "-n", "sg13g2", "-zz", "-r", str(tech.kit_file(SEALRING)),
           "-rd", f"width={w:g}", "-rd", f"height={h:g}", "-rd", f"output={out}"]
    log = out.with_suffix(".log")
    with open(log, "w") as f:
        rc = subprocess.run(cmd, stdout=f, stderr=subprocess.STDOUT, env=env).returncode
    if rc != 0 or not out.is_file():
        raise pnr.BlockError(f"{log}: the kit's sealring.py failed (rc {rc})")
    return out


FILLER = "libs.tech/klayout/tech/scripts/filler.py"


def fill(gds: Path, out: Path) -> Path:
    """The kit's filler generator (Activ/GatPoly, Metal1-5 and TopMetal fill) over the merged
    die, for the kit's density rules."""
    env = dict(os.environ, KLAYOUT_PATH=str(tech.kit_file("libs.tech/klayout")),
               PDK_ROOT=str(tech.pdk_root().parent), PDK=tech.pdk_root().name)
    cmd = ["klayout", "-n", "sg13g2", "-zz", "-r", str(tech.kit_file(FILLER)),
           "-rd", f"output_file={out}", str(gds)]
    out.parent.mkdir(parents=True, exist_ok=True)
    log = out.with_suffix(".log")
    with open(log, "w") as f:
        rc = subprocess.run(cmd, stdout=f, stderr=subprocess.STDOUT, env=env).returncode
    if rc != 0 or not out.is_file():
        raise pnr.BlockError(f"{log}: the kit's filler.py failed (rc {rc})")
    return out


def gatpoly_bands(gds: Path) -> list[tuple[str, float, float]]:
    """GatPoly density (drawn and fill, merged) of the filled die by region, from its layout:
    the core area, the kit io cells (pads, corners, io fillers: their instance boxes), our bond
    pads, and the rest (core-to-pad-ring band and seal-ring band). Rows (region, um^2, %)."""
    ly = kdb.Layout()
    ly.read(str(gds))
    top = ly.cell(TOP)
    um = lambda b: kdb.Region(kdb.Box(*[round(v / ly.dbu) for v in b]))
    gp = kdb.Region()
    for name in ("GatPoly", "GatPoly.filler"):
        li = ly.find_layer(*tech.layer(name))
        if li is not None:
            gp += kdb.Region(top.begin_shapes_rec(li))
    gp.merge()
    io, pads = kdb.Region(), kdb.Region()
    for inst in top.each_inst():
        n = inst.cell.name
        if n == "scarp_bondpad":
            pads.insert(inst.bbox())
        elif KIT_IO_CELL.match(n):
            io.insert(inst.bbox())
    w, h = die_size()
    die = um((0, 0, w, h))
    core = um(core_box())
    io.merge()
    pads = pads.merged() - io
    rest = die - core - io - pads
    rows = []
    for name, reg in (("core area", core), ("kit io cells", io), ("bond pads", pads),
                      ("rest (pad ring to core, seal ring)", rest), ("die", die)):
        a = reg.area() * ly.dbu ** 2
        rows.append((name, a, 100 * (gp & reg).area() * ly.dbu ** 2 / a if a else 0.0))
    return rows


def merge_sealring(die_gds: Path, ring_gds: Path, out: Path) -> Path:
    """The seal ring's top cell placed at the origin inside the die's top cell."""
    ly = kdb.Layout()
    ly.read(str(die_gds))
    top = ly.cell(TOP)
    rl = kdb.Layout()
    rl.read(str(ring_gds))
    rtop = rl.top_cell()
    new = ly.create_cell("scarp_die_sealring")
    new.copy_tree(rtop)
    top.insert(kdb.CellInstArray(new.cell_index(), kdb.Trans()))
    ly.write(str(out))
    return out


def read_drc(rd: Path) -> dict:
    """Counts of a kit DRC run: its *_full.lyrdb when the run finished, else the tables it
    has written so far (named in "tables", so the report says the run was partial)."""
    dbs = sorted(rd.glob("*_full.lyrdb"))
    tables = None
    if not dbs:
        dbs = sorted(rd.glob("*.lyrdb"))
        tables = [p.stem.rsplit("_", 1)[-1] for p in dbs]
    if not dbs:
        raise pnr.BlockError(f"{rd / 'run.log'}: run_drc.py left no *.lyrdb; read the log")
    c = Counter()
    for p in dbs:
        c.update(count_lyrdb(p))
    return {"errors": sum(c.values()), "by_rule": dict(c), "report": dbs[0], "tables": tables}


def read_lvs(rd: Path) -> dict:
    from ..verify.lvs import read_lvsdb
    dbs = sorted(rd.glob("*.lvsdb"))
    if not dbs:
        raise pnr.BlockError(f"{rd / 'run.log'}: run_lvs.py left no .lvsdb; read the log")
    ok, detail = read_lvsdb(dbs[0])
    return {"match": ok, "detail": detail, "db": dbs[0]}


def drc(gds: Path, density: bool, rd: Path) -> dict:
    if rd.exists():
        shutil.rmtree(rd)
    rd.mkdir(parents=True)
    # one KLayout per rule table, as many at a time as there are cores: on the die this is
    # faster than --mp=1 (measured on 2 cores: 458 s against 604 s, the same 863 rules), unlike
    # on a cell (RECIPES.md)
    cmd = [kit_python(), str(tech.kit_file(pnr.RUN_DRC)), f"--path={gds}", f"--topcell={TOP}",
           f"--mp={len(os.sched_getaffinity(0))}", f"--run_dir={rd}"] + ([] if density else ["--no_density"])
    run(cmd, rd / "run.log")
    dbs = sorted(rd.glob("*_full.lyrdb"))
    if not dbs:
        raise pnr.BlockError(f"{rd / 'run.log'}: run_drc.py left no *_full.lyrdb; read the log")
    c = count_lyrdb(dbs[0])
    return {"errors": sum(c.values()), "by_rule": dict(c), "report": dbs[0]}


def core_cdl(src: Path, out: Path) -> Path:
    """The die's schematic without the pad ring: every instance of a kit io cell, corner,
    io filler or bond pad dropped from the top subcircuit, and with them the top's pad and
    IOVDD/IOVSS pins. (Continuation lines are joined.)"""
    joined: list[str] = []
    for ln in src.read_text().splitlines():
        if ln.startswith("+") and joined:
            joined[-1] += " " + ln[1:]
        else:
            joined.append(ln)
    lines, intop, found = [], False, False
    for ln in joined:
        f = ln.split()
        if f and f[0].upper() == ".SUBCKT" and f[1] == TOP:
            intop = found = True
            ln = " ".join([f[0], TOP] + [p for p in f[2:] if not p.startswith("pad_") and p not in ("IOVDD", "IOVSS")])
        elif f and f[0].upper() == ".ENDS":
            intop = False
        elif intop and f and f[0].upper().startswith("X") and IO_MASTER.match(f[-1]):
            continue
        lines.append(ln)
    if not found:
        raise pnr.BlockError(f"{src}: no .SUBCKT {TOP}; write the die's CDL first")
    out.write_text("\n".join(lines) + "\n")
    return out


def core_gds(src: Path, out: Path) -> Path:
    """The merged die without its pad ring, corners, io fillers, bond pads and seal ring."""
    ly = kdb.Layout()
    ly.read(str(src))
    top = ly.cell(TOP)
    for inst in list(top.each_inst()):
        if IO_MASTER.match(inst.cell.name):
            inst.delete()
    ly.cleanup()
    ly.write(str(out))
    return out


def core_lvs(merged: Path, cdl: Path, rd: Path) -> dict:
    """Kit LVS (deep) of the die without its pad ring: everything but the kit's io cells,
    whose own layouts do not match the kit's netlist (see the report), so that the full
    die's LVS skips its top level. Catches shorts and opens of the core and its power
    grid up to the pad ring's edge."""
    rd.mkdir(parents=True, exist_ok=True)
    g = core_gds(merged, rd.parent / f"{TOP}_core.gds")
    c = core_cdl(cdl, rd.parent / f"{TOP}_core.cdl")
    r = pnr.lvs(g, c, rd)
    nets = _lvs_mismatched_nets(r["db"])
    r["nets"] = nets
    return r


IO_GDS = "libs.ref/sg13g2_io/gds/sg13g2_io.gds"


def kit_io_lvs(census: dict, io_cdl_path: Path, rd: Path) -> dict[str, dict]:
    """Every kit io cell the die uses (pads and io fillers), alone: the kit's own layout
    (sg13g2_io.gds) against the kit's own netlist (the CDL copy of io_cdl), with the kit's LVS
    in deep mode. Where these fail, the full die's LVS cannot match at its top level (the
    kit deck skips a top whose subcircuits mismatch); the report shows this run beside it."""
    from ..verify.lvs import kit_lvs
    out = {}
    for name in sorted(census):
        if not KIT_IO_CELL.match(name) or name == "sg13g2_Corner":
            continue        # the corner has no devices (the kit deck mismatches any such cell)
        d = rd / name
        if d.exists():
            shutil.rmtree(d)
        d.mkdir(parents=True)
        ok, detail, _ = kit_lvs(tech.kit_file(IO_GDS), io_cdl_path, name, d, ("--run_mode=deep",))
        out[name] = {"match": ok, "detail": detail}
    return out


def _lvs_mismatched_nets(db: Path) -> list[str]:
    l = kdb.LayoutVsSchematic()
    l.read(str(db))
    x = l.xref()
    out = []
    for cp in x.each_circuit_pair():
        if cp.first() is None or cp.first().name != TOP:
            continue
        for np_ in x.each_net_pair(cp):
            if str(np_.status()) != "Match":
                a, b = np_.first(), np_.second()
                out.append(f"{a.expanded_name() if a else '-'} / {b.expanded_name() if b else '-'}")
    return out


def report_existing(times: dict, meas: dict | None, notes: list[str] | None = None) -> dict:
    """The report from the results a finished run left in build/die (no tool re-run):
    DRC and LVS databases, the routed database, the measurements passed in."""
    pnr.set_design(SRC, TOP, BUILD)
    d = pnr.orfs_dirs()
    def _try(fn, rd):
        try:
            return fn(rd)
        except pnr.BlockError:
            return None     # that run has not finished: the report says so
    r = {"times": times, "drc": _try(read_drc, BUILD / "drc"), "drc_density": _try(read_drc, BUILD / "drc_filled"),
         "lvs": _try(read_lvs, BUILD / "lvs"), "core_lvs": _try(read_lvs, BUILD / "lvs_core"), "die_um": die_size(), "meas": meas, "notes": notes or []}
    r["census"], r["area"] = pnr.census(d)
    png(BUILD / f"{TOP}.gds", ROOT / "build" / "reports" / "die.png")
    write_report(r, ROOT / "reports" / "die.md")
    return r


def run_die(lib_dir: Path | None = None, skip_orfs: bool = False, measure: bool = True,
            rx: bool = True, density: bool = True, corners: tuple[str, ...] = ("tt", "ss", "ff"),
            report: Path | None = ROOT / "reports" / "die.md") -> dict:
    """The whole die flow: ORFS, seal ring, kit DRC (--no_density; with density on the filled
    die unless density=False), kit LVS (whole die, without the pad ring, each kit io cell
    alone), the rings at `corners` and the receiver array at those of tt/ss (unless rx=False),
    the report (to `report`; None: none) and the PNGs."""
    pnr.set_design(SRC, TOP, BUILD)
    r: dict = {"times": {}}
    libs, flow = pnr.check_inputs(lib_dir)
    BUILD.mkdir(parents=True, exist_ok=True)
    pnr.write_straps_tcl(BUILD / "straps.tcl")
    pnr.write_vdd_pins_tcl(BUILD / "vdd_pins.tcl")   # die/antenna_scope.tcl
    from . import bondpad
    bondpad.build(BUILD)      # die/config.mk: IO_BONDPAD_NAME scarp_bondpad from build/die
    d = pnr.orfs_dirs()
    if not skip_orfs:
        if (BUILD / "orfs").exists():
            shutil.rmtree(BUILD / "orfs")
        pnr.run_orfs(flow, libs, r["times"])
    gds = d["results"] / "6_final.gds"
    if not gds.is_file():
        raise pnr.BlockError(f"{gds}: no final GDS; run `scarp die` without --skip-orfs")
    t0 = time.time()
    ring = sealring(BUILD / "sealring.gds")
    merged = merge_sealring(gds, ring, BUILD / f"{TOP}.gds")
    r["times"]["seal ring + merge"] = time.time() - t0
    _say(f"merged die GDS {merged}")
    t0 = time.time()
    r["drc"] = drc(merged, False, BUILD / "drc")
    r["times"]["kit DRC --no_density"] = time.time() - t0
    _say(f"kit DRC --no_density: {r['drc']['errors']} errors {r['drc']['by_rule']}")
    t0 = time.time()
    cdl = pnr.write_cdl(d, pnr.cell_cdl(BUILD / "scarp_cells.cdl"), (io_cdl(BUILD / "sg13g2_io_lvs.cdl"), SRC / "bondpad.cdl"))
    r["times"]["write_cdl"] = time.time() - t0
    t0 = time.time()
    r["lvs"] = pnr.lvs(merged, cdl)
    r["times"]["kit LVS deep"] = time.time() - t0
    _say(f"kit LVS: {'match' if r['lvs']['match'] else 'MISMATCH'} {r['lvs']['detail']}")
    t0 = time.time()
    r["core_lvs"] = core_lvs(merged, cdl, BUILD / "lvs_core")
    r["times"]["kit LVS deep, die without pad ring"] = time.time() - t0
    _say(f"kit LVS without the pad ring: {'match' if r['core_lvs']['match'] else 'MISMATCH'}")
    t0 = time.time()
    r["census"], r["area"] = pnr.census(d)
    r["kit_io_lvs"] = kit_io_lvs(r["census"], BUILD / "sg13g2_io_lvs.cdl", BUILD / "lvs_kit_io")
    r["times"]["kit LVS deep, each kit io cell alone"] = time.time() - t0
    _say("kit io cells alone against the kit's CDL: "
         + ", ".join(f"{k} {'match' if v['match'] else 'MISMATCH'}" for k, v in r["kit_io_lvs"].items()))
    r["drc_density"] = None
    if density:
        t0 = time.time()
        filled = fill(merged, BUILD / "fill" / f"{TOP}_filled.gds")
        r["times"]["kit filler.py"] = time.time() - t0
        t0 = time.time()
        r["drc_density"] = drc(filled, True, BUILD / "drc_filled")
        r["times"]["kit DRC with density"] = time.time() - t0
        _say(f"kit DRC with density: {r['drc_density']['errors']} errors {r['drc_density']['by_rule']}")
        r["gatpoly"] = gatpoly_bands(filled)
    r["die_um"] = die_size()
    png(merged, ROOT / "build" / "reports" / "die.png")
    if measure:
        from . import measure as ms
        t0 = time.time()
        _say("measurements (ngspice on extracted netlists) ...")
        r["meas"] = ms.run_all(BUILD / "meas", d["results"], corners=corners,
                               rx_corners=tuple(c for c in corners if c in ("tt", "ss")) if rx else ())
        r["times"]["measurements"] = time.time() - t0
        ms.rings_png(BUILD / "meas", ROOT / "build" / "reports" / "die_rings.png")
    if report:
        write_report(r, report)
    return r


def png(gds: Path, out: Path) -> Path:
    from ..views.png import layout_png
    return layout_png(gds, TOP, out, 1400)


def ok(r: dict) -> bool:
    """The die passes what is ours to pass: kit DRC --no_density 0, kit LVS of the die without
    its pad ring a match, and every ring / receiver figure measured (with measurements on).
    The whole-die LVS is reported beside it; it fails inside the kit's io cells."""
    meas_ok = all("error" not in v and "stall" not in v for v in (r.get("meas") or {}).values())
    return r["drc"]["errors"] == 0 and r["core_lvs"]["match"] and meas_ok


def summary_table(r: dict) -> str:
    rows = [("die", f"{r['die_um'][0]:g} x {r['die_um'][1]:g} um"),
            ("kit DRC --no_density", f"{r['drc']['errors']} errors"),
            ("kit DRC with density", f"{r['drc_density']['errors']} errors" if r.get("drc_density") else "not run"),
            ("kit LVS, die without pad ring", "match" if r["core_lvs"]["match"] else "MISMATCH"),
            ("kit LVS, whole die", "match" if r["lvs"]["match"] else "MISMATCH (kit io cells, see report)")]
    for k, v in sorted((r.get("meas") or {}).items()):
        rows.append((f"{k[0]} {k[1]}", v.get("error") or (f"{v['freq_mhz']:.0f} MHz" if "freq_mhz" in v
                     else f"{min(v['fmax_ghz']):.2f} GHz (slowest receiver)")))
    rows.append(("run time", f"{sum(r['times'].values()):.0f} s"))
    w = max(len(a) for a, _ in rows)
    return "\n".join(f"{a:<{w}}  {b}" for a, b in rows)


def _rules(d: dict) -> str:
    s = ", ".join(f"{k} {v}" for k, v in sorted(d["by_rule"].items())) or "none"
    if d.get("tables"):
        s += f"; partial: only the finished table(s) {', '.join(d['tables'])} counted"
    return s


def pad_sides() -> dict[str, int]:
    """Pads per side from die/config.mk's IO_<SIDE>_PINS."""
    out = {}
    for ln in (SRC / "config.mk").read_text().splitlines():
        m = re.match(r"^export IO_(NORTH|EAST|SOUTH|WEST)_PINS\s*=\s*(.*)$", ln)
        if m:
            out[m.group(1).lower()] = len(m.group(2).split())
    return out


def _verdict(x: dict | None, nf: str) -> str:
    if not x:
        return nf
    return f"**{'match' if x['match'] else 'MISMATCH'}** ({x['detail']})"


def write_report(r: dict, out: Path) -> Path:
    w, h = r["die_um"]
    a = r["area"]
    sides = pad_sides()
    md = ["# The test die (make die)", "",
          "The kit's sg13g2_io pad ring (the platform's pad.tcl) and seal ring (the kit's sealring.py) "
          "around a core placed and routed by OpenROAD-flow-scripts (ihp-sg13g2, untouched) with "
          "our cells; design files in `die/`. Written by `scarp die` (`scarpshift.die.flow`); every "
          "number below was measured by that run.", "",
          "## Size", "",
          f"- Die {w:g} x {h:g} um = {w * h / 1e6:.3f} mm^2, pad-limited: {sum(sides.values())} pads ("
          + ", ".join(f"{v} {k}" for k, v in sides.items()) + "); with the platform's 180 um pad cells, "
          "70 um bond pads and 70 um seal-ring offset, the five 80 um pads of the longest side set the "
          "edge: 2 x (70 + 70 + 180) + 5 x 80 = 1040 um.",
          f"- Core {a['core_w']:.1f} x {a['core_h']:.1f} um; our cells: {a['ours'] - r['census'].get('scarp_bondpad', 0)} "
          f"instances in the core, dont-touch {a['dont_touch_ours']} (block/dont_touch.tcl), and "
          f"{r['census'].get('scarp_bondpad', 0)} bond pads (`scarpshift.die.bondpad`).", ""]
    md += ["## Cells", "", "| cell | count |", "|---|---:|"]
    md += [f"| {k} | {v} |" for k, v in sorted(r["census"].items()) if not k.startswith(("sg13g2_Filler", "sg13g2_fill", "sg13g2_decap"))]
    nf = "**not run**"
    md += ["", "## Physical verification of the merged GDS (die + seal ring)", "",
           f"- Kit DRC `--no_density`: " + (f"**{r['drc']['errors']} errors** ({_rules(r['drc'])})" if r.get("drc") else nf),
           f"- Kit DRC with density, on the die after the kit's filler generator (filler.py: Activ/GatPoly, "
           "Metal1-5, TopMetal fill): " + (f"**{r['drc_density']['errors']} errors** ({_rules(r['drc_density'])})" if r.get("drc_density") else nf),
           "- Kit LVS (`--run_mode=deep`) of the whole die, netlist from `write_cdl -include_fillers` with "
           "the kit stdcell CDL, the kit sg13g2_io CDL and ours: " + _verdict(r.get("lvs"), nf),
           "- Kit LVS (deep) of the die without its pad ring (kit io cells, corners, io fillers, "
           "bond pads and seal ring taken out of the layout, their instances and the pad pins out "
           "of the netlist; `flow.core_lvs`): " + _verdict(r.get("core_lvs"), nf)
           + (f"; nets not matched: {', '.join(r['core_lvs']['nets'])}" if r.get("core_lvs", {}) and r["core_lvs"].get("nets") else ""),
           ""]
    if r.get("gatpoly"):
        md += ["GatPoly density (drawn and fill) of the filled die by region, from its layout "
               "(`flow.gatpoly_bands`); the kit's global GatPoly minimum is checked by GFil.g:", "",
               "| region | area (um^2) | GatPoly |", "|---|---:|---:|"]
        md += [f"| {n} | {a:.0f} | {d:.2f} % |" for n, a, d in r["gatpoly"]]
        md += [""]
    kio = r.get("kit_io_lvs")
    if kio:
        bad = [k for k, v in kio.items() if not v["match"]]
        md += ["### The kit's io cells alone (`flow.kit_io_lvs`)", "",
               "Each kit io cell the die uses, from the kit's own GDS against the kit's own CDL, with "
               "the kit's LVS (deep). The kit deck skips a top circuit whose subcircuits do not match, "
               "so while these fail the whole die cannot match at its top level; the core LVS above "
               "is the die's check up to the pad ring's edge.", "",
               "| kit io cell | alone vs the kit CDL | circuits |", "|---|---|---|"]
        md += [f"| {k} | {'match' if v['match'] else 'MISMATCH'} | {v['detail']} |" for k, v in kio.items()]
        md += ["", f"{len(bad)} of {len(kio)} fail alone." if bad else "All match alone.", ""]
    if r.get("meas"):
        from .measure import NPAIR, RAMP, T_EN, supplies
        m = r["meas"]
        md += ["## Rings as routed on the die", "",
               "Deck per ring (scarpshift.die.dering): the die's final netlist (6_final.v) and the "
               "routed wiring of every net the ring touches from the die's SPEF (OpenRCX, the "
               "platform's rcx_patterns.rules: every R and C node by node; coupling to nets outside "
               "the deck taken to ground), our cells from their Magic-extracted netlists with "
               "parasitic caps, the kit's standard cells from the kit's netlist; the divider's first "
               "flop as the load it is; ideal supplies (the PDN's resistance is not in the deck), "
               f"ramped together from 0 V over {RAMP * 1e9:g} ns as at power-up; the enable pad "
               f"replaced by a source that rises at {T_EN * 1e9:g} ns; the reset held released.", "",
               "Waveforms: build/reports/die_rings.png; the die: build/reports/die.png.", "",
               f"{NPAIR} pairs per ring behind a sg13g2_nand2_1 enable; per-pair delay = mean 50 % "
               "delay from the ring's first 1.2 V node to its last / pairs.", "",
               "| corner | VDD / VDD2 / VDDH (V) | thin-oxide ring (MHz) | per pair (ps) | hv ring (MHz) | per pair (ps) | "
               "frequency ratio thin/hv |", "|---|---|---:|---:|---:|---:|---:|"]
        for cn in ("tt", "ss", "ff"):
            lv, hv = m.get(("lv", cn)), m.get(("hv", cn))
            s = supplies(cn)
            cell = lambda x: (f"{x['freq_mhz']:.0f} | {x['pair_ps']:.0f} ({x['cycles']} cycles)" if x and "freq_mhz" in x
                              else f"**{(x or {}).get('error', 'not measured')}** | ")
            ratio = f"{lv['freq_mhz'] / hv['freq_mhz']:.2f}" if lv and hv and "freq_mhz" in lv and "freq_mhz" in hv else ""
            md.append(f"| {cn} | {s['VDD']:g} / {s['VDD2']:g} / {s['VDDH']:g} | {cell(lv)} | {cell(hv)} | {ratio} |")
        for kind, label in (("lv", "thin-oxide"), ("hv", "hv")):
            wc = (m.get((kind, "tt")) or {}).get("wire_cap_ff")
            if wc:
                md.append("")
                md.append(f"Routed wire capacitance of the {label} ring's nets (SPEF, fF): "
                          + ", ".join(f"{k} {v:.1f}" for k, v in wc.items()))
        md += ["", "## Receivers on the stressed pad (IOPadAnalog with its clamps, diodes and "
               "secondary protection in the path, 50 ohm source)", "",
               "| corner | receiver | max square-wave rate (GHz) | PAD->DIN rise / fall (ns) |",
               "|---|---:|---:|---|"]
        for cn in ("tt", "ss"):
            x = m.get(("rx", cn)) or {}
            if "fmax_ghz" not in x:
                why = x.get("error") or x.get("stall") or "not run"
                md.append(f"| {cn} | all | **not measured**: {why} | |")
                continue
            for i, f in enumerate(x["fmax_ghz"]):
                dr, df = x["delay_ns"][i]
                md.append(f"| {cn} | {i} | {f:.2f} (next step {x['bracket_ghz'][i][1]:.2f} fails) | {dr:.3f} / {df:.3f} |")
        fw = {cn: m[("rx", cn)]["esd_forward_v"] for cn in ("tt", "ss") if "esd_forward_v" in (m.get(("rx", cn)) or {})}
        if fw:
            from .measure import ESD_FORWARD_MAX, TT0_CARDS
            md += ["", "The kit's pad netlist (sg13g2_IOPadAnalog: clamps, DC diodes, secondary protection, "
                   "rppd) and the kit's resistor and diode corners are in the deck; the diode cards "
                   f"{' and '.join(TT0_CARDS)} are read from a deck-local copy with tt=0 (`measure.esd_lib`): "
                   "with tt=700 ns ngspice stalls on them (their breakdown branch starts at -3 n Vt, a "
                   "current and charge step on the diode's 110 kOhm series node). tt only scales the "
                   "charge of a forward-biased diode; the largest forward bias on the pad's diodes in "
                   "any run was " + ", ".join(f"{v * 1e3:.0f} mV at {cn}" for cn, v in fw.items())
                   + f" (the figure stands only at or below {ESD_FORWARD_MAX * 1e3:.0f} mV)."]
    md += ["", *r.get("notes", [])]
    md += ["", "## Run time (this machine, `nproc` = " f"{len(os.sched_getaffinity(0))})", "",
           "| step | s |", "|---|---:|"]
    md += [f"| {k} | {v:.0f} |" for k, v in r["times"].items()]
    md += [f"| total | {sum(r['times'].values()):.0f} |", ""]
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(md) + "\n")
    return out
