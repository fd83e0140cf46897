"""Transceiver benchmark (not a timed test): transmit delay, pad edges, toggle rate and
drive currents of a tri-state pad cell on its Magic-extracted netlist, beside the kit's
sg13g2_IOPadOut4mA / sg13g2_IOPadInOut4mA as their Liberty describes them; and the receive
rate of the same cell, through the receiver bench of :mod:`.rxbench` (OE held low).

Transmit: OE high, A a square wave (edges 50 ps), the pad loaded by a capacitor only.
- A->PAD delay at 50 %, PAD rise/fall 10-90 % (the Liberty's own thresholds), slow rate.
- Toggle rate: the highest A rate at which PAD crosses both 10 % and 90 % of VDD in every
  period after the first three (a full 10-90 % swing each half period, any latency), by
  bisection.
- Drive: current into the pad held at 0.4 V with A low, and out of it held at VDD - 0.4 V
  with A high (OE high), 18 ns after A last switched (a settled state, not an operating
  point: the gate-bias latches need the history).
"""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path
from types import SimpleNamespace

import numpy as np

from .. import tech
from ..judge import past, short
from ..sim.corners import corner
from ..sim.ngspice import header, simulate, subckt_pins
from . import overstress, rxbench

RATE_GOAL_HZ = 250e6   # toggle rate into 5 pF at tt
DRIVE_GOAL_A = 4e-3    # sink and source at tt

IO_LIBS = {"tt": "libs.ref/sg13g2_io/lib/sg13g2_io_typ_1p2V_3p3V_25C.lib",
           "ss": "libs.ref/sg13g2_io/lib/sg13g2_io_slow_1p08V_3p0V_125C.lib"}


@dataclass
class TxEdge:
    corner: str
    load_pf: float
    t_lh: float
    t_hl: float
    rise: float
    fall: float


def _deck(spec, netlist, c, vdd2, load_pf, a_src, pad_src=None, ctrl=()):
    pins = subckt_pins(netlist, spec.name)
    lines = [f"* {spec.name} transmit bench, corner {c.name}", header(c).rstrip(), f".include {Path(netlist).resolve()}",
             f"VVDD VDD 0 {c.vdd}", f"VVDD2 VDD2 0 {vdd2}", "VVSS VSS 0 0", f"VOE OE 0 {c.vdd}", f"VA A 0 {a_src}",
             f"X1 {' '.join(pins)} {spec.name}", "CDIN DIN 0 10f"]
    if load_pf:
        lines.append(f"CPAD PAD 0 {load_pf}p")
    if pad_src is not None:
        lines.append(f"VPAD PAD 0 {pad_src}")
    return "\n".join(lines + [".control", "set noaskquit", "option method=gear", *ctrl, ".endc", ".end", ""])


def _square(c, period, n_edge=50e-12):
    return f"PULSE(0 {c.vdd} {period / 2:.4e} {n_edge:.3e} {n_edge:.3e} {period / 2 - n_edge:.4e} {period:.4e})"


def _wave(spec, netlist, work, c, vdd2, load_pf, period, n):
    work.mkdir(parents=True, exist_ok=True)
    ctrl = [f"tran {min(period / 200, 5e-12):.3e} {(n + 0.5) * period:.4e}", "wrdata w.txt v(A) v(PAD)", "echo RESULT done 1"]
    simulate(_deck(spec, netlist, c, vdd2, load_pf, _square(c, period), ctrl=ctrl), work, "tx", ["done"])
    d = np.loadtxt(work / "w.txt")
    return d[:, 0], d[:, 1], d[:, 3]


def _cross(t, v, level, rising):
    s = (v >= level) if rising else (v <= level)
    idx = np.nonzero(s[1:] & ~s[:-1])[0]
    # linear interpolation between the two samples
    t0, t1, v0, v1 = t[idx], t[idx + 1], v[idx], v[idx + 1]
    return t0 + (level - v0) * (t1 - t0) / np.where(v1 == v0, 1, v1 - v0)


