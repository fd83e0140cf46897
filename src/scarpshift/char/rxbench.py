"""Receiver benchmark (not a timed test): the highest square-wave rate a user may rely on,
PAD->DIN delay, static current and area of a receiver cell on its Magic-extracted netlist,
beside the kit's sg13g2_IOPadIn as its Liberty and LEF describe it.

The pad is driven by a square wave (0 to the stated swing through the stated source
resistance, edges a tenth of the period, at most the stated edge), optionally with a
capacitor at the pad. After the first periods, every half period must meet all three
conditions (``half_period_ok``):

- DIN completes its 10-90 % swing: reaches 90 % of VDD in every high half and 10 % in every
  low half. Two readings: each half window shifted by the PAD->DIN delay measured at a slow
  rate ("fixed latency"), and unshifted ("same half period").
- G2 (the pad-side blocker's gate) ends the half period within 10 % of its target
  (VDD2 while the pad is high, VDD while it is low).
- Protection: no device of the blocking stack (every device with a terminal on one of the
  cell's ``bench.stack_nets``) is above its limit for more than 20 % of the half period,
  counting the time any of its |Vgs|, |Vgd|, |Vds| is above it (``stress_fault``; above:
  beyond the limit + 0.5 mV, the overstress check's resolution).

The highest passing rate is found by bisection, per reading; simulations are shared.
"""
from __future__ import annotations

import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import tech
from ..flow import workers
from ..judge import past, short
from ..sim.corners import corner
from ..sim.ngspice import header, simulate, subckt_pins
from . import overstress

IO_LIB = "libs.ref/sg13g2_io/lib/sg13g2_io_typ_1p2V_3p3V_25C.lib"
IO_LEF = "libs.ref/sg13g2_io/lef/sg13g2_io.lef"
N_PERIODS = 6        # simulated periods; the first three are start-up, not judged
FIRST_JUDGED = 3
G2_TOL = 0.10        # of the target
STRESS_SHARE = 0.20  # of the half period
RESOLUTION = 0.0005  # V: above the limit means beyond it at 1 mV resolution
GOAL_GHZ = {"tt": 1.0, "ss": 0.5}   # the rate goals (both readings, no pad cap) unless bench.goal_ghz states them


@dataclass
class RxBench:
    corner: str
    cpad_pf: float
    fmax_latency_ghz: float
    fmax_same_ghz: float
    t_rise_ns: float
    t_fall_ns: float
    why_latency: str     # the first condition that failed just above the rate found
    why_same: str


def _deck(spec, netlist: Path, c, period: float, n: int, cfg: dict, vdd2: float, cpad_pf: float,
          probes: list[str]) -> str:
    pins = subckt_pins(netlist, spec.name)
    edge = min(cfg["edge_ps"] * 1e-12, period / 10)
    lines = [f"* {spec.name} square wave {1 / period / 1e9:.3f} GHz, corner {c.name}, pad {cpad_pf:g} pF",
             header(c).rstrip(), f".include {Path(netlist).resolve()}",
             f"VVDD VDD 0 {c.vdd}", f"VVDD2 VDD2 0 {vdd2}", "VVSS VSS 0 0",
             f"VP PADS 0 PULSE(0 {cfg['swing']} {period / 2:.4e} {edge:.4e} {edge:.4e} {period / 2 - edge:.4e} {period:.4e})",
             f"RS PADS PAD {cfg['source_ohm']}", f"X1 {' '.join(pins)} {spec.name}",
             f"CL DIN 0 {cfg['load_ff'] * 1e-15}"]
    if cpad_pf:
        lines.append(f"CPAD PAD 0 {cpad_pf * 1e-12}")
    lines += [".control", "set noaskquit", "option method=gear",
              f"tran {edge / 10:.3e} {(n + 0.5) * period:.4e}",  # also the largest time step
              f"wrdata sq.txt {' '.join(probes)}", "echo RESULT done 1", ".endc", ".end", ""]
    return "\n".join(lines)


