"""ngspice decks for characterisation: one deck per arc runs every (input transition, load)
point of its table in one ngspice process (the .control block alters the ramp and the load
and reruns the transient). Leakage: one instance per input vector, one operating point.

Thresholds as the kit's standard-cell Liberty: delays 50 % to 50 %, transitions 20 %-80 %
(the input ramp is 0-100 % in transition / 0.6), of each pin's own swing (its domain; an
output's low level is its low domain; a tri-state pad's input swing its pad domain).
A three-state arc (arc.ttype "tristate") runs with a resistor holding the released pad at
the other level: the enable edge is timed as a combinational one, the disable edge to the pad
leaving its driven level by DISABLE of the swing."""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from ...sim.ngspice import subckt_pins
from .corners import LibCorner
from .model import Arc, LibCell

T0 = 0.2e-9           # first edge (after the operating point)
LOWER, UPPER = 0.2, 0.8
TSTEP = 20e-12      # smallest cap on the transient step
STEPS_PER_PERIOD = 200   # the cap grows with the cell's settle time (slow bias cells take 40 ns)
#: the input ramps are PWL sources of RAMP_STEPS segments: ngspice steps on every corner, so
#: a rail's current is integrated over a slow ramp in at least that many steps (in 5, the
#: cap of scarp_lsbias's 164 ns window, its VDD energy read 35 % low)
RAMP_STEPS = 20
#: integration accuracy of the arc decks. ngspice's default (reltol 1e-3, trtol 7) takes two or
#: three steps across a 10 ps edge and reads a 20-80 % transition 30-70 % long at the smallest
#: points (inv_8 fall 10.2 ps where a 0.2 ps step gives 6.2); these hold the transitions within
#: 1.6 % of a 0.2 ps step (inv_1, inv_8, buf_1, lsup_hv_1, isolo_1, rxtol3). reltol 3e-5
#: costs 0.75 of the time and reads isolo_1's 31 ps fall after a 2.5 ns input 11 % long.
#: Gear, not trapezoidal: with trapezoidal steps a rail's current rings from step to step long
#: after an edge (+-25 nA about a static 0.06 nA on scarp_lsup_hv_1 at ss, 80 ns on), and the
#: static current taken out of an edge's energy is then a sample of that ringing
SPICE_OPTIONS = ".option reltol=1e-5 method=gear"
#: an edge is settled when, at its window's end, the output is within SETTLE of its swing of
#: its final level and each rail's current has stopped moving: its mean over the window's
#: last TAIL and over the TAIL before differ by less than SETTLE of the edge's energy from
#: that rail (or SETTLE_FLOOR_J) over the window. The last TAIL's mean is the static current
#: taken out of the edge's energy. A three-state arc's enable edge drives the pad against the
#: pull resistor, short of the rail: its output must have stopped moving instead (its means
#: over the two TAILs within SETTLE / 10 of the swing). An unsettled edge runs again with twice
#: the window (simulate.py)
SETTLE = 0.002
SETTLE_FLOOR_J = 0.1e-15
TAIL = 1 / 10
#: three-state disable: the delay from the enable's 50 % to the released pad leaving its
#: driven level by this fraction of its swing, pulled by the cell's ``pull_ohm`` towards the
#: other level (its transition is then that resistor's 20-80 %, with the load)
DISABLE = 0.1
#: leakage of a cell with a tri-state pad: the released pad steps to its level at LEAK_STEP,
#: the nodes at LEAK_SETTLE are the operating point's nodesets (see leak_deck)
LEAK_STEP = 1e-9
LEAK_SETTLE = 40e-9


@dataclass(frozen=True)
class Point:
    k: int
    slew: float       # s, 20-80 %
    load: float       # F
    period: float     # s, each half of the instance's stimulus

    @property
    def ramp(self) -> float:
        return self.slew / (UPPER - LOWER)


def points(cell: LibCell, slews: list[float], loads: list[float], stretch: int = 1) -> list[Point]:
    """Every (transition, load) point; each edge is given ``stretch`` times the cell's settle
    time (the characteriser doubles it for a row whose output did not settle)."""
    out = []
    for i, s in enumerate(slews):
        for j, c in enumerate(loads):
            out.append(Point(len(out), s, c, cell.period * stretch + s / (UPPER - LOWER)))
    return out