def edges(spec, netlist, work, c, vdd2, load_pf) -> TxEdge:
    period = max(20e-9, 8 * load_pf * 1e-9)
    t, va, vp = _wave(spec, netlist, work / f"edges_{load_pf:g}p", c, vdd2, load_pf, period, 3)
    h = c.vdd / 2
    ar, af = _cross(t, va, h, True), _cross(t, va, h, False)
    pr, pf = _cross(t, vp, h, True), _cross(t, vp, h, False)
    t_lh = np.mean([min(x for x in pr if x > a) - a for a in ar[1:]])
    t_hl = np.mean([min(x for x in pf if x > a) - a for a in af[1:]])
    r10, r90 = _cross(t, vp, 0.1 * c.vdd, True), _cross(t, vp, 0.9 * c.vdd, True)
    f90, f10 = _cross(t, vp, 0.9 * c.vdd, False), _cross(t, vp, 0.1 * c.vdd, False)
    rise = np.mean([min(x for x in r90 if x > a) - a for a in r10[1:]])
    fall = np.mean([min(x for x in f10 if x > a) - a for a in f90[1:]])
    return TxEdge(c.name, load_pf, float(t_lh), float(t_hl), float(rise), float(fall))


def toggles(spec, netlist, work, c, vdd2, load_pf, f_hz) -> bool:
    period, n = 1 / f_hz, 8
    t, _, vp = _wave(spec, netlist, work / f"f{f_hz / 1e6:.1f}M", c, vdd2, load_pf, period, n)
    return toggle_ok(t, vp, period, c.vdd, n)


def toggle_ok(t, vp, period: float, vdd: float, n: int = 8) -> bool:
    """PAD crosses 10 % and 90 % of VDD in every period after the first three (A rises at (k + 1/2) T)."""
    for k in range(3, n):
        w = vp[(t >= (k + 0.5) * period) & (t < (k + 1.5) * period)]
        if w.size == 0 or short(w.max(), 0.9 * vdd) or past(w.min(), 0.1 * vdd):   # 0.9 x 1.08 is 0.9720000000000001
            return False
    return True


def rate_goal_met(rate_hz: float) -> bool:
    return rate_hz >= RATE_GOAL_HZ


def drive_goal_met(sink_a: float, source_a: float) -> bool:
    return min(sink_a, source_a) >= DRIVE_GOAL_A


def fmax(spec, netlist, work, c, vdd2, load_pf, lo=50e6, hi=3e9, steps=7) -> float:
    if not toggles(spec, netlist, work, c, vdd2, load_pf, lo):
        return 0.0
    if toggles(spec, netlist, work, c, vdd2, load_pf, hi):
        return hi
    for _ in range(steps):
        mid = (lo * hi) ** 0.5
        if toggles(spec, netlist, work, c, vdd2, load_pf, mid):
            lo = mid
        else:
            hi = mid
    return lo


def drive(spec, netlist, work, c, vdd2) -> tuple[float, float]:
    """(sink current at PAD = 0.4 V with A low, source current at PAD = VDD - 0.4 V with A high), A."""
    out = []
    for a, vpad, tag in ((0.0, 0.4, "low"), (c.vdd, c.vdd - 0.4, "high")):
        # A toggles once and settles, so the gate-bias latches hold the state A leaves (a
        # bare operating point may pick either state of a latch)
        a_src = f"PWL(0 {c.vdd - a} 2n {c.vdd - a} 2.05n {a})"
        ctrl = ["tran 5p 20n", "meas tran i find i(VPAD) at=19.9n", "echo RESULT i $&i"]
        r = simulate(_deck(spec, netlist, c, vdd2, 0, a_src, pad_src=f"{vpad}", ctrl=ctrl), work / f"drive_{tag}",
                     "drive", ["i"])
        out.append(abs(r["i"]))
    return out[0], out[1]


def kit_pad(cell: str, kind: str, loads_pf: list[float]) -> dict:
    """A kit pad cell's c2p->pad timing at the fastest input slew, interpolated (linear,
    extrapolated beyond the table) to the given loads."""
    lib = tech.kit_file(IO_LIBS[kind]).read_text()
    m = re.search(rf"cell \({cell}\) \{{(.*?)\n  cell \(", lib, re.S) or re.search(rf"cell \({cell}\) \{{(.*)", lib, re.S)
    blk = m.group(1)
    pad = blk[blk.index("pin (pad)"):]
    out = {}
    for table in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        t = re.search(rf"{table} \(\w+\) \{{\s*index_1 \(\"([^\"]+)\"\);\s*index_2 \(\"([^\"]+)\"\);\s*values \( \\\s*\"([^\"]+)\"", pad)
        loads = [float(x) for x in t.group(2).split(",")]
        vals = [float(x) for x in t.group(3).split(",")]
        res = []
        for L in loads_pf:
            i = max(1, min(len(loads) - 1, int(np.searchsorted(loads, L))))
            x0, x1, y0, y1 = loads[i - 1], loads[i], vals[i - 1], vals[i]
            res.append(y0 + (L - x0) * (y1 - y0) / (x1 - x0))
        out[table] = res
        out["slew"] = float(t.group(1).split(",")[0])
        out["table_max_pf"] = loads[-1]
    drv = re.search(r"drive_current : ([\d.]+);", pad)
    out["drive_ma"] = float(drv.group(1)) if drv else float("nan")
    return out


