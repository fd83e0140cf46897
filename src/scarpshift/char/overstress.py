"""Overstress checker: per-device |Vgs|, |Vgd|, |Vds| of an extracted netlist, per mode.

Each mode (cell.yaml ``overstress.modes``) is a transient: supplies either up from the
start or ramped from 0 while the inputs are held, inputs stepped through a sequence of
levels, the last one held. The *DC* value of a quantity is taken from the operating point
reached from the state the sequence left (every node given its final transient value as a
nodeset, every source at its final level); DC above the device's limit fails. A mode may override ``supplies`` and
``drive`` (e.g. ``supplies: {VDD: 0}, drive: {A: 0}`` for a switched-off input domain), and may step
a supply like an input (``VDD: [1, 1, 0]``: the domain switched off after the other edges, in
that order); the DC point then has it at its last level. Transient peaks over the run are
reported, never failed. Also failed: static supply current above the cell's stated limit,
and an expected level (output or internal node) not reached, or not within its stated time
after the last input edge.

Edge rate: a mode's inputs switch in ``edge_ps`` (the cell's value, or the mode's own, e.g. a
100 ns pad edge), each step ``step_ns`` after the last; an edge not shorter than its step is
refused. Every mode is also run *quasi-static*: the same sequence as one DC sweep, each
source moved along the mode's path in steps of at most 5 mV, each point continuing from
the one before. That is the state an infinitely slow edge leaves (a latch that only edge
coupling flips stays unflipped there); every held state of the sweep after the first is
judged for the DC limits above, the last (as the transient's DC) also for static currents and
expected levels. The first is not: a ramped mode's has every supply at 0, and an unramped
mode begins at ngspice's first operating point for its first levels, a state no power-up
reaches (the ramped modes judge the power-up).

Stress time: for every device, quantity and input edge (and the end of a supply ramp),
the time the quantity spends above the limit between that edge and the next (or the end
of the run), judged at the same 1 mV resolution as the DC values (above means above
limit + 0.5 mV), and the device's own: the time any of its three quantities is above the
limit (turns add up, overlaps count once). The worst edge is reported, in ns, and the
device's as a share of the period at the cell's benchmark rate for the corner
(``overstress.bench_rate_ghz``); reported, not failed.

Limits: thin-oxide (sg13_lv_*) devices against the kit's core supply (1.2 V, from its typ
Liberty), thick-oxide (sg13_hv_*) against the I/O supply (3.3 V, from the IO typ Liberty).
No margin is added or removed. DC values are judged as the report prints them, to the
millivolt: a node held at a rail by a transistor against the gate-tunnelling leakage of
thin oxide sits microvolts off the rail, which ngspice's six printed digits cannot
resolve anyway; 1.201 V fails, 1.2004 V is 1.200 V.
"""
from __future__ import annotations

import functools
import re
from dataclasses import dataclass, field
from pathlib import Path

from .. import tech
from ..cells import CellError
from ..judge import past
from ..sim.corners import Corner, corner
from ..sim.ngspice import header, simulate, subckt_pins
from ..verify.tools import ToolError

QUANTS = ("vgs", "vgd", "vds")


@functools.lru_cache(maxsize=None)
def limits() -> dict[str, float]:
    lv = corner("tt").vdd
    hv = None
    for p in tech.kit_file("libs.ref/sg13g2_io/lib").glob("sg13g2_io_typ_*.lib"):
        m = re.match(r"sg13g2_io_typ_(\d+)p(\d+)V_(\d+)p(\d+)V_", p.name)
        if m and float(f"{m.group(1)}.{m.group(2)}") == lv:
            hv = float(f"{m.group(3)}.{m.group(4)}")
    if hv is None:
        raise tech.KitError(f"{tech.kit_file('libs.ref/sg13g2_io/lib')}: no typ IO Liberty at {lv} V core")
    return {"lv": lv, "hv": hv}


@dataclass
class Dev:
    name: str
    model: str
    d: str
    g: str
    s: str
    b: str

    @property
    def kind(self) -> str:
        return "hv" if "_hv_" in self.model else "lv"