def _hdr(c: LibCorner, cell: LibCell, netlist: Path, what: str) -> list[str]:
    return [f"* {cell.name} {what}, corner {c.name} ({c.kit_lib})",
            f".lib cornerMOSlv.lib {c.model}", f".lib cornerMOShv.lib {c.model}", f".temp {c.temp:g}",
            f".include {Path(netlist).resolve()}"]


def _swing(cell: LibCell, c: LibCorner, out: str) -> tuple[float, float]:
    return c.volts(cell.low_domain.get(out, "VSS")), c.volts(cell.domain[out])


def arc_deck(cell: LibCell, arc: Arc, c: LibCorner, netlist: Path, pts: list[Point]) -> tuple[str, list[str]]:
    """One instance of the cell; in the .control block every point alters the input ramp and
    the load, runs a transient and measures it (many points, one ngspice process).
    Returns the deck and the RESULT names it prints (<quantity>_<point>)."""
    pins = subckt_pins(netlist, cell.name)
    vin = c.volts(cell.in_dom(arc.pin))
    lo, hi = _swing(cell, c, arc.out)
    mid = (lo + hi) / 2
    lines = _hdr(c, cell, netlist, f"arc {arc.pin}->{arc.out}") + [SPICE_OPTIONS]
    side = dict(arc.side)
    for p, b in side.items():
        lines.append(f"VSIDE_{p} side_{p} 0 {c.volts(cell.in_dom(p)) * b:.6g}")
    conn = []
    for q in pins:
        if q in cell.supplies:
            conn.append("0" if q in cell.grounds else f"r_{q}")
        elif q == arc.pin:
            conn.append("in")
        elif q in side:
            conn.append(f"side_{q}")
        elif q in cell.outputs:
            conn.append(f"o_{q}")
        else:
            raise ValueError(f"{netlist}: pin {q} of {cell.name} is neither supply, input nor output")
    lines.append(f"X0 {' '.join(conn)} {cell.name}")
    for r in cell.powers:
        lines.append(f"V{r} r_{r} 0 {c.volts(r):.6g}")
    p0 = pts[0]
    lines.append(f"VIN in 0 PWL({_ramps(p0, vin)})")
    lines.append(f"CL o_{arc.out} 0 {p0.load:.6e}")
    tristate = arc.ttype == "tristate"
    if tristate:
        # the released pad is held at the other level by a resistor; the enable (input rising)
        # drives it to arc.level, the disable (input falling) lets the resistor take it back
        lines += [f"VPULL pull 0 {lo if arc.level else hi:.6g}", f"RPULL pull o_{arc.out} {cell.pull_ohm:.6g}"]
        out_edge1 = "RISE" if arc.level else "FALL"
    else:
        out_edge1 = "RISE" if arc.sense == "positive_unate" else "FALL"
    out_edge2 = "FALL" if out_edge1 == "RISE" else "RISE"
    o = f"v(o_{arc.out})"
    a, b = lo + LOWER * (hi - lo), lo + UPPER * (hi - lo)
    ctrl, names = [], []
    for p in pts:
        k = p.k
        t1, t2 = T0, T0 + p.period
        tend = T0 + 2 * p.period
        step = max(TSTEP, (p.period - p.ramp) / STEPS_PER_PERIOD)
        ctrl += [f"alter @VIN[pwl] = [ {_ramps(p, vin)} ]",
                 f"alter CL = {p.load:.6e}", f"tran {step:.3e} {tend:.9e} 0 {step:.3e}"]
        for e, (tin, ein, eout) in enumerate(((t1, "RISE", out_edge1), (t2, "FALL", out_edge2)), 1):
            targ = mid
            if tristate and e == 2:   # disable: the pad has left its driven level by 10 % of the swing
                targ = hi - DISABLE * (hi - lo) if eout == "FALL" else lo + DISABLE * (hi - lo)
            m = [(f"d{e}", f"TRIG v(in) VAL={vin / 2:.6g} TD={tin:.9e} {ein}=1 "
                           f"TARG {o} VAL={targ:.6g} TD={tin:.9e} {eout}=1")]
            if eout == "RISE":
                m.append((f"t{e}", f"TRIG {o} VAL={a:.6g} TD={tin:.9e} RISE=1 TARG {o} VAL={b:.6g} TD={tin:.9e} RISE=1"))
            else:
                m.append((f"t{e}", f"TRIG {o} VAL={b:.6g} TD={tin:.9e} FALL=1 TARG {o} VAL={a:.6g} TD={tin:.9e} FALL=1"))
            tb = tin + p.period
            tail = p.period * TAIL
            m.append((f"qin{e}", f"INTEG i(VIN) FROM={tin:.9e} TO={tb:.9e}"))
            m.append((f"v{e}", f"AVG {o} FROM={tb - tail:.9e} TO={tb:.9e}"))
            m.append((f"w{e}", f"AVG {o} FROM={tb - 2 * tail:.9e} TO={tb - tail:.9e}"))
            for r in cell.powers:
                m.append((f"q{r}{e}", f"INTEG i(V{r}) FROM={tin:.9e} TO={tb:.9e}"))
                m.append((f"i{r}{e}", f"AVG i(V{r}) FROM={tb - tail:.9e} TO={tb:.9e}"))
                m.append((f"j{r}{e}", f"AVG i(V{r}) FROM={tb - 2 * tail:.9e} TO={tb - tail:.9e}"))
            for n, expr in m:
                ctrl.append(f"meas tran {n} {expr}")
                ctrl.append(f"echo RESULT {n}_{k} $&{n}")
                names.append(f"{n}_{k}")
        ctrl.append("destroy all")
    deck = lines + [".control", "set noaskquit", *ctrl, ".endc", ".end", ""]
    return "\n".join(deck), names


