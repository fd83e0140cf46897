"""Receiver benchmark (not a timed test): highest square-wave rate, PAD->DIN delay, static
current and area of a receiver cell on its Magic-extracted netlist, beside the kit's
sg13g2_IOPadIn as its Liberty and LEF describe it.

Rate criterion: the pad is driven by a square wave (0 to the stated swing through the
stated source resistance, edges a tenth of the period, at most the stated edge); the rate
passes when, after the first periods, DIN reaches 90 % of VDD in every high half-period
and 10 % in every low half-period, each half-window shifted by the PAD->DIN delay
measured at a slow rate. The highest passing rate is found by bisection.
"""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import tech
from ..sim.corners import corner
from ..sim.ngspice import header, simulate, subckt_pins
from . import overstress

IO_LIB = "libs.ref/sg13g2_io/lib/sg13g2_io_typ_1p2V_3p3V_25C.lib"
IO_LEF = "libs.ref/sg13g2_io/lef/sg13g2_io.lef"


@dataclass
class RxBench:
    corner: str
    fmax_ghz: float
    t_rise_ns: float
    t_fall_ns: float


def _deck(spec, netlist: Path, c, period: float, n: int, swing: float, rs: float, load_ff: float,
          edge_max: float, vdd2: float) -> str:
    pins = subckt_pins(netlist, spec.name)
    edge = min(edge_max, period / 10)
    return "\n".join([
        f"* {spec.name} square wave {1 / period / 1e9:.3f} GHz, corner {c.name}", header(c).rstrip(),
        f".include {Path(netlist).resolve()}",
        f"VVDD VDD 0 {c.vdd}", f"VVDD2 VDD2 0 {vdd2}", "VVSS VSS 0 0",
        f"VP PADS 0 PULSE(0 {swing} {period / 2:.4e} {edge:.4e} {edge:.4e} {period / 2 - edge:.4e} {period:.4e})",
        f"RS PADS PAD {rs}", f"X1 {' '.join(pins)} {spec.name}", f"CL DIN 0 {load_ff * 1e-15}",
        ".control", "set noaskquit", "option method=gear",
        f"tran {min(edge / 10, 2e-12):.3e} {(n + 0.5) * period:.4e}",
        "wrdata sq.txt v(PAD) v(DIN)", "echo RESULT done 1", ".endc", ".end", ""])


def _run(spec, netlist, work, c, period, n, cfg, vdd2):
    work.mkdir(parents=True, exist_ok=True)
    simulate(_deck(spec, netlist, c, period, n, cfg["swing"], cfg["source_ohm"], cfg["load_ff"],
                   cfg["edge_ps"] * 1e-12, vdd2), work, "sq", ["done"])
    d = np.loadtxt(work / "sq.txt")
    return d[:, 0], d[:, 1], d[:, 3]


def _crossings(t, v, level, rising):
    s = (v >= level) if rising else (v <= level)
    idx = np.nonzero(s[1:] & ~s[:-1])[0]
    return t[idx + 1]


def delays(spec, netlist, work, c, cfg, vdd2):
    period = 20e-9
    t, vp, vd = _run(spec, netlist, work / "slow", c, period, 4, cfg, vdd2)
    half_p, half_d = cfg["swing"] / 2, c.vdd / 2
    pr, pf = _crossings(t, vp, half_p, True), _crossings(t, vp, half_p, False)
    dr, df = _crossings(t, vd, half_d, True), _crossings(t, vd, half_d, False)
    tr = np.mean([min(x for x in dr if x > p) - p for p in pr[1:]])
    tf = np.mean([min(x for x in df if x > p) - p for p in pf[1:]])
    return float(tr), float(tf)


def passes(spec, netlist, work, c, f_hz, cfg, vdd2, shift) -> bool:
    period = 1 / f_hz
    n = 8
    t, vp, vd = _run(spec, netlist, work / f"f{f_hz / 1e9:.3f}", c, period, n, cfg, vdd2)
    for k in range(3, n):
        t0 = (k + 0.5) * period + shift  # pad rises at (k + 1/2) T: high half
        hi = vd[(t >= t0) & (t < t0 + period / 2)]
        lo = vd[(t >= t0 + period / 2) & (t < t0 + period)]
        if hi.size == 0 or lo.size == 0 or hi.max() < 0.9 * c.vdd or lo.min() > 0.1 * c.vdd:
            return False
    return True


def fmax(spec, netlist, work, c, cfg, vdd2, shift, lo=0.05e9, hi=8e9, steps=8) -> float:
    if not passes(spec, netlist, work, c, lo, cfg, vdd2, shift):
        return 0.0
    if passes(spec, netlist, work, c, hi, cfg, vdd2, shift):
        return hi
    for _ in range(steps):
        mid = (lo * hi) ** 0.5
        if passes(spec, netlist, work, c, mid, cfg, vdd2, shift):
            lo = mid
        else:
            hi = mid
    return lo