def read_devices(netlist: Path, cell: str) -> tuple[list[str], list[Dev], list[str]]:
    """Pins, MOS devices and all lines of the extracted subcircuit."""
    text = Path(netlist).read_text()
    m = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+(.*?)$(.*?)^\.ends", text, re.M | re.S | re.I)
    if not m:
        raise ToolError(f"{netlist}: no .subckt {cell}; re-extract the cell")
    pins = m.group(1).split()
    devs = []
    body = [ln for ln in m.group(2).splitlines() if ln.strip() and not ln.startswith("*")]
    for ln in body:
        tok = ln.split()
        if tok[0][0] in "Xx" and len(tok) >= 6 and tok[5].startswith("sg13_") and "mos" in tok[5]:
            devs.append(Dev(tok[0], tok[5], *tok[1:5]))
    if not devs:
        raise ToolError(f"{netlist}: no MOS devices in {cell}; is this the extracted netlist?")
    return pins, devs, body


@dataclass
class DevResult:
    name: str
    kind: str
    limit: float
    dc: dict
    peak: dict
    stress: dict = field(default_factory=dict)   # vgs/vgd/vds/any -> worst time above the limit after one edge, s

    @property
    def ok(self) -> bool:
        return all(v <= self.limit for v in self.dc.values())


@dataclass
class ModeResult:
    mode: str
    corner: str
    devices: list[DevResult]
    currents: dict
    failures: list[str] = field(default_factory=list)
    period: float = 0.0   # the benchmark period the stress shares refer to, s (0: none stated)
    qs_worst: str = ""    # the worst DC device of the quasi-static run (the sequence as a DC sweep)

    @property
    def ok(self) -> bool:
        return not self.failures


def stress_times(t, v, limit: float, edges: list[float], t_end: float) -> float:
    """Worst time (s) that ``v`` spends above ``limit`` (at 1 mV resolution) between one edge
    and the next, over the given edge times."""
    import numpy as np
    over = v > limit + 0.0005
    dt = np.diff(t)
    worst = 0.0
    bounds = sorted(edges) + [t_end]
    for a, b in zip(bounds[:-1], bounds[1:]):
        sel = (t[:-1] >= a) & (t[:-1] < b)
        worst = max(worst, float(np.sum(dt[sel & over[:-1]])))
    return worst


def _cfg(spec) -> dict:
    c = spec.raw.get("overstress")
    if not isinstance(c, dict) or not c.get("modes"):
        raise CellError(f"{spec.folder / 'cell.yaml'}: needs an 'overstress:' block with 'modes'")
    return c


@functools.lru_cache(maxsize=None)
def io_supply(kind: str) -> float:
    """The kit's I/O supply at a corner (tt/ss/ff), from its IO Liberty names at 1.2 V-family core."""
    names = {"tt": "typ", "ss": "slow", "ff": "fast"}
    core = corner(kind).vdd
    for p in tech.kit_file("libs.ref/sg13g2_io/lib").glob(f"sg13g2_io_{names[kind]}_*.lib"):
        m = re.match(r"sg13g2_io_\w+?_(\d+)p(\d+)V_(\d+)p(\d+)V_", p.name)
        if m and abs(float(f"{m.group(1)}.{m.group(2)}") - core) < 1e-9:
            return float(f"{m.group(3)}.{m.group(4)}")
    raise tech.KitError(f"{tech.kit_file('libs.ref/sg13g2_io/lib')}: no {names[kind]} IO Liberty at {core} V core")


def _volts(expr, core: float, kind: str = "tt") -> float:
    if isinstance(expr, (int, float)):
        return float(expr)
    if str(expr).strip() == "io":
        return io_supply(kind)
    e = str(expr).replace("core", repr(core))
    if not re.fullmatch(r"[\d.\s*+/()-]+", e):
        raise CellError(f"supply expression {expr!r}: use a number or an expression of 'core'")
    return float(eval(e))  # digits and operators only, checked above


@dataclass
class Plan:
    """A mode's sources as the transient and the quasi-static sweep both follow them."""
    sup: dict            # supply -> level (V), VSS 0
    drive: dict          # driven pin -> level (V) of a 1
    sup_seqs: dict       # stepped supplies -> 0/1 steps
    seqs: dict           # driven pins of this mode -> 0/1 steps
    nsteps: int
    ramp: float          # s; 0: supplies on from the start
    step: float          # s between input edges
    edge: float          # s, each input edge
    hold: float          # s after the last step
    rsrc: float          # ohm in series with each driven pin

    def level(self, src: str, k: int) -> float:
        """A source's level at step k (0: the start, before any edge)."""
        if src in self.seqs:
            q = self.seqs[src]
            return self.drive[src] * q[min(k, len(q) - 1)]
        if src in self.sup_seqs:
            q = self.sup_seqs[src]
            return self.sup[src] * q[min(k, len(q) - 1)]
        return self.sup[src]


