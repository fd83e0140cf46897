"""Measurements of the test die's circuits on extracted netlists (ngspice, kit models).

Our cells: Magic-extracted netlists with parasitic caps (verify.magic). Kit cells: the kit's
own netlists (sg13g2_stdcell .spice, sg13g2_io .spi). The routed die's wiring is not in these
decks (cell parasitics only); each ring node carries the loads it has in die/scarp_die.v.

Rings (die/scarp_die.v, NPAIR pairs behind a sg13g2_nand2_1 enable, the first divider flop's
CLK on the nand output): ring period, per-pair delay (mean 50 % delay from the ring's first
1.2 V node to its last, over rising and falling edges, divided by NPAIR), tt/ss/ff.
Receiver array: NRX scarp_rxtol3 on the padres net of a sg13g2_IOPadAnalog (clamps,
diodes, secondary protection), each DIN loading one and4 and one or4 input as in the die;
a square wave 0..VIO through 50 ohm on the pad; the highest rate at which every DIN
reaches 90 % of VDD in each high half-period and 10 % in each low one (windows shifted by
the slow-rate PAD->DIN delay), by bisection, tt and ss.
Supplies per corner: VDD from the kit's Liberty corner, VDD2 = 2 VDD, VDDH and the pad
swing = the kit's I/O supply at the corner (overstress._volts "io").
"""
from __future__ import annotations

import concurrent.futures as cf
import re
from pathlib import Path

import numpy as np

from .. import cells, tech
from ..flow import workers
from ..char import overstress
from ..char.rxbench import _crossings
from ..sim.corners import corner
from ..sim.ngspice import header, simulate, subckt_pins
from ..verify import magic
from ..verify.tools import ToolError

ROOT = cells.repo_root()
OURS = ("scarp_lsup3_lv", "scarp_rxtol3", "scarp_lsup_hv_1", "scarp_lsdn_hv_1")
KIT_STD = "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
KIT_IO = "libs.ref/sg13g2_io/spice/sg13g2_io.spi"
NPAIR, NRX = 3, 8
# the ring decks start as a die powers up: every node and supply at 0 V (uic), the supplies
# ramped together over RAMP, the enable raised at T_EN once they have settled. (A start from 0 V
# with the supplies already on left scarp_rxtol3's latch in its wrong state: the thin-oxide
# ring never ran; a DC operating point did not converge in 8 min of gmin stepping.)
RAMP, T_EN = 1e-9, 3e-9
RES = {"tt": "res_typ", "ss": "res_wcs", "ff": "res_bcs"}   # cornerRES.lib sections
#: the kit's secondary-protection diode on padres (sg13g2_io.spi, sg13g2_SecondaryProtection:
#: XDN iovss core dantenna l=3.1um w=0.64um)
ESD_DIODE = "dantenna l=3.1u w=0.64u"
#: limit of one receiver-array run, by count: time points per print step (rx_span's step) of
#: its span; see _rx_run. Runs that finish take about one (5032 points for the 5000 steps of
#: the 10 ns delay run, tt and ss); a stall takes ~1e-15 s steps, 2000 per 2 ps step.
RX_POINTS_PER_STEP = 20


MODELS = "libs.tech/ngspice/models"
#: the diode cards whose transit time the receiver-array deck sets to 0 (esd_lib)
TT0_CARDS = ("darea", "dperim")