def _stack(spec, netlist: Path):
    pins, devs, _ = overstress.read_devices(netlist, spec.name)
    nets = set((spec.raw.get("bench") or {}).get("stack_nets") or [])
    if not nets:
        raise ValueError(f"{spec.folder / 'cell.yaml'}: bench.stack_nets must name the blocking stack's nets")
    stack = [d for d in devs if nets & {d.d, d.g, d.s}]
    nodes = sorted({n for d in stack for n in (d.d, d.g, d.s)} | {"PAD", "DIN", "G2"})
    return pins, stack, nodes


def _run(spec, netlist, work: Path, c, period, cfg, vdd2, cpad_pf, n=N_PERIODS):
    pins, stack, nodes = _stack(spec, netlist)
    safe = {n: n if n in pins else f"x1.{n}" for n in nodes}
    work.mkdir(parents=True, exist_ok=True)
    simulate(_deck(spec, netlist, c, period, n, cfg, vdd2, cpad_pf, [f"v({safe[n]})" for n in nodes]),
             work, "sq", ["done"])
    d = np.loadtxt(work / "sq.txt")
    return d[:, 0], {n: d[:, 2 * i + 1] for i, n in enumerate(nodes)}, stack


def _crossings(t, v, level, rising):
    s = (v >= level) if rising else (v <= level)
    idx = np.nonzero(s[1:] & ~s[:-1])[0]
    return t[idx + 1]


def half_period_ok(t, v: dict, stack, k: int, high: bool, period: float, vdd: float, vdd2: float,
                   shift: float, limit: float) -> str:
    """'' if half period ``k`` (high or low half) meets all three conditions, else the first
    condition it misses. The pad rises at (k + 1/2) T."""
    t0 = (k + 0.5) * period + (0 if high else period / 2)
    half = period / 2
    wd = (t >= t0 + shift) & (t < t0 + shift + half)
    din = v["DIN"][wd]
    if din.size == 0 or (high and short(din.max(), 0.9 * vdd)) or (not high and past(din.min(), 0.1 * vdd)):
        return "DIN swing"
    w = (t >= t0) & (t < t0 + half)
    g2 = v["G2"][w]
    target = vdd2 if high else vdd
    if g2.size == 0 or past(abs(g2[-1] - target), G2_TOL * target):   # 2.64 - 2.4 is 0.2400000000000002
        return "G2 target"
    dt = np.diff(t[w])
    for d in stack:
        why = stress_fault(d, overstress.quantities(d, v, w), dt, half, limit)
        if why:
            return why
    return ""


def stress_fault(d, volts: dict, dt, half: float, limit: float) -> str:
    """'' unless device ``d`` is above ``limit`` for more than STRESS_SHARE of the half period,
    counting the time any of its |Vgs|, |Vgd|, |Vds| (``volts``: name -> samples, ``dt`` the
    steps between them) is above it: the oxide sees the union, so a pMOS whose Vgs and Vgd take
    turns as its source and drain swap is judged by their sum, and overlapping stress counts once.
    Else the failure, naming the quantities that were above the limit and for how long."""
    over = {q: x > limit + RESOLUTION for q, x in volts.items()}
    anyq = np.logical_or.reduce(list(over.values()))
    total = float(np.sum(dt[anyq[:-1]]))
    if total <= STRESS_SHARE * half:
        return ""
    parts = ", ".join(f"{q} {100 * float(np.sum(dt[o[:-1]])) / half:.1f} %" for q, o in over.items() if o[:-1].any())
    return f"stress {d.name}({d.d},{d.g},{d.s}) {parts}: any {100 * total / half:.1f} %"