def _timing(spec, mode: str, cfg: dict, m: dict) -> tuple[float, float, float, float]:
    """Step, edge, hold and ramp of a mode (s): the cell's values, which a mode may override
    (``edge_ps``, ``step_ns``, ``hold_ns``; e.g. a slow pad edge). An edge as long as its step
    or longer would write a source whose times run backwards: refused, never simulated."""
    where = f"{spec.folder / 'cell.yaml'}: overstress mode {mode}"
    vals = {}
    for key, unit in (("step_ns", 1e-9), ("hold_ns", 1e-9), ("edge_ps", 1e-12), ("ramp_ns", 1e-9)):
        dflt = {"step_ns": 10, "hold_ns": 30, "edge_ps": 100, "ramp_ns": 100}[key]
        v = m.get(key, cfg.get(key, dflt)) if key != "ramp_ns" else cfg.get(key, dflt)
        try:
            v = float(v)
        except (TypeError, ValueError):
            raise CellError(f"{where}: {key} must be a number, not {v!r}") from None
        if not v > 0:
            raise CellError(f"{where}: {key} must be above 0 (it is {v:g})")
        vals[key] = v * unit
    if vals["edge_ps"] >= vals["step_ns"]:
        raise CellError(f"{where}: an edge of {vals['edge_ps'] * 1e9:g} ns is not shorter than the step of "
                        f"{vals['step_ns'] * 1e9:g} ns (the steps would overlap); set step_ns above the edge")
    return vals["step_ns"], vals["edge_ps"], vals["hold_ns"], vals["ramp_ns"] if m.get("ramp") else 0.0


def plan(spec, mode: str, c: Corner, cfg: dict) -> Plan:
    m = cfg["modes"][mode]
    base = c.model.replace("mos_", "")
    # a mode may override supplies and drive levels (e.g. a switched-off domain: VDD: 0)
    sup = {k: _volts(v, c.vdd, base) for k, v in {**cfg["supplies"], **(m.get("supplies") or {})}.items()}
    sup["VSS"] = 0.0
    drive = {k: _volts(v, c.vdd, base) for k, v in {**(cfg.get("drive") or {}), **(m.get("drive") or {})}.items()}
    step, edge, hold, ramp = _timing(spec, mode, cfg, m)
    # a supply may step like an input (e.g. ``VDD: [1, 1, 0]``: a domain switched off
    # mid-mode, in a stated order with the other edges), in units of its level
    sup_seqs = {s: m[s] for s in sup if s != "VSS" and s in m}
    for s, seq in sup_seqs.items():
        if not isinstance(seq, list) or not seq or any(x not in (0, 1) for x in seq):
            raise CellError(f"{spec.folder / 'cell.yaml'}: overstress mode {mode}: {s} must be a list of 0/1 steps")
        if ramp:
            raise CellError(f"{spec.folder / 'cell.yaml'}: overstress mode {mode}: a stepped supply ({s}) "
                            f"cannot be ramped as well")
    seqs = {p: m[p] for p in drive if p in m}
    nsteps = max([len(v) for v in seqs.values()] + [len(v) for v in sup_seqs.values()] + [1])
    return Plan(sup, drive, sup_seqs, seqs, nsteps, ramp, step, edge, hold, float(cfg.get("source_ohm", 50)))


def quantities(d, v: dict, sel=None) -> dict:
    """|Vgs|, |Vgd|, |Vds| of device ``d`` (QUANTS, in order) from node voltages ``v``:
    numbers, or arrays (``sel``: only the samples it selects)."""
    def at(n):
        return v[n] if sel is None else v[n][sel]
    return {"vgs": abs(at(d.g) - at(d.s)), "vgd": abs(at(d.g) - at(d.d)), "vds": abs(at(d.d) - at(d.s))}


def _dc_stress(devs, v: dict) -> dict[str, dict]:
    """Per device: |Vgs|, |Vgd|, |Vds| of one DC state, at the report's 1 mV resolution."""
    return {d.name: {k: round(x, 3) for k, x in quantities(d, v).items()} for d in devs}


