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


def _say(msg: str) -> None:
    print(f"[die] {msg}", flush=True)


def die_size() -> tuple[float, float]:
    """The die's width and height in um, from DIE_AREA in die/config.mk."""
    for ln in (SRC / "config.mk").read_text().splitlines():
        if ln.startswith("export DIE_AREA"):
            x0, y0, x1, y1 = map(float, ln.split("=", 1)[1].split())
            return x1 - x0, y1 - y0
    raise pnr.BlockError(f"{SRC / 'config.mk'}: no `export DIE_AREA`; add it")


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
        rc = subprocess.run(cmd, stdout=f, stderr=subprocess.STDOUT, env=env, timeout=600).returncode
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
        rc = subprocess.run(cmd, stdout=f, stderr=subprocess.STDOUT, env=env, timeout=3600).returncode
    if rc != 0 or not out.is_file():
        raise pnr.BlockError(f"{log}: the kit's filler.py failed (rc {rc})")
    return out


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
    cmd = [kit_python(), str(tech.kit_file(pnr.RUN_DRC)), f"--path={gds}", f"--topcell={TOP}",
           "--mp=1", f"--run_dir={rd}"] + ([] if density else ["--no_density"])
    run(cmd, rd / "run.log", timeout=7200)
    dbs = sorted(rd.glob("*_full.lyrdb"))
    if not dbs:
        raise pnr.BlockError(f"{rd / 'run.log'}: run_drc.py left no *_full.lyrdb; read the log")
    c = count_lyrdb(dbs[0])
    return {"errors": sum(c.values()), "by_rule": dict(c), "report": dbs[0]}


IO_MASTER = re.compile(r"^(sg13g2_IOPad\w*|sg13g2_Filler\d+|sg13g2_Corner|scarp_bondpad|scarp_die_sealring)$")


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
            rx: bool = True) -> dict:
    pnr.set_design(SRC, TOP, BUILD)
    r: dict = {"times": {}}
    libs, flow = pnr.check_inputs(lib_dir)
    BUILD.mkdir(parents=True, exist_ok=True)
    pnr.write_straps_tcl(BUILD / "straps.tcl")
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
    filled = fill(merged, BUILD / "fill" / f"{TOP}_filled.gds")
    r["times"]["kit filler.py"] = time.time() - t0
    t0 = time.time()
    r["drc_density"] = drc(filled, True, BUILD / "drc_filled")
    r["times"]["kit DRC with density"] = time.time() - t0
    _say(f"kit DRC with density: {r['drc_density']['errors']} errors {r['drc_density']['by_rule']}")
    r["census"], r["area"] = pnr.census(d)
    r["die_um"] = die_size()
    png(merged, ROOT / "build" / "reports" / "die.png")
    if measure:
        from . import measure as ms
        t0 = time.time()
        _say("measurements (ngspice on extracted netlists) ...")
        r["meas"] = ms.run_all(BUILD / "meas", d["results"], rx=rx)
        r["times"]["measurements"] = time.time() - t0
        ms.rings_png(BUILD / "meas", ROOT / "build" / "reports" / "die_rings.png")
    write_report(r, ROOT / "reports" / "die.md")
    return r


def png(gds: Path, out: Path) -> Path:
    from ..views.png import layout_png
    return layout_png(gds, TOP, out, 1400)


def ok(r: dict) -> bool:
    return r["drc"]["errors"] == 0 and r["lvs"]["match"]


def summary_table(r: dict) -> str:
    rows = [("die", f"{r['die_um'][0]:g} x {r['die_um'][1]:g} um"),
            ("kit DRC --no_density", f"{r['drc']['errors']} errors"),
            ("kit DRC with density", f"{r['drc_density']['errors']} errors"),
            ("kit LVS (deep)", "match" if r["lvs"]["match"] else "MISMATCH"),
            ("run time", f"{sum(r['times'].values()):.0f} s")]
    w = max(len(a) for a, _ in rows)
    return "\n".join(f"{a:<{w}}  {b}" for a, b in rows)


def _rules(d: dict) -> str:
    s = ", ".join(f"{k} {v}" for k, v in sorted(d["by_rule"].items())) or "none"
    if d.get("tables"):
        s += f"; partial: only the finished table(s) {', '.join(d['tables'])} counted"
    return s