def _ramps(p: Point, v: float) -> str:
    """The input of one point as PWL pairs: 0 until T0, a linear rise over p.ramp in RAMP_STEPS
    segments, high until T0 + p.period, the same fall, low to the end (times to 10 digits: a
    4-digit pulse period once put a next edge 2 ps before the run's end)."""
    pairs = [(0.0, 0.0)]
    for t_edge, v0, v1 in ((T0, 0.0, v), (T0 + p.period, v, 0.0)):
        pairs += [(t_edge + p.ramp * j / RAMP_STEPS, v0 + (v1 - v0) * j / RAMP_STEPS) for j in range(RAMP_STEPS + 1)]
    return " ".join(f"{t:.9e} {x:.6g}" for t, x in pairs)


def unsettled(cell: LibCell, arc: Arc, c: LibCorner, p: Point, res: dict[str, float]) -> list[str]:
    """Why the edges of point p of an arc_deck run had not settled by their window's end
    (SETTLE): the output short of its final level, or a rail current still moving; empty when
    both had. A three-state arc's
    disable edge is exempt (its pad drifts through the pull resistor; no energy is taken from
    it, and it ends the point's run)."""
    lo, hi = _swing(cell, c, arc.out)
    tristate = arc.ttype == "tristate"
    if tristate:
        finals = (hi if arc.level else lo, None)
    else:
        up = arc.sense == "positive_unate"
        finals = (hi if up else lo, lo if up else hi)
    out = []
    k = p.k
    where = f"slew {p.slew * 1e9:.4g} ns load {p.load * 1e12:.4g} pF"
    for e, final in enumerate(finals, 1):
        if final is None:
            continue
        v = res[f"v{e}_{k}"]
        if tristate:
            w = res[f"w{e}_{k}"]
            if abs(v - w) > SETTLE / 10 * (hi - lo):
                out.append(f"{where} edge {e}: output {w:.4g} V then {v:.4g} V at the window's end")
        elif abs(v - final) > SETTLE * (hi - lo):
            out.append(f"{where} edge {e}: output at {v:.4g} V, not within {100 * SETTLE:g} % of {final:.4g} V")
        for r in cell.powers:
            i1, i2 = res[f"i{r}{e}_{k}"], res[f"j{r}{e}_{k}"]
            edge = abs(res[f"q{r}{e}_{k}"] - i1 * p.period)      # charge (energy / V)
            if abs(i1 - i2) * p.period > max(SETTLE * edge, SETTLE_FLOOR_J / c.volts(r)):
                out.append(f"{where} edge {e}: {r} current {i2:.4g} A then {i1:.4g} A at the window's end")
    return out