def delays(spec, netlist, work, c, cfg, vdd2, cpad_pf):
    period = 8e-9
    t, v, _ = _run(spec, netlist, work / "slow", c, period, cfg, vdd2, cpad_pf, n=3)
    half_p, half_d = cfg["swing"] / 2, c.vdd / 2
    pr, pf = _crossings(t, v["PAD"], half_p, True), _crossings(t, v["PAD"], half_p, False)
    dr, df = _crossings(t, v["DIN"], half_d, True), _crossings(t, v["DIN"], half_d, False)
    tr = np.mean([min(x for x in dr if x > p) - p for p in pr[1:]])
    tf = np.mean([min(x for x in df if x > p) - p for p in pf[1:]])
    return float(tr), float(tf)


def _verdicts(spec, netlist, work, c, f_hz, cfg, vdd2, cpad_pf, shift, cache):
    """(latency reading, same-half reading): '' when passing, else the first failed condition."""
    key = round(f_hz / 1e6, 3)
    if key not in cache:
        period = 1 / f_hz
        t, v, stack = _run(spec, netlist, work / f"f{f_hz / 1e9:.4f}", c, period, cfg, vdd2, cpad_pf)
        cache[key] = readings(t, v, stack, period, c.vdd, vdd2, shift, overstress.limits()["lv"])
    return cache[key]


def readings(t, v: dict, stack, period: float, vdd: float, vdd2: float, shift: float, limit: float) -> tuple[str, str]:
    """Every judged half period (periods FIRST_JUDGED + 1 .. N_PERIODS, high and low) of one
    run, read twice: (fixed latency: windows shifted by ``shift``, same half period: unshifted);
    each '' when all pass, else the first condition a half period missed."""
    res = []
    for sh in (shift, 0.0):
        why = ""
        for k in range(FIRST_JUDGED, N_PERIODS):
            for high in (True, False):
                why = why or half_period_ok(t, v, stack, k, high, period, vdd, vdd2, sh, limit)
        res.append(why)
    return res[0], res[1]


def goals_of(spec) -> dict:
    """corner -> the rate goal (GHz): the cell's ``bench.goal_ghz``, else GOAL_GHZ."""
    return dict(bench_cfg(spec).get("goal_ghz", GOAL_GHZ))


def goal_lines(rows: list[RxBench], goals: dict) -> list[str]:
    """One line per goal of a benched corner: met when both readings (no pad cap) reach it."""
    lines = []
    for cn, g in goals.items():
        got = [r for r in rows if r.corner == cn and r.cpad_pf == 0]
        if got:
            r = got[0]
            met = min(r.fmax_latency_ghz, r.fmax_same_ghz) >= g
            lines.append(f"- {cn}: at least {g:g} GHz with every condition met (both readings, no pad cap): "
                         f"{'met' if met else 'NOT met'} ({r.fmax_latency_ghz:.2f} / {r.fmax_same_ghz:.2f} GHz).")
    return lines


def fmax(ok, lo=0.25e9, hi=2.5e9, steps=5) -> tuple[float, str]:
    """Bisection (geometric) for the highest rate where ``ok(f)`` returns ''."""
    why_lo = ok(lo)
    if why_lo:
        return 0.0, why_lo
    why = ok(hi)
    if not why:
        return hi, ""
    for _ in range(steps):
        mid = (lo * hi) ** 0.5
        w = ok(mid)
        if w:
            hi, why = mid, w
        else:
            lo = mid
    return lo, why


def bench_corner(spec, netlist, work, cn, cfg, cpad_pf) -> RxBench:
    c = corner(cn)
    vdd2 = overstress._volts(spec.raw["overstress"]["supplies"]["VDD2"], c.vdd, cn)
    w = work / f"{cn}_{cpad_pf:g}pF"
    tr, tf = delays(spec, netlist, w, c, cfg, vdd2, cpad_pf)
    cache: dict = {}
    f_lat, why_lat = fmax(lambda f: _verdicts(spec, netlist, w, c, f, cfg, vdd2, cpad_pf, max(tr, tf), cache)[0])
    f_same, why_same = fmax(lambda f: _verdicts(spec, netlist, w, c, f, cfg, vdd2, cpad_pf, max(tr, tf), cache)[1])
    return RxBench(cn, cpad_pf, f_lat / 1e9, f_same / 1e9, tr * 1e9, tf * 1e9, why_lat, why_same)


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