def _level_target(cfg: dict, c: Corner, node: str, want, sup_end: dict) -> float:
    if isinstance(want, str):
        return sup_end[want]
    return float(want) * sup_end.get(cfg.get("domains", {}).get(node, "VDD"), c.vdd)


def quasi_static(spec, netlist: Path, work: Path, mode: str, c: Corner, cfg: dict, p: Plan,
                 head: list[str], devs, names: dict, safe: dict) -> tuple[list[str], str]:
    """The mode's sequence at an infinitely slow rate: one DC sweep that moves every source
    along the mode's path (the supplies' ramp, then each step's edges together), each point
    continuing from the one before, so the cell goes where a slow edge takes it, whatever
    edge coupling would do. Every held state (each step's end) after the starting one is judged
    for device limits; the last, as the transient's DC, also for static currents and the
    expected levels.
    Returns the failures (prefixed 'quasi-static:') and the worst DC device of the run."""
    marks = ([0.0] if p.ramp else []) + list(range(p.nsteps))   # path points: one per held state
    segs = len(marks) - 1

    def values(src: str) -> list[float]:
        out = []
        for i in range(len(marks)):
            if p.ramp and i == 0:
                out.append(p.level(src, 0) if src in p.seqs else 0.0)
            else:
                out.append(p.level(src, i - (1 if p.ramp else 0)))
        return out

    srcs = [s for s in p.sup if s != "VSS"] + list(p.seqs)
    path = {s: values(s) for s in srcs}
    # each held state is a plateau of the path (from k to k + HOLD), so it is judged at its exact
    # levels; between plateaus every source moves at most 5 mV from one point to the next
    hold = 0.2
    dv = max([abs(b - a) for v in path.values() for a, b in zip(v[:-1], v[1:])] + [0.0])
    per = next(n for n in (50, 100, 200, 250, 500, 1000, 2000, 4000, 5000, 10000)
               if n == 10000 or dv / ((1 - hold) * n) <= 0.005)
    lines = list(head) + ["VQS QS 0 0", "VVSS VSS 0 0"]

    def src_lines(name: str, node: str, vals: list[float]) -> list[str]:
        """An independent source at the path's first level (so the first operating point is
        found as the transient's is, source stepping included) on a behavioural source that
        adds the path's change from there."""
        if not segs:
            return [f"V{name} {node} 0 {vals[0]}"]
        pts = ", ".join(f"{i}, {v - vals[0]:.6g}, {i + hold:g}, {v - vals[0]:.6g}" for i, v in enumerate(vals))
        return [f"V{name} {node} {node}_b {vals[0]}", f"B{name} {node}_b 0 V=pwl(v(QS), {pts})"]

    for s in p.sup:
        if s != "VSS":
            lines += src_lines(s, s, path[s])
    for pin in p.seqs:
        lines += src_lines(f"IN_{pin}", f"{pin}_src", path[pin]) + [f"RS_{pin} {pin}_src {pin} {p.rsrc}"]
    vecs = [f"v({safe[n]})" for n in names["nodes"]] + [f"i(V{s})" for s in p.sup] + \
           [f"i(VIN_{pin})" for pin in p.seqs]
    an = f"dc VQS 0 {segs + hold:g} {1 / per:g}" if segs else "op"
    lines += [".control", "set noaskquit", an, f"wrdata qs_{mode}.txt {' '.join(vecs)}", "echo RESULT done 1",
              ".endc", ".end", ""]
    simulate("\n".join(lines), work, f"qs_{mode}", ["done"])
    import numpy as np
    d = np.loadtxt(work / f"qs_{mode}.txt")
    d = d[None, :] if d.ndim == 1 else d
    cols_n = names["nodes"] + [f"I_{s}" for s in p.sup] + [f"I_{pin}" for pin in p.seqs]
    lim = limits()
    imax = float(cfg.get("max_static_ua", 1.0)) * 1e-6
    failures, worst = [], (-1.0, "")
    kinds = {x.name: x.kind for x in devs}
    # the first point is not judged: a ramp's has every supply at 0, and a mode with its supplies
    # up from the start begins at ngspice's first operating point, a state no power-up reaches
    # (a latch sits wherever source stepping left it); the ramped modes judge the power-up
    for k in range(1 if segs else 0, len(marks)):
        row = d[int(np.argmin(np.abs(d[:, 0] - (k + hold / 2))))] if segs else d[0]
        v = {n: float(row[2 * i + 1]) for i, n in enumerate(cols_n)}
        v["VSS"] = 0.0
        state = f"state {k} of {segs}" if segs else "the held state"
        for dn, q in _dc_stress(devs, v).items():
            for key, x in q.items():
                nm = names["label"][dn]
                if x / lim[kinds[dn]] > worst[0]:
                    worst = (x / lim[kinds[dn]], f"{nm}: {key} {x:.3f} V ({state})")
                if x > lim[kinds[dn]]:
                    failures.append(f"quasi-static: overstress: {nm} DC {key}={x:.3f} V > {lim[kinds[dn]]} V ({state})")
        if k < len(marks) - 1:
            continue
        # the held end state, as the transient's DC: static currents and expected levels
        for s in list(p.sup) + list(p.seqs):
            i = v[f"I_{s}"]
            if past(abs(i), imax):
                failures.append(f"quasi-static: static current: {s} draws {abs(i) * 1e6:.2f} uA > "
                                f"{imax * 1e6:g} uA ({state})")
        sup_end = {s: (path[s][-1] if s in path else 0.0) for s in p.sup}
        tol = float(cfg.get("level_tolerance", 0.1)) * c.vdd
        for node, want in (cfg["modes"][mode].get("expect") or {}).items():
            target = _level_target(cfg, c, node, want, sup_end)
            if past(abs(v[node] - target), tol):
                failures.append(f"quasi-static: settle: {node} ends at {v[node]:.2f} V, not {target:.2f} V")
    return failures, worst[1]