def _rx_view(spec, netlist: Path, work: Path):
    """The transceiver in receive (A and OE tied to VSS inside) as a receiver cell for rxbench:
    a flat copy of its subcircuit, so the bench reads its devices (the blocking stack) by name."""
    import re
    name = f"{spec.name}_rx"
    text = Path(netlist).read_text()
    m = re.search(rf"^\.subckt\s+{re.escape(spec.name)}\b.*?$(.*?)^\.ends.*?$", text, re.M | re.S | re.I)
    if not m:
        raise ValueError(f"{netlist}: no .subckt {spec.name}; re-extract the cell")
    work.mkdir(parents=True, exist_ok=True)
    p = work / f"{name}.spice"
    p.write_text(f".subckt {name} PAD DIN VDD VDD2 VSS\nVTIE_A A VSS 0\nVTIE_OE OE VSS 0{m.group(1)}.ends {name}\n")
    return SimpleNamespace(name=name, raw=spec.raw, folder=spec.folder), p


def _corner_bench(name: str, netlist: Path, work: Path, cn: str, loads) -> tuple:
    from .. import cells
    spec = cells.load(name)
    c = corner(cn)
    vdd2 = overstress._volts(spec.raw["overstress"]["supplies"]["VDD2"], c.vdd, cn)
    rows = []
    for L in loads:
        rows.append(edges(spec, netlist, work / cn, c, vdd2, L))
        print(f"  {cn} {L:g} pF: {rows[-1]}", flush=True)
    rate = fmax(spec, netlist, work / cn / "rate", c, vdd2, loads[0])
    drv = drive(spec, netlist, work / cn, c, vdd2)
    print(f"  {cn}: toggle {rate / 1e6:.0f} MHz, drive {drv}", flush=True)
    rspec, rnet = _rx_view(spec, netlist, work / cn / "rx")
    cfg = {"swing": overstress.io_supply(cn), "source_ohm": 50.0, "load_ff": 10.0, "edge_ps": 100.0}
    rb = rxbench.bench_corner(rspec, rnet, work / cn / "rx", cn, cfg, 0.0)
    rx = (cn, cfg["swing"], rb.t_rise_ns * 1e-9, rb.t_fall_ns * 1e-9, rb.fmax_latency_ghz * 1e9,
          rb.fmax_same_ghz * 1e9, rb.why_latency or "-", rb.why_same or "-")
    print(f"  {cn}: receive {rx}", flush=True)
    return rows, rate, drv, rx