def esd_lib(work: Path) -> Path:
    """A deck-local copy of the kit's cornerDIO.lib whose diodes.lib has tt=0 on the darea and
    dperim cards, everything else the kit's (the other includes point at the kit's files).

    Why: ngspice stalls on the kit's cards in the receiver-array deck (esd_step, reports/die.md:
    the cards' breakdown branch starts at -3 n Vt, a current step that tt=700 ns turns into a
    charge step on the diode's 110 kOhm rs node). tt scales only the diffusion charge tt*I of a
    forward-biased diode; the pad's diodes stay reverse-biased in this deck, which every run
    measures (rx_fmax's esd_forward_v, judged against ESD_FORWARD_MAX), so the copy changes the
    numerics, not the circuit. Where the kit's cards ran (tt, 20 ps max step) the PAD->DIN
    delays agreed to 7 ps (0.480/1.580 ns against 0.473/1.582 ns, reports/die.md)."""
    src = tech.kit_file(MODELS)
    out = Path(work).resolve() / "esd_models"
    out.mkdir(parents=True, exist_ok=True)
    lines, hit = [], set()
    for ln in (src / "diodes.lib").read_text().splitlines():
        m = re.match(r"^\.MODEL\s+(\S+)\s+D\b", ln, re.I)
        if m and m.group(1) in TT0_CARDS:
            ln, n = re.subn(r"\btt\s*=\s*[-+0-9.Ee]+", "tt=0", ln)
            if n != 1:
                raise ToolError(f"{src / 'diodes.lib'}: card {m.group(1)} has {n} tt values; fix measure.esd_lib")
            hit.add(m.group(1))
        lines.append(ln)
    if hit != set(TT0_CARDS):
        raise ToolError(f"{src / 'diodes.lib'}: cards {sorted(set(TT0_CARDS) - hit)} not found; fix measure.TT0_CARDS")
    (out / "diodes.lib").write_text("\n".join(lines) + "\n")
    corner_lib = re.sub(r'\.include\s+"([^"]+)"',
                        lambda m: f'.include "{out / "diodes.lib" if m.group(1) == "diodes.lib" else src / m.group(1)}"',
                        (src / "cornerDIO.lib").read_text())
    (out / "cornerDIO.lib").write_text(corner_lib)
    return out / "cornerDIO.lib"


#: the largest forward bias (V) on the pad's diodes at which esd_lib's tt=0 is taken as
#: immaterial: well below conduction (a silicon diode's current rises e-fold per n*Vt ~ 26 mV
#: and is negligible below ~0.3 V)
ESD_FORWARD_MAX = 0.3


class RxStall(RuntimeError):
    """ngspice did not finish a receiver-array deck (see _rx_run)."""


def esd_step(cn: str, work: Path, device: str = f"XD 0 K {ESD_DIODE}", models: str = "",
             hi: float = 0.3, dv: float = 0.002) -> dict:
    """The DC current of a diode as ngspice evaluates it, reverse-biased 0..hi V in dv steps
    (anode at 0 V, cathode K swept; the corner's cornerDIO section and temperature), and the
    largest change between neighbouring points of the sweep.

    Default device: the kit's secondary-protection dantenna. ngspice (dioload.c/diotemp.c)
    splits a diode's current into forward (vd >= -3 n Vt), reverse and breakdown branches, the
    breakdown branch starting at -BV', where BV' is fitted so that the current at -BV is IBV.
    With the kit's darea card (bv=11.64, ibv=3.458e-7 not scaled by area at level 1,
    nbv=48.9) BV' comes out negative (about -23 V), so the breakdown branch takes over at
    vd = -3 n Vt and the current steps there from about -IS to about -IBV exp(-BV/(NBV Vt))
    (tens of pA at 25 C, hundreds at 125 C); with tt=700 ns the diffusion charge tt*I steps
    with it. step_a is that step (A), v its reverse bias (V, midpoint of the two points)."""
    c = corner(cn)
    deck = "\n".join([f"* {device} reverse current at {cn}", f".lib cornerDIO.lib dio_{cn}",
                      f".temp {c.temp:g}", models, "VK K 0 0", device, ".control", "set noaskquit",
                      f"dc VK 0 {hi:g} {dv:g}", "wrdata iv.txt i(VK)", "echo RESULT done 1",
                      ".endc", ".end", ""])
    simulate(deck, work, "esd", ["done"])
    d = np.loadtxt(work / "iv.txt")
    v, i = d[:, 0], np.abs(d[:, 1])
    k = int(np.argmax(np.abs(np.diff(i))))
    return {"v": float((v[k] + v[k + 1]) / 2), "step_a": float(abs(i[k + 1] - i[k])),
            "below_a": float(i[k]), "above_a": float(i[k + 1])}


def extract_all(work: Path) -> dict[str, Path]:
    out = {}
    for c in OURS:
        out[c] = magic.extract(ROOT / "build" / "gds" / f"{c}.gds", c, work / "pex" / c).pex
    return out


def _x(name: str, cell: str, netlist: Path, conn: dict[str, str]) -> str:
    pins = subckt_pins(netlist, cell)
    missing = [p for p in pins if p not in conn]
    if missing:
        raise ValueError(f"{netlist}: pins {missing} of {cell} not connected in the die deck")
    return f"X{name} {' '.join(conn[p] for p in pins)} {cell}"