def run_mode(spec, netlist: Path, work: Path, mode: str, c: Corner, cfg: dict) -> ModeResult:
    m = cfg["modes"][mode]
    text = Path(netlist).read_text()
    if "#" in text:  # unlabelled nets (e.g. a net a planted fault cut off): give them probe-able names
        work.mkdir(parents=True, exist_ok=True)
        # one file per mode: the modes of a corner run side by side in the same folder, and a
        # shared file was read half-written by one mode while another rewrote it
        netlist = work / f"{Path(netlist).stem}_{mode}_probe.spice"
        netlist.write_text(text.replace("#", "_h"))
    pins, devs, body = read_devices(netlist, spec.name)
    p = plan(spec, mode, c, cfg)
    sup, drive, sup_seqs, seqs = p.sup, p.drive, p.sup_seqs, p.seqs
    ramp, step, hold, edge, rsrc, nsteps = p.ramp, p.step, p.hold, p.edge, p.rsrc, p.nsteps
    lines = [f"* {spec.name} overstress, mode {mode}, corner {c.name}", header(c, hv=True).rstrip(),
             f".include {Path(netlist).resolve()}"]
    last_edge = ramp
    edges = [ramp]

    def pwl(level: float, seq: list) -> str:
        nonlocal last_edge
        pts = [f"0 {level * seq[0]}"]
        for k in range(1, nsteps):
            lvl_prev, lvl = seq[min(k - 1, len(seq) - 1)], seq[min(k, len(seq) - 1)]
            tk = ramp + k * step
            pts += [f"{tk:.4e} {level * lvl_prev}", f"{tk + edge:.4e} {level * lvl}"]
            if lvl != lvl_prev:
                last_edge = max(last_edge, tk + edge)
                edges.append(tk)
        return f"PWL({' '.join(pts)})"

    for s, v in sup.items():
        if s == "VSS":
            lines.append("VVSS VSS 0 0")
        elif s in sup_seqs:
            lines.append(f"V{s} {s} 0 {pwl(v, sup_seqs[s])}")
        elif ramp:
            lines.append(f"V{s} {s} 0 PWL(0 0 {ramp:.4e} {v})")
        else:
            lines.append(f"V{s} {s} 0 {v}")
    for pn, seq in seqs.items():
        lines.append(f"VIN_{pn} {pn}_src 0 {pwl(drive[pn], seq)}")
        lines.append(f"RS_{pn} {pn}_src {pn} {rsrc}")
    t_end = ramp + (nsteps - 1) * step + hold
    loads = [f"CL_{o} {o} 0 {float(cap) * 1e-15}" for o, cap in (cfg.get("loads_ff") or {}).items()]
    lines += loads
    inst = f"X1 {' '.join(pins)} {spec.name}"
    lines.append(inst)
    nodes = sorted({n for d in devs for n in (d.d, d.g, d.s, d.b)})
    safe = {n: n if n in pins else f"x1.{n}" for n in nodes}
    bad_names = [n for n in nodes if not re.fullmatch(r"[A-Za-z0-9_]+", n)]
    if bad_names:
        raise ToolError(f"{netlist}: node names {bad_names[:3]} cannot be probed; label the nets in the layout")
    vecs = [f"v({safe[n]})" for n in nodes] + [f"i(V{s})" for s in sup] + [f"i(VIN_{p})" for p in seqs]
    # the largest time step: 10 ps on the 100 ps edges of the fast modes (as always); a slow
    # edge (a mode's own edge_ps) allows a hundredth of it and a run longer than a microsecond
    # a 5000th of its length, so a microsecond hold does not take a hundred thousand steps
    # (the solver still shortens them at every breakpoint of the sources and wherever the
    # cell switches; the DC judgement is the operating point reached from the run's end)
    tstep = max(min(edge / 5, 10e-12), edge / 100, t_end / 5000 if t_end > 1e-6 else 0.0)
    lines += [".control", "set noaskquit", "option method=gear",
              f"tran {tstep:.3e} {t_end:.4e}", f"wrdata {mode}.txt {' '.join(vecs)}", "echo RESULT done 1",
              ".endc", ".end", ""]
    simulate("\n".join(lines), work, f"os_{mode}", ["done"])
    import numpy as np
    data = np.loadtxt(work / f"{mode}.txt")
    tt = data[:, 0]
    names = nodes + [f"I_{s}" for s in sup] + [f"I_{p}" for p in seqs]
    cols = {name: data[:, 2 * i + 1] for i, name in enumerate(names)}
    post = tt >= ramp
    # DC: the operating point reached from the state the sequence left (nodesets at its end),
    # with every source at its final value, so slow (subthreshold) nodes are settled too
    op = [ln for ln in lines[:lines.index(".control")] if not ln.startswith(("V", "RS_"))]
    for s, v in sup.items():
        op.append(f"V{s} {s} 0 {v * sup_seqs[s][-1] if s in sup_seqs else v}")
    for pn, seq in seqs.items():
        op += [f"VIN_{pn} {pn}_src 0 {drive[pn] * seq[-1]}", f"RS_{pn} {pn}_src {pn} {rsrc}"]
    internal = [n for n in nodes if n not in pins]
    op += [f".nodeset v({safe[n]})={cols[n][-1]:.6f}" for n in internal]
    op += [".control", "set noaskquit", "op"] + [f"echo RESULT {n} $&v({safe[n]})" for n in nodes] + \
          [f"echo RESULT I_{s} $&i(V{s})" for s in sup] + [f"echo RESULT I_{pn} $&i(VIN_{pn})" for pn in seqs] + \
          [".endc", ".end", ""]
    dcv = simulate("\n".join(op), work, f"os_{mode}_op", names)
    lim = limits()
    failures = []
    res = []
    from .devnames import schematic_names
    sch = schematic_names(spec.cdl, spec.name, devs)
    label = {d.name: f"{sch[d.name] + '=' if sch[d.name] else ''}{d.name}({d.d},{d.g},{d.s})" for d in devs}
    dc_all = _dc_stress(devs, dcv)
    bounds = sorted(set(edges))
    for d in devs:
        q = quantities(d, cols)
        # DC values are judged at the report's resolution, 1 mV (see module doc)
        dc = dc_all[d.name]
        pk = {k: float(v[post].max()) for k, v in q.items()}
        st = {k: stress_times(tt, v, lim[d.kind], bounds, t_end) for k, v in q.items()}
        # the device's own time above its limit: any of the three above it (the union, not the worst one)
        st["any"] = stress_times(tt, np.maximum.reduce(list(q.values())), lim[d.kind], bounds, t_end)
        r = DevResult(label[d.name], d.kind, lim[d.kind], dc, pk, st)
        res.append(r)
        for k in QUANTS:
            if dc[k] > r.limit:
                failures.append(f"overstress: {r.name} DC {k}={dc[k]:.3f} V > {r.limit} V")
    # static currents: at the end of the final hold (inputs held, edges long past) and at DC
    imax = float(cfg.get("max_static_ua", 1.0)) * 1e-6
    currents = {}
    win = tt >= t_end - hold * 0.2
    for s in list(sup) + list(seqs):
        i_dc, i_hold = float(dcv[f"I_{s}"]), float(cols[f"I_{s}"][win].mean())
        currents[s] = i_dc
        currents[f"{s}@hold"] = i_hold
        for what, i in (("at DC", i_dc), (f"{hold * 0.8 * 1e9:g} ns into the hold", i_hold)):
            if past(abs(i), imax):
                failures.append(f"static current: {s} draws {abs(i) * 1e6:.2f} uA {what} > {imax * 1e6:g} uA")
    # expected levels, reached within the stated time after the last input edge
    within = float(cfg.get("within_ns", 2)) * 1e-9
    tol = float(cfg.get("level_tolerance", 0.1)) * c.vdd
    sup_end = {s: v * sup_seqs[s][-1] if s in sup_seqs else v for s, v in sup.items()}
    for node, want in (m.get("expect") or {}).items():
        if node not in cols:
            raise CellError(f"{spec.folder / 'cell.yaml'}: expected node {node} is not a net of the extracted cell")
        target = _level_target(cfg, c, node, want, sup_end)
        if past(abs(dcv[node] - target), tol):
            failures.append(f"settle: {node} at DC is {dcv[node]:.2f} V, not {target:.2f} V")
        after = tt >= last_edge + within
        dev = np.abs(cols[node][after] - target)
        if dev.size == 0 or past(float(dev.max()), tol):
            when = tt[after][int(dev.argmax())] if dev.size else t_end
            failures.append(f"settle: {node} not at {target:.2f} V within {within * 1e9:g} ns of the last edge "
                            f"(off by {float(dev.max()) if dev.size else float('nan'):.2f} V at {when * 1e9:.1f} ns)")
    # the same sequence at an infinitely slow rate (a DC sweep along it)
    head = lines[:3] + loads + [inst]
    qs_fail, qs_worst = quasi_static(spec, netlist, work, mode, c, cfg, p, head, devs,
                                     {"nodes": nodes, "label": label}, safe)
    failures += qs_fail
    rate = (cfg.get("bench_rate_ghz") or {}).get(c.name)
    return ModeResult(mode, c.name, res, currents, failures, 1e-9 / float(rate) if rate else 0.0, qs_worst)