def run(spec, netlist: Path, gds: Path, work: Path, corners=("tt", "ss"), loads=(5.0, 20.0)) -> str:
    """Corners side by side, one process each."""
    from concurrent.futures import ProcessPoolExecutor
    rows, rates, drv, rx = [], {}, {}, []
    with ProcessPoolExecutor(len(corners)) as ex:
        outs = list(ex.map(_corner_bench, [spec.name] * len(corners), [netlist] * len(corners),
                           [work] * len(corners), corners, [loads] * len(corners)))
    for cn, (r_, rate, d_, x_) in zip(corners, outs):
        rows += r_
        rates[cn], drv[cn] = rate, d_
        rx.append(x_)
    w, h = rxbench.cell_area(gds, spec.name)
    lines = [f"# Transceiver benchmark: {spec.name}", "",
             f"Regenerate: `make trxbench` (runs `scarp trxbench {spec.name}`). Magic-extracted netlist with parasitic",
             "caps; VDD2 = 2 VDD; cell only (no pad, no ESD): the kit's pad cells include both and swing 0..3.3 V",
             f"(iovdd), ours 0..VDD (1.2 V tt, 1.08 V ss). Cell {w:.2f} x {h:.2f} um = {w * h:.0f} um^2.", "",
             "## Transmit (OE high)", "",
             "A driven with 50 ps edges; delay A->PAD at 50 %, PAD rise/fall 10-90 % (the kit Liberty's thresholds).", "",
             "| corner | load | A->PAD rise delay (ns) | A->PAD fall delay (ns) | PAD rise 10-90 (ns) | PAD fall 90-10 (ns) |",
             "|---|---:|---:|---:|---:|---:|"]
    for r in rows:
        lines.append(f"| {r.corner} | {r.load_pf:g} pF | {r.t_lh * 1e9:.3f} | {r.t_hl * 1e9:.3f} | {r.rise * 1e9:.3f} | {r.fall * 1e9:.3f} |")
    lines += ["", "Kit, c2p->pad at the fastest input slew of the table, linear in load (20 pF extrapolated beyond the "
              "table's last load):", "",
              "| kit cell | corner | load | delay rise / fall (ns) | transition rise / fall 10-90 (ns) | drive_current |",
              "|---|---|---:|---|---|---:|"]
    for kc in ("sg13g2_IOPadOut4mA", "sg13g2_IOPadInOut4mA"):
        for cn in corners:
            k = kit_pad(kc, cn, list(loads))
            for i, L in enumerate(loads):
                ext = " (extrapolated)" if L > k["table_max_pf"] else ""
                lines.append(f"| {kc} | {cn} | {L:g} pF{ext} | {k['cell_rise'][i]:.3f} / {k['cell_fall'][i]:.3f} | "
                             f"{k['rise_transition'][i]:.3f} / {k['fall_transition'][i]:.3f} | {k['drive_ma']:g} mA |")
    lines += ["", "Highest toggle rate into 5 pF (PAD crosses 10 % and 90 % of VDD in every period, any latency; "
              "bisection):", "", "| corner | rate |", "|---|---:|"]
    for cn in corners:
        lines.append(f"| {cn} | {rates[cn] / 1e6:.0f} MHz |")
    tt = rates.get("tt", 0.0)
    lines += ["", f"Goal: at least {RATE_GOAL_HZ / 1e6:g} MHz at tt: {'met' if rate_goal_met(tt) else 'NOT met'} "
              f"({tt / 1e6:.0f} MHz).", "",
              "Drive (DC, OE high): sink with A low and the pad held at 0.4 V; source with A high and the pad held "
              "at VDD - 0.4 V:", "", "| corner | sink at 0.4 V (mA) | source at VDD-0.4 V (mA) |", "|---|---:|---:|"]
    for cn in corners:
        lines.append(f"| {cn} | {drv[cn][0] * 1e3:.2f} | {drv[cn][1] * 1e3:.2f} |")
    lines += ["", f"Goal: at least {DRIVE_GOAL_A * 1e3:g} mA both ways at tt: "
              f"{'met' if drive_goal_met(*drv.get('tt', (0, 0))) else 'NOT met'}.", "",
              "## Receive (OE and A low)", "",
              "As `reports/receiver.md` (`char/rxbench.py`): pad square wave 0..I/O swing through 50 ohm, edges T/10 "
              "(at most 100 ps), DIN loaded with 10 fF. Two readings of the rate:", "",
              "- fixed latency: DIN completes its 10-90 % swing within each half period shifted by the PAD->DIN delay "
              "measured at a slow rate;",
              "- same half period: DIN completes it inside the half period of the pad edge that caused it (no shift).", "",
              "| corner | pad swing | PAD->DIN rise (ns) | PAD->DIN fall (ns) | rate, fixed latency | rate, same half period "
              "| limited by (latency / same) |",
              "|---|---:|---:|---:|---:|---:|---|"]
    for cn, sw, tr, tf, fl, fs, wl, ws in rx:
        lines.append(f"| {cn} | {sw:g} V | {tr * 1e9:.3f} | {tf * 1e9:.3f} | {fl / 1e9:.2f} GHz | {fs / 1e9:.2f} GHz "
                     f"| {wl} / {ws} |")
    lines += ["", "0.00 GHz: the lowest rate tried (0.25 GHz) already fails; the conditions are `reports/receiver.md`'s "
              f"(DIN swing, G2 within {rxbench.G2_TOL * 100:g} % of its target, no stack device above "
              f"{overstress.limits()['lv']:g} V, judged at 1 mV, for more than {rxbench.STRESS_SHARE * 100:g} % of the "
              "half period, counting the time any of its |Vgs|, |Vgd|, |Vds| is above it)."]
    return "\n".join(lines) + "\n"