def supplies(cn: str) -> dict[str, float]:
    c = corner(cn)
    return {"VDD": c.vdd, "VDD2": overstress._volts("2*core", c.vdd, cn),
            "VDDH": overstress._volts("io", c.vdd, cn)}


def _head(cn: str, nets: dict[str, Path], ramp: float | None = None) -> list[str]:
    """Deck head: models, netlists, supplies (DC, or with ramp: PWL from 0 V over ramp s)."""
    c = corner(cn)
    s = supplies(cn)
    if ramp:
        s = {k: f"PWL(0 0 {ramp:.3e} {v})" for k, v in s.items()}
    lines = [f"* scarp die, corner {cn}", header(c, hv=True).rstrip(),
             f".include {tech.kit_file(KIT_STD)}", f".include {tech.kit_file(KIT_IO)}"]
    lines += [f".include {p.resolve()}" for p in nets.values()]
    lines += [f"VVDD VDD 0 {s['VDD']}", f"VVDD2 VDD2 0 {s['VDD2']}", f"VVDDH VDDH 0 {s['VDDH']}",
              "VVSS VSS 0 0"]
    return lines


def ring_deck(kind: str, cn: str, nets: dict[str, Path], t_stop: float) -> str:
    sup = {"VDD": "VDD", "VDD2": "VDD2", "VDDH": "VDDH", "VSS": "VSS"}
    lines = _head(cn, nets, RAMP)
    lines.append(en_source(cn))
    lines.append("Xen n0 EN n3 VDD VSS sg13g2_nand2_1")     # Y A B VDD VSS
    lines.append("Xdiv q qb n0 qb VDD VDD VSS sg13g2_dfrbp_1")  # Q Q_N CLK D RESET_B
    for i in range(NPAIR):
        a, h, b = f"n{i}", f"h{i}", f"n{i + 1}"
        if kind == "lv":
            lines.append(_x(f"up{i}", "scarp_lsup3_lv", nets["scarp_lsup3_lv"], {**sup, "A": a, "X": h}))
            lines.append(_x(f"dn{i}", "scarp_rxtol3", nets["scarp_rxtol3"], {**sup, "PAD": h, "DIN": b}))
        else:
            lines.append(_x(f"up{i}", "scarp_lsup_hv_1", nets["scarp_lsup_hv_1"], {**sup, "A": a, "X": h}))
            lines.append(_x(f"dn{i}", "scarp_lsdn_hv_1", nets["scarp_lsdn_hv_1"], {**sup, "A": h, "X": b}))
    lines += [".control", "set noaskquit", "option method=gear",
              f"tran 5p {t_stop:.3e} uic", f"wrdata ring.txt v(n0) v(n{NPAIR})", "echo RESULT done 1",
              ".endc", ".end", ""]
    return "\n".join(lines)


def en_source(cn: str) -> str:
    """The enable: low through the supply ramp, high from T_EN on."""
    return f"VEN EN 0 PULSE(0 {corner(cn).vdd} {T_EN:.3e} 50p 50p 1 2)"


def ring(kind: str, cn: str, nets: dict[str, Path], work: Path) -> dict:
    t_stop = 40e-9
    w = work / f"ring_{kind}_{cn}"
    simulate(ring_deck(kind, cn, nets, t_stop), w, "ring", ["done"])
    return parse_ring(w, cn, t_stop)


def die_ring(kind: str, cn: str, nets: dict[str, Path], work: Path, results: Path,
             t_stop: float = 40e-9) -> dict:
    """The ring as routed on the die (die/dering.py: the final netlist and its OpenRCX
    wiring, our cells' Magic netlists, the kit's standard cells)."""
    from . import dering
    w = work / f"diering_{kind}_{cn}"
    deck, info = dering.build_deck(kind, cn, results / "6_final.spef", results / "6_final.v", nets,
                                   tech.kit_file(KIT_STD), _head(cn, nets, RAMP), NPAIR, t_stop,
                                   en_source(cn))
    simulate(deck, w, "ring", ["done"])
    r = parse_ring(w, cn, t_stop)
    r["deck"] = {k: info[k] for k in ("instances", "tied_high", "resistors", "capacitors")}
    r["wire_cap_ff"] = info["wire_cap_ff"]
    return r