def run(spec, netlist: Path, work: Path, corners=("tt", "ss")) -> list[ModeResult]:
    """Every mode at every corner, side by side (one ngspice per mode, up to the cores this
    process may use)."""
    from concurrent.futures import ThreadPoolExecutor

    from ..flow import workers
    cfg = _cfg(spec)
    jobs = [(cn, mode) for cn in corners for mode in cfg["modes"]]
    with ThreadPoolExecutor(max_workers=min(len(jobs), workers()) or 1) as ex:
        return list(ex.map(lambda j: run_mode(spec, netlist, work / j[0], j[1], corner(j[0]), cfg), jobs))


def report(spec, results: list[ModeResult]) -> str:
    lim = limits()
    lines = [f"# Overstress: {spec.name}", "",
             f"Magic-extracted netlist with parasitic caps; limits |Vgs|, |Vgd|, |Vds| <= {lim['lv']} V for "
             f"sg13_lv devices and {lim['hv']} V for sg13_hv devices at DC (fail), transient peaks reported only.",
             "The quasi-static column: the same sequence as one DC sweep (every source moved along the mode's path, "
             "each point continuing from the last: an infinitely slow edge), each held state judged as the DC.",
             "", "| corner | mode | worst DC (device: quantity) | worst transient peak | quasi-static worst DC | "
             "static currents (uA) | result |",
             "|---|---|---|---|---|---|---|"]
    for r in results:
        wdc = max(((d, k, d.dc[k] / d.limit) for d in r.devices for k in QUANTS), key=lambda x: x[2])
        wpk = max(((d, k, d.peak[k] / d.limit) for d in r.devices for k in QUANTS), key=lambda x: x[2])
        cur = ", ".join(f"{s} {i * 1e6:.3f}" for s, i in r.currents.items())
        lines.append(f"| {r.corner} | {r.mode} | {wdc[0].name}: {wdc[1]} {wdc[0].dc[wdc[1]]:.3f} V | "
                     f"{wpk[0].name}: {wpk[1]} {wpk[0].peak[wpk[1]]:.3f} V | {r.qs_worst or '-'} | {cur} | "
                     f"{'PASS' if r.ok else 'FAIL: ' + '; '.join(r.failures[:3])} |")
    lines += ["", "## Per device (tt), DC / peak in V", ""]
    tt_modes = [r for r in results if r.corner == results[0].corner]
    head = "| device | kind | " + " | ".join(f"{r.mode} DC vgs/vgd/vds" for r in tt_modes) + " | peak vgs/vgd/vds (all modes) |"
    lines += [head, "|" + "---|" * (3 + len(tt_modes))]
    for i, d in enumerate(tt_modes[0].devices):
        cells_ = []
        for r in tt_modes:
            x = r.devices[i].dc
            cells_.append("/".join(f"{x[k]:.2f}" for k in QUANTS))
        pk = {k: max(r.devices[i].peak[k] for r in tt_modes) for k in QUANTS}
        lines.append(f"| {d.name} | {d.kind} | " + " | ".join(cells_) + " | " + "/".join(f"{pk[k]:.2f}" for k in QUANTS) + " |")
    lines += stress_table(results)
    return "\n".join(lines) + "\n"