def write_report(r: dict, out: Path) -> Path:
    w, h = r["die_um"]
    a = r["area"]
    md = ["# The test die (make die)", "",
          "The kit's sg13g2_io pad ring (platform pad.tcl) and seal ring (the kit's sealring.py) "
          "around a core placed and routed by OpenROAD-flow-scripts (ihp-sg13g2, untouched) with "
          "our cells; design files in `die/`. Written by `scarpshift.die.flow` from the results of "
          "the runs in build/die (how they were run: see the notes below); every number was "
          "measured by those runs.", "",
          "## Size", "",
          f"- Die {w:g} x {h:g} um = {w * h / 1e6:.3f} mm^2 (17 pads: 5 north, 5 east, 4 south, "
          "3 west; with the platform's 180 um pads, 70 um bond pads and 70 um seal-ring offset, five "
          "80 um pads on a side set the die edge: 2 x (70 + 70 + 180) + 5 x 80 = 1040 um)",
          f"- Core {a['core_w']:.1f} x {a['core_h']:.1f} um; "
          f"our instances {a['ours']} (dont-touch {a['dont_touch_ours']})", ""]
    md += ["## Cells", "", "| cell | count |", "|---|---:|"]
    md += [f"| {k} | {v} |" for k, v in sorted(r["census"].items()) if not k.startswith(("sg13g2_Filler", "sg13g2_fill", "sg13g2_decap"))]
    nf = "**not finished** when this report was written"
    md += ["", "## Physical verification of the merged GDS (die + seal ring)", "",
           f"- Kit DRC `--no_density`: " + (f"**{r['drc']['errors']} errors** ({_rules(r['drc'])})" if r.get("drc") else nf),
           f"- Kit DRC with density, on the die after the kit's filler generator (filler.py: Activ/GatPoly, "
           "Metal1-5, TopMetal fill): " + (f"**{r['drc_density']['errors']} errors** ({_rules(r['drc_density'])})" if r.get("drc_density") else nf),
           f"- Kit LVS (`--run_mode=deep`, netlist from `write_cdl -include_fillers` with the kit "
           f"stdcell CDL, the kit sg13g2_io CDL and ours): " + (f"**{'match' if r['lvs']['match'] else 'MISMATCH'}** "
           f"(per circuit: {r['lvs']['detail']})" if r.get("lvs") else nf),
           "- Kit LVS (deep) of the die without its pad ring (kit io cells, corners, io fillers, "
           "bond pads and seal ring taken out of the layout, their instances and the pad pins out "
           "of the netlist; `flow.core_lvs`): " + (f"**{'match' if r['core_lvs']['match'] else 'MISMATCH'}** "
           f"(per circuit: {r['core_lvs']['detail']})" if r.get("core_lvs") else nf), ""]
    if r.get("meas"):
        from .measure import NPAIR, supplies
        m = r["meas"]
        md += ["## Rings as routed on the die", "",
               "Deck per ring (scarpshift.die.dering): the die's final netlist (6_final.v) and the "
               "routed wiring of every net the ring touches from the die's SPEF (OpenRCX, the "
               "platform's rcx_patterns.rules: every R and C node by node; coupling to nets outside "
               "the deck taken to ground), our cells from their Magic-extracted netlists with "
               "parasitic caps, the kit's standard cells from the kit's netlist; the divider's first "
               "flop as the load it is; ideal supplies (the PDN's resistance is not in the deck); "
               "the enable pad replaced by a pulse source, the reset held released.", "",
               "Waveforms: build/reports/die_rings.png; the die: build/reports/die.png.", "",
               f"{NPAIR} pairs per ring behind a sg13g2_nand2_1 enable; per-pair delay = mean 50 % "
               "delay from the ring's first 1.2 V node to its last / pairs.", "",
               "| corner | VDD / VDD2 / VDDH (V) | thin-oxide ring (MHz) | per pair (ps) | hv ring (MHz) | per pair (ps) | "
               "frequency ratio thin/hv |", "|---|---|---:|---:|---:|---:|---:|"]
        for cn in ("tt", "ss", "ff"):
            if ("lv", cn) not in m or ("hv", cn) not in m:
                md.append(f"| {cn} | not measured | | | | | |")
                continue
            lv, hv = m[("lv", cn)], m[("hv", cn)]
            s = supplies(cn)
            md.append(f"| {cn} | {s['VDD']:g} / {s['VDD2']:g} / {s['VDDH']:g} | {lv['freq_mhz']:.0f} | "
                      f"{lv['pair_ps']:.0f} ({lv['cycles']} cycles) | {hv['freq_mhz']:.0f} | {hv['pair_ps']:.0f} ({hv['cycles']} cycles) | "
                      f"{lv['freq_mhz'] / hv['freq_mhz']:.2f} |")
        for kind, label in (("lv", "thin-oxide"), ("hv", "hv")):
            wc = m.get((kind, "tt"), {}).get("wire_cap_ff")
            if wc:
                md.append("")
                md.append(f"Routed wire capacitance of the {label} ring's nets (SPEF, fF): "
                          + ", ".join(f"{k} {v:.1f}" for k, v in wc.items()))
        md += ["", "## Receivers on the stressed pad (IOPadAnalog with its clamps, diodes and "
               "secondary protection in the path, 50 ohm source)", "",
               "| corner | receiver | max square-wave rate (GHz) | PAD->DIN rise / fall (ns) |",
               "|---|---:|---:|---|"]
        for cn in ("tt", "ss"):
            if ("rx", cn) not in m:
                md.append(f"| {cn} | all | **not measured** (see below) | |")
                continue
            x = m[("rx", cn)]
            if "stall" in x:
                md.append(f"| {cn} | all | **not measured**: {x['stall']} | |")
                continue
            for i, f in enumerate(x["fmax_ghz"]):
                dr, df = x["delay_ns"][i]
                md.append(f"| {cn} | {i} | {f:.2f} (next step {x['bracket_ghz'][i][1]:.2f} fails) | {dr:.3f} / {df:.3f} |")
    md += [f"", *r.get("notes", [])]
    md += ["", "## Run time (this machine, `nproc` = " f"{len(os.sched_getaffinity(0))})", "",
           "| step | s |", "|---|---:|"]
    md += [f"| {k} | {v:.0f} |" for k, v in r["times"].items()]
    md += [f"| total | {sum(r['times'].values()):.0f} |", ""]
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(md) + "\n")
    return out