def bench_cfg(spec) -> dict:
    """The bench settings: defaults, then the cell's ``bench:`` block (less its stack nets)."""
    bcfg = dict(spec.raw.get("bench") or {})
    return {"swing": 3.3, "source_ohm": 50.0, "load_ff": 10.0, "edge_ps": 100.0, "pad_pf": [0.0, 1.0],
            **{k: v for k, v in bcfg.items() if k != "stack_nets"}}


def verdict_at(spec, netlist: Path, work: Path, cn: str, f_hz: float) -> str:
    """The bench at one rate, no pad capacitor, fixed-latency reading: '' when every judged
    half period meets all three conditions, else the first that failed (planted faults that
    only slow the cell down are judged this way, ``expect: rate`` in char/faults.py)."""
    cfg = bench_cfg(spec)
    for k in ("goal_ghz", "pad_corners", "pad_pf"):
        cfg.pop(k, None)
    if any(str(d).upper() == "INOUT" for d in (spec.raw.get("pin_direction") or {}).values()):
        from .txbench import _rx_view   # a transceiver: benched in receive, as scarp trxbench does
        spec, netlist = _rx_view(spec, netlist, work)
    c = corner(cn)
    vdd2 = overstress._volts(spec.raw["overstress"]["supplies"]["VDD2"], c.vdd, cn)
    tr, tf = delays(spec, netlist, work, c, cfg, vdd2, 0.0)
    return _verdicts(spec, netlist, work, c, f_hz, cfg, vdd2, 0.0, max(tr, tf), {})[0]