def parse_ring(w: Path, cn: str, t_stop: float, t_en: float = T_EN + 50e-12) -> dict:
    """Period and per-pair delay from the ring's first node (n0, the nand output) and its
    last 1.2 V node. Edges count from the enable's first edge on n0 (EN rises at T_EN);
    period = mean of rise-to-rise and fall-to-fall intervals of n0 (at least one full
    cycle needed); per-pair delay = mean n0 -> last-node delay (same direction) / NPAIR."""
    d = np.loadtxt(w / "ring.txt")
    t, v0, vn = d[:, 0], d[:, 1], d[:, 3]
    half = corner(cn).vdd / 2
    per, dly = [], []
    for rising in (True, False):
        a = _crossings(t, v0, half, rising)
        a = a[a > t_en]
        per += list(np.diff(a))
        b = _crossings(t, vn, half, rising)
        for x in a:
            nxt = b[b > x]
            if len(nxt):
                dly.append(nxt[0] - x)
    if not per or not dly:
        raise RuntimeError(f"{w}: ring at {cn} completed no full cycle in {t_stop * 1e9:.0f} ns")
    period = float(np.mean(per))
    return {"period_ns": period * 1e9, "freq_mhz": 1e3 / (period * 1e9),
            "pair_ps": float(np.mean(dly)) / NPAIR * 1e12, "cycles": len(per)}


def rx_span(period: float, n: int) -> tuple[float, float, float]:
    """(pad edge, tran print step, tran stop) of a receiver-array run of n periods."""
    edge = min(100e-12, period / 10)
    return edge, min(edge / 10, 2e-12), (n + 0.5) * period


def rx_points(period: float, n: int) -> int:
    """The run's limit in time points: RX_POINTS_PER_STEP per print step of its span."""
    _, step, stop = rx_span(period, n)
    return int(round(RX_POINTS_PER_STEP * stop / step))