def leak_deck(cell: LibCell, c: LibCorner, netlist: Path, settle: bool = False,
              nodeset: dict | None = None) -> tuple[str, list[str], list[tuple]]:
    """One instance per input vector, DC; RESULT i<rail>_<v> is the current each rail sources.

    A cell with a pad pin (a receiver's input or a tri-state pad, ``LibCell.pads``) is not
    judged at a bare operating point: its receive latch has a second DC solution with the pad
    high (G2 held at VDD against the diode string, 0.6 mA from the pad, seen on scarp_trxtol3;
    1 mW on scarp_rxtol3) that operation never reaches. For it the deck is run twice:
    ``settle``: a transient in which the (released) pad steps from 0 to its level at
    LEAK_STEP, printing every node at LEAK_SETTLE (RESULT v_<node>); then the operating point
    with those values as ``nodeset`` (the DC state the cell reaches after its pad went there)."""
    from ..overstress import read_devices
    pins = subckt_pins(netlist, cell.name)
    vectors = sorted(cell.table) if cell.table else [()]
    lines = _hdr(c, cell, netlist, "leakage (settle)" if settle else "leakage")
    ctrl, names = ([f"tran 20p {LEAK_SETTLE:.4e}", "let kend = length(time) - 1"] if settle else ["op"]), []
    inner = []
    if settle or nodeset:
        _, devs, _ = read_devices(netlist, cell.name)
        inner = sorted({n for d in devs for n in (d.d, d.g, d.s, d.b)} - set(pins))
        inner = [n for n in inner if "#" not in n]
    nin = len(cell.inputs)
    for v, vec in enumerate(vectors):
        bits = dict(zip(cell.inputs, vec))
        if cell.inouts and tuple(vec[:nin]) in cell.released:   # the released pad held by a source
            bits[cell.inouts[0]] = vec[nin]
        conn = []
        for q in pins:
            if q in cell.supplies:
                conn.append("0" if q in cell.grounds else f"r_{q}_{v}")
            elif q in bits:
                conn.append(f"in_{q}_{v}")
            else:
                conn.append(f"o_{q}_{v}")
        lines.append(f"X{v} {' '.join(conn)} {cell.name}")
        nodes = [f"x{v}.{n}" for n in inner] + [f"o_{q}_{v}" for q in pins if q not in cell.supplies and q not in bits]
        for q, b in bits.items():
            lvl = c.volts(cell.in_dom(q)) * b
            if settle and q in cell.pads:
                lines.append(f"VIN_{q}_{v} in_{q}_{v} 0 PWL(0 0 {LEAK_STEP:.4e} 0 {LEAK_STEP + 1e-10:.4e} {lvl:.6g})")
            else:
                lines.append(f"VIN_{q}_{v} in_{q}_{v} 0 {lvl:.6g}")
        for r in cell.powers:
            lines.append(f"V{r}_{v} r_{r}_{v} 0 {c.volts(r):.6g}")
        if settle:
            for j, n in enumerate(nodes):
                ctrl += [f"let s{v}_{j} = v({n})[kend]", f"echo RESULT v_{n} $&s{v}_{j}"]
                names.append(f"v_{n}")
            continue
        if nodeset:
            lines += [f".nodeset v({n})={nodeset[f'v_{n}']:.6f}" for n in nodes if f"v_{n}" in nodeset]
        for r in cell.powers:
            n = f"i{r}_{v}"
            ctrl += [f"let {n} = -i(V{r}_{v})", f"echo RESULT {n} $&{n}"]
            names.append(n)
        for q in bits:
            n = f"iin{q}_{v}"
            ctrl += [f"let {n} = -i(VIN_{q}_{v})", f"echo RESULT {n} $&{n}"]
            names.append(n)
    deck = lines + [".control", "set noaskquit", *ctrl, ".endc", ".end", ""]
    return "\n".join(deck), names, vectors