def run(spec, netlist: Path, gds: Path, work: Path, corners=("tt", "ss", "ff")) -> str:
    import time
    t_start = time.time()
    cfg = bench_cfg(spec)
    goals = goals_of(spec)
    cfg.pop("goal_ghz", None)
    pad_corners = cfg.pop("pad_corners", ["tt"])   # the pad capacitor is benched at these corners
    pads = [float(cp) for cp in cfg.pop("pad_pf")]
    jobs = [(cn, cp) for cn in corners for cp in pads if cp == 0 or cn in pad_corners]
    _stack(spec, netlist)  # bad configuration fails before any simulation
    with ThreadPoolExecutor(max_workers=min(len(jobs), workers()) or 1) as ex:
        rows = list(ex.map(lambda j: bench_corner(spec, netlist, work, j[0], cfg, j[1]), jobs))
    for r in rows:
        print(f"bench {spec.name} {r.corner} pad {r.cpad_pf:g} pF: {r.fmax_latency_ghz:.2f} / {r.fmax_same_ghz:.2f} GHz")
    os_res = overstress.run(spec, netlist, work / "overstress", corners=("tt",))
    w, h = cell_area(gds, spec.name)
    kit = kit_iopadin()
    _, stack, _ = _stack(spec, netlist)
    lines = [f"# Receiver benchmark: {spec.name}", "",
             f"Regenerate: `make bench` (runs `scarp bench {spec.name}`; {time.time() - t_start:.0f} s on "
             f"{workers()} cores). Magic-extracted netlist with parasitic caps; pad driven 0-{cfg['swing']:g} V "
             f"through {cfg['source_ohm']:g} ohm at every corner, edges T/10 (at most {cfg['edge_ps']:g} ps); DIN "
             f"loaded with {cfg['load_ff']:g} fF; VDD2 = 2 VDD (the corner's core supply).", "",
             "The rate a user may rely on: the highest square-wave rate at which, in every judged half period "
             f"(periods {FIRST_JUDGED + 1}-{N_PERIODS}), all three hold: DIN completes its 10-90 % swing; G2 ends the "
             f"half period within {G2_TOL * 100:g} % of its target (VDD2 pad high, VDD pad low); and no device of "
             f"the blocking stack is above {overstress.limits()['lv']} V for more than {STRESS_SHARE * 100:g} % of the "
             "half period, counting the time any of its |Vgs|, |Vgd|, |Vds| is above it (1 mV resolution; "
             "'limited by' gives each one's share and the union's). DIN read two ways: windows shifted by the "
             "PAD->DIN delay (fixed latency) and unshifted (same half period). The blocking stack: every device "
             f"with a terminal on {', '.join(sorted(set((spec.raw.get('bench') or {}).get('stack_nets'))))} "
             f"({len(stack)} extracted devices). 'limited by': the condition that failed just above the rate found.",
             "", "| corner | pad cap | rate, fixed latency | rate, same half period | limited by (latency / same) "
             "| PAD->DIN rise (ns) | PAD->DIN fall (ns) |", "|---|---:|---:|---:|---|---:|---:|"]
    for r in rows:
        lines.append(f"| {r.corner} | {r.cpad_pf:g} pF | {r.fmax_latency_ghz:.2f} GHz | {r.fmax_same_ghz:.2f} GHz | "
                     f"{r.why_latency or '-'} / {r.why_same or '-'} | {r.t_rise_ns:.3f} | {r.t_fall_ns:.3f} |")
    lines += ["", "Static supply current at DC, tt (from the overstress modes):", "",
              "| mode | VDD (uA) | VDD2 (uA) | PAD (uA) |", "|---|---:|---:|---:|"]
    for r in os_res:
        lines.append(f"| {r.mode} | {abs(r.currents['VDD']) * 1e6:.3f} | {abs(r.currents['VDD2']) * 1e6:.3f} | "
                     f"{abs(r.currents['PAD']) * 1e6:.4f} |")
    if spec.raw.get("input_current"):
        from . import inputcurrent
        ic = inputcurrent.run(spec, netlist, work / "input_current", corners=("tt", "ss"))
        lines += ["", "The pad left to a pull resistor, no other driver (`scarp inputcurrent`; the receiver must not "
                  "drive its pad; it starts from the opposite state):", ""] + inputcurrent.report(ic)
    tt = next((r for r in rows if r.corner == "tt" and r.cpad_pf == 0), rows[0])
    lines += ["", "## Beside the kit and the paper", "",
              "| | rate | delay rise / fall (ns) | static (core) | area |", "|---|---|---|---|---|",
              f"| {spec.name} (ours, extracted, tt) | {tt.fmax_latency_ghz:.2f} GHz (protected) | {tt.t_rise_ns:.3f} / "
              f"{tt.t_fall_ns:.3f} | {max(abs(r.currents['VDD']) for r in os_res) * 1.2e6:.3f} uW worst mode | "
              f"{w:.2f} x {h:.2f} = {w * h:.1f} um^2 (cell only, no pad) |",
              f"| sg13g2_IOPadIn (kit typ Liberty, slew {kit['slew_ns']} ns, load {kit['load_pf']} pF; LEF) | - | "
              f"{kit['rise_ns']:.3f} / {kit['fall_ns']:.3f} | {kit['leak_pw']:g} pW (Liberty leakage, vdd) | "
              f"{kit['w']:g} x {kit['h']:g} = {kit['w'] * kit['h']:g} um^2 (with pad and ESD) |",
              "| Ker & Chen 0.13 um, 1/3 V (paper, context only) | 133 MHz | - | - | ~70 x 150 um (active) |", "",
              "## Goals", ""]
    lines += goal_lines(rows, goals)
    if any(r.corner == "ff" for r in rows):
        lines.append(f"- ff: the core supply is {corner('ff').vdd} V, above the {overstress.limits()['lv']} V thin-oxide "
                     "limit, so devices held across VDD are above it at DC and the protection condition is judged "
                     "against a limit the corner's own supply exceeds.")
    return "\n".join(lines) + "\n"