def kit_iopadin() -> dict:
    """sg13g2_IOPadIn from the kit's typ IO Liberty (first index: fastest slew, smallest load) and LEF."""
    lib = tech.kit_file(IO_LIB).read_text()
    m = re.search(r"cell \(sg13g2_IOPadIn\)(.*?)\n    cell \(", lib, re.S) or re.search(r"cell \(sg13g2_IOPadIn\)(.*)", lib, re.S)
    blk = m.group(1)

    def first(table):
        t = re.search(rf"{table} \(\w+\) \{{\s*index_1 \(\"([^\"]+)\"\);\s*index_2 \(\"([^\"]+)\"\);\s*values \( \\\s*\"([^\"]+)\"", blk)
        return float(t.group(1).split(",")[0]), float(t.group(2).split(",")[0]), float(t.group(3).split(",")[0])
    slew, load, rise = first("cell_rise")
    _, _, fall = first("cell_fall")
    leak = re.search(r"leakage_power \(\) \{\s*value : ([\d.]+);\s*related_pg_pin : vdd;\s*\}", blk)
    lef = tech.kit_file(IO_LEF).read_text()
    size = re.search(r"MACRO sg13g2_IOPadIn.*?SIZE ([\d.]+) BY ([\d.]+)", lef, re.S)
    return {"rise_ns": rise, "fall_ns": fall, "slew_ns": slew, "load_pf": load,
            "leak_pw": float(leak.group(1)) if leak else float("nan"),
            "w": float(size.group(1)), "h": float(size.group(2))}


def cell_area(gds: Path, name: str) -> tuple[float, float]:
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(str(gds))
    b = kdb.Region(ly.cell(name).begin_shapes_rec(ly.layer(*tech.layer("prBoundary.boundary")))).bbox()
    return b.width() * tech.DBU, b.height() * tech.DBU


def run(spec, netlist: Path, gds: Path, work: Path, corners=("tt", "ss")) -> str:
    cfg = {"swing": 3.3, "source_ohm": 50.0, "load_ff": 10.0, "edge_ps": 100.0, **(spec.raw.get("bench") or {})}
    rows = []
    for cn in corners:
        c = corner(cn)
        vdd2 = overstress._volts(spec.raw["overstress"]["supplies"]["VDD2"], c.vdd, cn)
        tr, tf = delays(spec, netlist, work / cn, c, cfg, vdd2)
        f = fmax(spec, netlist, work / cn, c, cfg, vdd2, shift=max(tr, tf))
        rows.append(RxBench(cn, f / 1e9, tr * 1e9, tf * 1e9))
    os_res = overstress.run(spec, netlist, work / "overstress", corners=("tt",))
    w, h = cell_area(gds, spec.name)
    kit = kit_iopadin()
    lines = [f"# Receiver benchmark: {spec.name}", "",
             "Regenerate: `make bench` (runs `scarp bench scarp_rxtol3`). Magic-extracted netlist with "
             f"parasitic caps; pad driven 0-{cfg['swing']:g} V through {cfg['source_ohm']:g} ohm, edges T/10 "
             f"(at most {cfg['edge_ps']:g} ps); DIN loaded with {cfg['load_ff']:g} fF; VDD2 = 2 VDD.", "",
             "| corner | max square-wave rate (DIN 10-90 % in each half period) | PAD->DIN rise (ns) | PAD->DIN fall (ns) |",
             "|---|---:|---:|---:|"]
    for r in rows:
        lines.append(f"| {r.corner} | {r.fmax_ghz:.2f} GHz | {r.t_rise_ns:.3f} | {r.t_fall_ns:.3f} |")
    lines += ["", "Static supply current at DC, tt (from the overstress modes):", "",
              "| mode | VDD (uA) | VDD2 (uA) | PAD (uA) |", "|---|---:|---:|---:|"]
    for r in os_res:
        lines.append(f"| {r.mode} | {abs(r.currents['VDD']) * 1e6:.3f} | {abs(r.currents['VDD2']) * 1e6:.3f} | "
                     f"{abs(r.currents['PAD']) * 1e6:.4f} |")
    goal = 1.0
    tt_f = rows[0].fmax_ghz
    lines += ["", "## Beside the kit and the paper", "",
              "| | rate | delay rise / fall (ns) | static (core) | area |", "|---|---|---|---|---|",
              f"| {spec.name} (ours, extracted, tt) | {tt_f:.2f} GHz | {rows[0].t_rise_ns:.3f} / {rows[0].t_fall_ns:.3f} | "
              f"{max(abs(r.currents['VDD']) for r in os_res) * 1.2e6:.3f} uW worst mode | {w:.2f} x {h:.2f} = {w * h:.1f} um^2 (cell only, no pad) |",
              f"| sg13g2_IOPadIn (kit typ Liberty, slew {kit['slew_ns']} ns, load {kit['load_pf']} pF; LEF) | - | "
              f"{kit['rise_ns']:.3f} / {kit['fall_ns']:.3f} | {kit['leak_pw']:g} pW (Liberty leakage, vdd) | "
              f"{kit['w']:g} x {kit['h']:g} = {kit['w'] * kit['h']:g} um^2 (with pad and ESD) |",
              "| Ker & Chen 0.13 um, 1/3 V (paper, context only) | 133 MHz | - | - | ~70 x 150 um (active) |", "",
              f"Goal: at least {goal:g} GHz at tt: {'met' if tt_f >= goal else 'NOT met'} ({tt_f:.2f} GHz).", ""]
    return "\n".join(lines)