def stress_table(results: list[ModeResult]) -> list[str]:
    """Per corner: each device's worst time above the limit after one edge, per mode."""
    out = ["", "## Stress time after each edge", "",
           "Time each |Vgs| / |Vgd| / |Vds| stays above the device's limit after one input edge (worst edge of "
           "the mode), in ns, then the time any of the three is above it (the device's own stress time: "
           "overlaps count once, turns add up) and that as a share of the period at the benchmark rate. "
           "Reported, not failed (the DC values above are the pass/fail).", ""]
    for cn in dict.fromkeys(r.corner for r in results):
        rs = [r for r in results if r.corner == cn]
        per = rs[0].period
        out += [f"### {cn}" + (f" (benchmark period {per * 1e9:g} ns)" if per else " (no benchmark rate stated)"), "",
                "| device | " + " | ".join(f"{r.mode} vgs/vgd/vds/any ns (share)" for r in rs) + " |",
                "|---|" + "---|" * len(rs)]
        for i, d in enumerate(rs[0].devices):
            cells_ = []
            for r in rs:
                st = r.devices[i].stress
                share = f" ({100 * st['any'] / per:.0f} %)" if per else ""
                cells_.append("/".join(f"{st[k] * 1e9:.3f}" for k in QUANTS + ("any",)) + share)
            out.append(f"| {d.name} | " + " | ".join(cells_) + " |")
        out.append("")
    return out