def rx_deck(cn: str, nets: dict[str, Path], period: float, n: int, dio: Path | str = "cornerDIO.lib") -> str:
    """dio: the cornerDIO.lib to read (esd_lib's copy, or the kit's by name)."""
    s = supplies(cn)
    edge, step, stop = rx_span(period, n)
    lines = _head(cn, {"scarp_rxtol3": nets["scarp_rxtol3"]})
    # the pad's resistors (rppd) and diodes need the kit's resistor and diode corners
    lines.insert(2, f".lib cornerRES.lib {RES[cn]}\n.lib {dio} dio_{cn}")
    lines.append(f"VP PADS 0 PULSE(0 {s['VDDH']} {period / 2:.4e} {edge:.4e} {edge:.4e} "
                 f"{period / 2 - edge:.4e} {period:.4e})")
    lines.append("RS PADS BOND 50")
    # the kit's io netlist names the substrate sub! inside its subcircuits: one global node, at VSS
    lines.append(".global sub!\nVSUB sub! 0 0")
    lines.append("Xpad VSS VDD VSS VDDH BOND STRESS sg13g2_IOPadAnalog")  # vss vdd iovss iovdd pad padres
    sup = {"VDD": "VDD", "VDD2": "VDD2", "VDDH": "VDDH", "VSS": "VSS"}
    for i in range(NRX):
        lines.append(_x(f"rx{i}", "scarp_rxtol3", nets["scarp_rxtol3"], {**sup, "PAD": "STRESS", "DIN": f"d{i}"}))
    for g in range(NRX // 4):
        ins = " ".join(f"d{4 * g + k}" for k in range(4))
        lines.append(f"Xa{g} a{g} {ins} VDD VSS sg13g2_and4_1")
        lines.append(f"Xo{g} o{g} {ins} VDD VSS sg13g2_or4_1")
    lines += [".control", "set noaskquit", "option method=gear",
              f"tran {step:.3e} {stop:.4e}",
              "wrdata sq.txt v(BOND) " + " ".join(f"v(d{i})" for i in range(NRX)) + " v(STRESS)",
              "let npts = length(time)", "echo RESULT points $&npts", "echo RESULT done 1",
              ".endc", ".end", ""]
    return "\n".join(lines)


def _rx_run(cn, nets, work, period, n, fwd: list | None = None):
    """One square-wave run. A run that ngspice does not finish within its count of time
    points (rx_points), or gives up on with "Timestep too small", is reported as a stall with
    the kit dantenna's current step (esd_step) in the message: ngspice cannot step the diode's internal rs node over that step
    and its diffusion-charge step (time steps of 1e-15 s from then on, or the time-step
    error, reports/die.md), so waiting longer does not help. The deck reads esd_lib's copy of
    the diode cards; fwd collects the run's largest forward bias on the pad's diodes (V: the
    bond node or padres above VDDH or below VSS)."""
    try:
        simulate(rx_deck(cn, nets, period, n, esd_lib(work)), work, "sq", ["done"],
                 max_points=rx_points(period, n))
    except ToolError as e:
        if "stopped at its limit" not in str(e) and "Timestep too small" not in str(e):
            raise
        s = esd_step(cn, work / "esd")
        raise RxStall(f"{work}: ngspice did not finish the receiver-array deck ({e}); "
                      f"the kit's secondary-protection {ESD_DIODE}, as ngspice evaluates it at {cn}, "
                      f"steps from {s['below_a']:.2e} A to {s['above_a']:.2e} A at {s['v'] * 1e3:.0f} mV "
                      "reverse bias (reports/die.md)") from None
    d = np.loadtxt(work / "sq.txt")
    if fwd is not None:
        vh = supplies(cn)["VDDH"]
        pads = (d[:, 1], d[:, 3 + 2 * NRX])          # the bond node and padres (STRESS)
        fwd.append(float(max(max(v.max() - vh, -v.min()) for v in pads)))
    return d[:, 0], d[:, 1], [d[:, 3 + 2 * i] for i in range(NRX)]


def rx_delays(cn, nets, work, fwd: list | None = None):
    period = 4e-9
    t, vp, ds = _rx_run(cn, nets, work / "slow", period, 2, fwd)
    hp, hd = supplies(cn)["VDDH"] / 2, corner(cn).vdd / 2
    out = []
    for vd in ds:
        pr, pf = _crossings(t, vp, hp, True), _crossings(t, vp, hp, False)
        dr, df = _crossings(t, vd, hd, True), _crossings(t, vd, hd, False)
        tr = np.mean([min(x for x in dr if x > p) - p for p in pr[1:]])
        tf = np.mean([min(x for x in df if x > p) - p for p in pf[1:]])
        out.append((float(tr), float(tf)))
    return out


def rx_pass(cn, nets, work, f_hz, shifts, fwd: list | None = None) -> list[bool]:
    period, n = 1 / f_hz, 4
    t, _, ds = _rx_run(cn, nets, work / f"f{f_hz / 1e9:.3f}", period, n, fwd)
    vdd = corner(cn).vdd
    res = []
    for vd, sh in zip(ds, shifts):
        ok = True
        for k in range(2, n):
            t0 = (k + 0.5) * period + sh
            hi = vd[(t >= t0) & (t < t0 + period / 2)]
            lo = vd[(t >= t0 + period / 2) & (t < t0 + period)]
            if hi.size == 0 or lo.size == 0 or hi.max() < 0.9 * vdd or lo.min() > 0.1 * vdd:
                ok = False
                break
        res.append(ok)
    return res


def rx_fmax(cn, nets, work, lo=0.1e9, hi=1.0e9, steps=4) -> dict:
    """Per-receiver highest passing rate: one bisection per receiver would cost NRX times
    the runs; all NRX share each run, and each keeps its own bracket. esd_forward_v: the
    largest forward bias on the pad's diodes in any run (esd_lib); above ESD_FORWARD_MAX the
    figure does not stand (an error)."""
    w = work / f"rx_{cn}"
    fwd: list[float] = []
    dl = rx_delays(cn, nets, w, fwd)
    shifts = [max(a, b) for a, b in dl]
    if not all(rx_pass(cn, nets, w, lo, shifts, fwd)):
        raise RuntimeError(f"{w}: some receiver fails even at {lo / 1e9:.2f} GHz")
    los, his = [lo] * NRX, [hi] * NRX
    for _ in range(steps):
        mids = [(a * b) ** 0.5 for a, b in zip(los, his)]
        # one run per distinct bracket (the receivers usually share it)
        for f in sorted(set(round(m, -3) for m in mids)):
            ok = rx_pass(cn, nets, w, f, shifts, fwd)
            for i in range(NRX):
                if round(mids[i], -3) == f:
                    if ok[i]:
                        los[i] = mids[i]
                    else:
                        his[i] = mids[i]
    if max(fwd) > ESD_FORWARD_MAX:
        raise RuntimeError(f"{w}: the pad's diodes were forward-biased by {max(fwd):.3f} V "
                           f"(> {ESD_FORWARD_MAX} V): the deck's tt=0 diode cards (esd_lib) do not stand in "
                           "for the kit's there")
    return {"fmax_ghz": [x / 1e9 for x in los], "delay_ns": [(a * 1e9, b * 1e9) for a, b in dl],
            "bracket_ghz": [(a / 1e9, b / 1e9) for a, b in zip(los, his)], "esd_forward_v": max(fwd)}


def rx_or_stall(cn, nets, work) -> dict:
    """rx_fmax, or {"stall": message} when ngspice stalls on the deck (RxStall): one corner's
    stall does not hide the other corner's figure."""
    try:
        return rx_fmax(cn, nets, work)
    except RxStall as e:
        return {"stall": str(e)}


def run_rx(work: Path, nets: dict[str, Path] | None = None) -> dict:
    """The receiver array at tt and ss. nets: {"scarp_rxtol3": netlist}; by default the
    tree's extracted netlist (build/pex, written by `scarp run scarp_rxtol3`), else a fresh
    extraction into work."""
    if nets is None:
        pex = ROOT / "build" / "pex" / "scarp_rxtol3.spice"
        nets = {"scarp_rxtol3": pex} if pex.is_file() else extract_all(work)
    with cf.ThreadPoolExecutor(max_workers=workers()) as ex:
        jobs = {("rx", cn): ex.submit(rx_or_stall, cn, nets, work) for cn in ("tt", "ss")}
        return {k: f.result() for k, f in jobs.items()}


def run_rings(work: Path, which=(("lv", "tt"), ("lv", "ss"), ("lv", "ff"), ("hv", "tt"), ("hv", "ss"), ("hv", "ff"))) -> dict:
    nets = extract_all(work)
    with cf.ThreadPoolExecutor(max_workers=workers()) as ex:
        jobs = {k: ex.submit(ring, k[0], k[1], nets, work) for k in which}
        return {k: f.result() for k, f in jobs.items()}


def _outcome(f: cf.Future) -> dict:
    """A measurement's figures, or {"error": the one-line reason} when it did not give any
    (a ring that completed no cycle, an ngspice error): the report names it, flow.ok fails."""
    try:
        return f.result()
    except (RuntimeError, ToolError, ValueError) as e:
        return {"error": str(e).splitlines()[0]}


def run_all(work: Path, results: Path, rx: bool = True, corners: tuple[str, ...] = ("tt", "ss", "ff"),
            rx_corners: tuple[str, ...] | None = None) -> dict:
    """Rings as routed on the die at `corners` and the receiver array at `rx_corners`
    (default tt and ss; none with rx=False)."""
    if rx_corners is None:
        rx_corners = ("tt", "ss") if rx else ()
    nets = extract_all(work)
    jobs = {}
    with cf.ThreadPoolExecutor(max_workers=workers()) as ex:
        for kind in ("lv", "hv"):
            for cn in corners:
                jobs[(kind, cn)] = ex.submit(die_ring, kind, cn, nets, work, results)
        for cn in rx_corners:
            jobs[("rx", cn)] = ex.submit(rx_or_stall, cn, nets, work)
        return {k: _outcome(f) for k, f in jobs.items()}


def rings_png(work: Path, out: Path) -> Path:
    """The routed rings' first node at every corner (from the die_ring runs in work)."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, axs = plt.subplots(2, 1, figsize=(10, 6), sharex=True)
    for ax, kind, label in ((axs[0], "lv", "thin-oxide ring"), (axs[1], "hv", "hv ring")):
        for cn in ("tt", "ss", "ff"):
            f = work / f"diering_{kind}_{cn}" / "ring.txt"
            if f.is_file():
                d = np.loadtxt(f)
                ax.plot(d[:, 0] * 1e9, d[:, 1], label=cn, lw=0.8)
        ax.set_ylabel(f"{label}\nfirst node (V)")
        ax.legend(loc="upper right")
    axs[1].set_xlabel("time (ns)")
    fig.tight_layout()
    out.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(out, dpi=100)
    plt.close(fig)
    return out

