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
TSTEP = 20e-12      # smallest cap on the transient step (finer: minutes for < 4 % at the smallest points)
STEPS_PER_PERIOD = 200   # the cap grows with the cell's settle time (slow bias cells take 40 ns)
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
    lines = _hdr(c, cell, netlist, f"arc {arc.pin}->{arc.out}")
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
    lines.append(f"VIN in 0 PULSE(0 {vin:.6g} {T0:.4e} {p0.ramp:.4e} {p0.ramp:.4e} "
                 f"{p0.period - p0.ramp:.4e} {2 * p0.period:.4e})")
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
        ctrl += [f"alter @VIN[pulse] = [ 0 {vin:.6g} {T0:.4e} {p.ramp:.4e} {p.ramp:.4e} "
                 f"{p.period - p.ramp:.4e} {2 * p.period:.4e} ]",
                 f"alter CL = {p.load:.6e}", f"tran {step:.3e} {tend:.5e} 0 {step:.3e}"]
        for e, (tin, ein, eout) in enumerate(((t1, "RISE", out_edge1), (t2, "FALL", out_edge2)), 1):
            targ = mid
            if tristate and e == 2:   # disable: the pad has left its driven level by 10 % of the swing
                targ = hi - DISABLE * (hi - lo) if eout == "FALL" else lo + DISABLE * (hi - lo)
            m = [(f"d{e}", f"TRIG v(in) VAL={vin / 2:.6g} TD={tin:.5e} {ein}=1 "
                           f"TARG {o} VAL={targ:.6g} TD={tin:.5e} {eout}=1")]
            if eout == "RISE":
                m.append((f"t{e}", f"TRIG {o} VAL={a:.6g} TD={tin:.5e} RISE=1 TARG {o} VAL={b:.6g} TD={tin:.5e} RISE=1"))
            else:
                m.append((f"t{e}", f"TRIG {o} VAL={b:.6g} TD={tin:.5e} FALL=1 TARG {o} VAL={a:.6g} TD={tin:.5e} FALL=1"))
            tb = tin + p.period
            m.append((f"qin{e}", f"INTEG i(VIN) FROM={tin:.5e} TO={tb:.5e}"))
            for r in cell.powers:
                m.append((f"q{r}{e}", f"INTEG i(V{r}) FROM={tin:.5e} TO={tb:.5e}"))
                m.append((f"i{r}{e}", f"FIND i(V{r}) AT={tb - p.period / 20:.5e}"))
            for n, expr in m:
                ctrl.append(f"meas tran {n} {expr}")
                ctrl.append(f"echo RESULT {n}_{k} $&{n}")
                names.append(f"{n}_{k}")
        ctrl.append("destroy all")
    deck = lines + [".control", "set noaskquit", *ctrl, ".endc", ".end", ""]
    return "\n".join(deck), names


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