def plot_modes(work: Path, out_dir: Path, cell: str) -> list[Path]:
    """One PNG of node voltages per simulated mode (from the wrdata files under ``work``)."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    import numpy as np
    outs = []
    for deck in sorted(Path(work).glob("*/os_*.sp")):
        if deck.stem.endswith("_op"):
            continue
        m = re.search(r"^wrdata (\S+) (.*)$", deck.read_text(), re.M)
        data_file = deck.parent / m.group(1) if m else None
        if not data_file or not data_file.is_file():
            continue
        names = m.group(2).split()
        d = np.loadtxt(data_file)
        fig, ax = plt.subplots(figsize=(11, 5))
        for i, n in enumerate(names):
            if n.startswith("v("):
                ax.plot(d[:, 0] * 1e9, d[:, 2 * i + 1], label=n[2:-1].replace("x1.", ""), lw=1)
        ax.set_xlabel("time (ns)")
        ax.set_ylabel("V")
        ax.set_title(f"{cell}: {deck.parent.name} / {deck.stem[3:]}")
        ax.grid(alpha=0.3)
        ax.legend(ncol=6, fontsize=7, loc="upper left")
        out = Path(out_dir) / f"overstress_{cell}_{deck.parent.name}_{deck.stem[3:]}.png"
        out.parent.mkdir(parents=True, exist_ok=True)
        fig.savefig(out, dpi=80)
        plt.close(fig)
        outs.append(out)
    return outs
