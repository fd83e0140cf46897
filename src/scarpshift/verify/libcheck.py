"""An independent re-check of a Liberty file against ngspice on the extracted cells.

Nothing here comes from the characteriser (``char/lib``): the points, the arcs and their side
inputs, the swings, the supplies, the corner and the conventions are read from the Liberty
file itself (function, three_state, timing_type, when, voltage_map, input/output_voltage,
operating_conditions, the library's thresholds); the deck is written here (a PWL ramp, one
point a run, ``wrdata`` of the waveforms) and measured here with numpy.

For every timing group (and every internal_power group beside it) at the table's four
corners and its middle (geometric mean of the two middle indices), and for every input pin's
capacitance and every leakage_power state:

A point's load is the external capacitance on the output in the deck; a table is read at it
plus what STA itself adds to the net, an inout pin's own capacitance (:func:`own_cap`).

- delay: related pin's input threshold to the output's (library's input/output_threshold_pct)
- transition: the output between the library's slew thresholds (20 % - 80 %)
- internal power per related_pg_pin: -V x (integral of the rail current over the edge's window
  - static current x window), less C x V x (voh - vol) on the output rail's rising edge
- capacitance: the related pin's charge over its edge / its swing (rise and fall)
- leakage: one operating point per ``when`` (sum of V x I over rails and driven pins)
- design limits: each output's max_transition against the transition simulated where its
  tables put the worst at its max_capacitance (:func:`limit_points`): equal where the limit is
  reached there, else an upper bound

A window is long enough when the output has reached its final level (within SETTLE of its
swing; a three-state pad driven against its pull: stopped moving) and each rail's current over
the window's last TAIL equals that over the TAIL before (within SETTLE of the edge's energy,
or FLOOR_J); otherwise the point runs again with twice the window.

An entry passes within TOLERANCE of the simulation or within the absolute floor of its kind
(FLOORS: a few ps of a fast edge, a fraction of a fJ, of a fF, of a pW)."""
from __future__ import annotations

import itertools
import math
import re
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from ..judge import past

TOLERANCE = 0.10
#: absolute floors (Liberty units): an entry this close to the simulation passes whatever its
#: relative error: 1 ps (the smallest transitions are 6-10 ps), 1 fJ, 0.1 fF, 0.01 pW
FLOORS = {"time": 1e-3, "energy": 1e-3, "cap": 1e-4, "leak": 1e-2}
SETTLE = 0.001
TAIL = 0.05
FLOOR_J = 0.05e-15
#: first window of an edge (s): at least this, or 6 ramps; doubled up to MAX_DOUBLINGS times
WINDOW0 = 4e-9
MAX_DOUBLINGS = 6
T1 = 0.1e-9           # the first edge starts here (after the operating point)
SPICE_OPTIONS = ".option reltol=1e-5 method=gear"
#: a three-state disable ends when the released pad has left its driven level by this
#: fraction of its swing (the Liberty does not say; the usual 10 %)
DISABLE = 0.1
STEPS = 2000          # the transient step cap: a window / STEPS


class LibCheckError(RuntimeError):
    pass


def _s(v) -> str:
    return str(v).strip().strip('"')


# ---------------------------------------------------------------- Liberty reading

@dataclass
class Lib:
    path: Path
    corner: str                 # operating_conditions name: tt, ss, ff
    temp: float
    volts: dict                 # voltage_map
    thresholds: dict            # in/out/slew thresholds, fractions
    ins: dict                   # input_voltage name -> (vil, vih)
    outs: dict                  # output_voltage name -> (vol, voh)
    cells: dict                 # name -> liberty group


def read_lib(path: Path) -> Lib:
    from liberty.parser import parse_liberty
    try:
        lib = parse_liberty(Path(path).read_text())
    except Exception as e:  # noqa: BLE001 - the parser's errors carry no file name
        raise LibCheckError(f"{path}: not readable Liberty ({type(e).__name__}); regenerate it") from None
    oc = lib.get_groups("operating_conditions")
    if not oc:
        raise LibCheckError(f"{path}: no operating_conditions; the corner cannot be known")
    volts = {}
    for a in lib.attributes:
        if a.name == "voltage_map":
            v = a.value
            volts[_s(v[0])] = float(v[1])
    th = {}
    for k in ("input_threshold_pct_rise", "input_threshold_pct_fall", "output_threshold_pct_rise",
              "output_threshold_pct_fall", "slew_lower_threshold_pct_rise", "slew_upper_threshold_pct_rise",
              "slew_lower_threshold_pct_fall", "slew_upper_threshold_pct_fall"):
        if lib.get(k) is None:
            raise LibCheckError(f"{path}: no {k}")
        th[k] = float(lib[k]) / 100
    derate = float(lib.get("slew_derate_from_library") or 1)
    if derate != 1:
        raise LibCheckError(f"{path}: slew_derate_from_library {derate}: only 1 is re-checked")
    ins = {_s(g.args[0]): (float(g["vil"]), float(g["vih"])) for g in lib.get_groups("input_voltage")}
    outs = {_s(g.args[0]): (float(g["vol"]), float(g["voh"])) for g in lib.get_groups("output_voltage")}
    cells = {_s(c.args[0]): c for c in lib.get_groups("cell")}
    return Lib(Path(path), _s(oc[0].args[0]), float(oc[0]["temperature"]), volts, th, ins, outs, cells)


def _expr(s: str):
    """A Liberty boolean expression (! & | + * ^, parentheses, 0/1, pin names) as a Python
    function of a {pin: 0/1} dict."""
    t = _s(s)
    toks = re.findall(r"[A-Za-z_][A-Za-z0-9_\[\]]*|[!&|+*^()']|[01]", t)
    py = []
    for k in toks:
        py.append({"!": " not ", "&": " and ", "*": " and ", "|": " or ", "+": " or ", "^": " ^ ",
                   "(": "(", ")": ")", "0": " False ", "1": " True "}.get(k, f" bool(v[{k!r}]) "))
    code = "".join(py)
    names = sorted({k for k in toks if re.match(r"[A-Za-z_]", k)})
    return (lambda v: int(bool(eval(code, {}, {"v": v})))), names  # noqa: S307 - our own tokens only


@dataclass
class Arc:
    cell: str
    pin: str                    # related pin
    out: str
    kind: str                   # combinational | three_state_enable | three_state_disable
    sense: str                  # the Liberty's timing_sense
    side: dict                  # other inputs' values
    tables: dict                # cell_rise ... -> liberty group
    power: dict = field(default_factory=dict)   # (rail, rise|fall) -> group
    level: int | None = None    # three-state: the driven level of the enable/disable
    found_sense: str = ""       # from the function


def _inputs(c) -> list[str]:
    return [_s(p.args[0]) for p in c.get_groups("pin") if _s(p.get("direction")) in ("input", "inout")]


def _pin(c, name):
    for p in c.get_groups("pin"):
        if _s(p.args[0]) == name:
            return p
    raise LibCheckError(f"no pin {name}")


def arcs_of(lib: Lib, name: str) -> list[Arc]:
    """Every timing group of a cell as arcs to re-simulate (a three-state group gives one arc
    per driven level)."""
    c = lib.cells[name]
    ins = _inputs(c)
    out = []
    for p in c.get_groups("pin"):
        o = _s(p.args[0])
        if p.get("function") is None:
            continue
        f, _ = _expr(p["function"])
        ts = _expr(p["three_state"])[0] if p.get("three_state") is not None else (lambda v: 0)
        powers = {}
        for g in p.get_groups("internal_power"):
            for edge in ("rise_power", "fall_power"):
                if g.get_group(edge) is not None:
                    powers.setdefault(_s(g.get("related_pin")), {})[(_s(g.get("related_pg_pin")), edge[:4])] = \
                        g.get_group(edge)
        for t in p.get_groups("timing"):
            rel = _s(t.get("related_pin"))
            kind = _s(t.get("timing_type") or "combinational")
            sense = _s(t.get("timing_sense"))
            when = _expr(t["when"])[0] if t.get("when") is not None else (lambda v: 1)
            others = [q for q in ins if q not in (rel, o)]
            tables = {q: t.get_group(q) for q in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
                      if t.get_group(q) is not None}
            pw = powers.get(rel, {})
            if kind == "combinational":
                found = None
                for bits in itertools.product((0, 1), repeat=len(others)):
                    v = dict(zip(others, bits))
                    lo, hi = {**v, rel: 0}, {**v, rel: 1}
                    if ts(lo) or ts(hi) or not (when(lo) or when(hi)):
                        continue
                    if f(lo) != f(hi):
                        found = (v, "positive_unate" if f(hi) else "negative_unate")
                        break
                if found is None:
                    raise LibCheckError(f"{lib.path}: cell {name} arc {rel}->{o}: no input values make {o} "
                                        f"follow {rel} (function {_s(p['function'])})")
                out.append(Arc(name, rel, o, kind, sense, found[0], tables, pw, found_sense=found[1]))
            elif kind in ("three_state_enable", "three_state_disable"):
                for level in (1, 0):
                    found = None
                    for bits in itertools.product((0, 1), repeat=len(others)):
                        v = dict(zip(others, bits))
                        on, off = {**v, rel: 1}, {**v, rel: 0}
                        # the related pin's rising edge enables (the kit's convention; else swapped)
                        if ts(off) and not ts(on) and f(on) == level:
                            found = (v, 1)
                            break
                        if ts(on) and not ts(off) and f(off) == level:
                            found = (v, 0)
                            break
                    if found is None:
                        raise LibCheckError(f"{lib.path}: cell {name} {kind} {rel}->{o}: no input values "
                                            f"drive {o} to {level} when enabled")
                    a = Arc(name, rel, o, kind, sense, found[0], tables, pw if kind == "three_state_enable" else {},
                            level=level, found_sense="positive_unate" if found[1] else "negative_unate")
                    out.append(a)
            else:
                raise LibCheckError(f"{lib.path}: cell {name} arc {rel}->{o}: timing_type {kind} is not re-checked")
    return out


def grid(group) -> tuple[list[float], list[float]]:
    return list(group.get_array("index_1")[0]), list(group.get_array("index_2")[0])


def table_points(group, own: float = 0.0) -> list[tuple[str, float, float]]:
    """The table's four corners and its middle (geometric mean of the middle indices), as
    (where, slew, external load): the load index less ``own``, the pin's own capacitance that
    STA counts in an inout pin's net (see :func:`own_cap`)."""
    i1, i2 = grid(group)
    i2 = [x - own for x in i2]

    def mid(ix):
        k = len(ix) // 2
        return math.sqrt(ix[k - 1] * ix[k])
    return [("middle", mid(i1), mid(i2)), ("corner", i1[0], i2[0]), ("corner", i1[0], i2[-1]),
            ("corner", i1[-1], i2[0]), ("corner", i1[-1], i2[-1])]


def own_cap(lib: Lib, cell: str, pin: str) -> dict:
    """{"rise": pF, "fall": pF}: what STA adds to an output's net capacitance besides the
    external load: an inout pin's own rise / fall capacitance (a load of its own net), zero for
    an output. A table of the pin is read at the external load plus this."""
    p = _pin(lib.cells[cell], pin)
    if _s(p.get("direction")) != "inout":
        return {"rise": 0.0, "fall": 0.0}
    c = float(p.get("capacitance") or 0)
    return {e: float(p.get(f"{e}_capacitance") or c) for e in ("rise", "fall")}


def _table_edge(entry: str) -> str:
    """The output edge of an entry (cell_rise, fall_transition, internal_power VDD rise)."""
    return "rise" if "rise" in entry else "fall"


def lookup(group, slew: float, load: float) -> float:
    """The table at (slew, load), bilinear between its indices and linear beyond them, as
    STA reads it (``char.liberty.bilinear``, the kit Liberty reader's)."""
    from ..char.liberty import bilinear
    i1, i2 = grid(group)
    v = group.get_array("values")
    return bilinear(i1, i2, lambda r, c: v[r][c], slew, load)


# ---------------------------------------------------------------- simulation

def _netlist(name: str) -> Path:
    from .. import cells
    p = cells.repo_root() / "build" / "pex" / f"{name}.spice"
    if not p.is_file():
        raise LibCheckError(f"{p}: no extracted netlist; run `make cells` first")
    return p


def _pull_ohm(name: str) -> float:
    """The resistor that holds a released pad at the other level (the cell's cell.yaml:
    liberty.pull_ohm, else logic.keeper_ohm, else 10 kOhm), as the Liberty's three-state
    tables are defined."""
    from .. import cells
    spec = cells.load(name)
    lib, logic = spec.raw.get("liberty") or {}, spec.raw.get("logic") or {}
    return float(lib.get("pull_ohm", logic.get("keeper_ohm", 10e3)))


def _supplies(lib: Lib, c) -> dict:
    out = {}
    for g in c.get_groups("pg_pin"):
        vn = _s(g.get("voltage_name"))
        if vn not in lib.volts:
            raise LibCheckError(f"{lib.path}: pg_pin {_s(g.args[0])} voltage {vn} has no voltage_map")
        out[_s(g.args[0])] = lib.volts[vn]
    return out


def _rails(lib: Lib, c) -> dict:
    """The cell's supplies other than its grounds: {pg_pin: volts} (a ground is node 0)."""
    return {q: v for q, v in _supplies(lib, c).items() if q not in _grounds(c)}


def _grounds(c) -> set:
    return {_s(g.args[0]) for g in c.get_groups("pg_pin") if "ground" in _s(g.get("pg_type"))}


def _swing(lib: Lib, c, pin: str, attr: str, groups: dict) -> tuple[float, float]:
    """(low, high) of a pin: its input_voltage / output_voltage group, else 0 to its
    related_power_pin's voltage."""
    p = _pin(c, pin)
    v = p.get(attr)
    if v is not None and _s(v) in groups:
        return groups[_s(v)]
    return 0.0, _supplies(lib, c)[_s(p["related_power_pin"])]


def _in_swing(lib: Lib, c, pin: str) -> tuple[float, float]:
    return _swing(lib, c, pin, "input_voltage", lib.ins)


def _out_swing(lib: Lib, c, pin: str) -> tuple[float, float]:
    return _swing(lib, c, pin, "output_voltage", lib.outs)


def _run(deck: str, work: Path, stem: str) -> dict:
    """ngspice on a deck that writes its waveforms (@DATA@): {vector name: numpy array}."""
    import numpy as np
    from ..sim.ngspice import simulate
    work.mkdir(parents=True, exist_ok=True)
    data = work / f"{stem}.txt"
    if data.exists():
        data.unlink()
    deck = deck.replace("@DATA@", data.name)
    simulate(deck, work, stem, [])
    if not data.is_file():
        raise LibCheckError(f"{work / stem}.log: ngspice wrote no waveforms; read the log")
    with open(data) as fh:
        head = fh.readline().split()
    arr = np.loadtxt(data, skiprows=1)
    return {h: arr[:, k] for k, h in enumerate(head)}


def _header(lib: Lib, net: Path, what: str) -> list[str]:
    m = f"mos_{lib.corner}"
    return [f"* libcheck {what}", f".lib cornerMOSlv.lib {m}", f".lib cornerMOShv.lib {m}", f".temp {lib.temp:g}",
            f".include {net.resolve()}", SPICE_OPTIONS]


def _instance(lib: Lib, c, name: str, net: Path, drive: dict) -> list[str]:
    """The cell, its rails (V<pin>), driven pins on d_<pin> (a source VS_<pin> at its input
    level for each 0/1 of drive; None: the caller drives it), outputs on o_<pin>."""
    from ..sim.ngspice import subckt_pins
    rails, grounds = _rails(lib, c), _grounds(c)
    conn = []
    for q in subckt_pins(net, name):
        if q in grounds:
            conn.append("0")
        elif q in rails:
            conn.append(f"r_{q}")
        elif q in drive:
            conn.append(f"d_{q}")
        else:
            conn.append(f"o_{q}")
    lines = [f"X0 {' '.join(conn)} {name}"]
    lines += [f"V{q} r_{q} 0 {v:.6g}" for q, v in rails.items()]
    for q, b in drive.items():
        if b is not None:
            lines.append(f"VS_{q} d_{q} 0 {_in_swing(lib, c, q)[b]:.6g}")
    return lines


@dataclass
class Measured:
    values: dict                # entry -> value (Liberty units)
    window: float               # s, per edge


def simulate_point(lib: Lib, arc: Arc, slew: float, load: float, work: Path) -> Measured:
    """Both edges of an arc at one (slew ns, load pF): the related pin rises at T1, falls one
    window later; each edge measured over its window."""
    c = lib.cells[arc.cell]
    net = _netlist(arc.cell)
    ilo, ihi = _in_swing(lib, c, arc.pin)
    olo, ohi = _out_swing(lib, c, arc.out)
    th = lib.thresholds
    ramp = slew * 1e-9 / (th["slew_upper_threshold_pct_rise"] - th["slew_lower_threshold_pct_rise"])
    tri = arc.kind.startswith("three_state")
    W = max(WINDOW0, 6 * ramp)
    for doubling in range(MAX_DOUBLINGS + 1):
        t2 = T1 + W
        tend = T1 + 2 * W
        drive = {arc.pin: None, **{q: b for q, b in arc.side.items()}}
        lines = _header(lib, net, f"{arc.cell} {arc.kind} {arc.pin}->{arc.out} slew {slew} load {load}")
        lines += _instance(lib, c, arc.cell, net, drive)
        lines.append(f"VIN d_{arc.pin} 0 PWL(0 {ilo:.6g} {T1:.9e} {ilo:.6g} {T1 + ramp:.9e} {ihi:.6g} "
                     f"{t2:.9e} {ihi:.6g} {t2 + ramp:.9e} {ilo:.6g})")
        lines.append(f"CLOAD o_{arc.out} 0 {load * 1e-12:.6e}")
        if tri:
            other = olo if arc.level else ohi
            lines += [f"VPULL pull 0 {other:.6g}", f"RPULL pull o_{arc.out} {_pull_ohm(arc.cell):.6g}"]
        vecs = ["v(d_%s)" % arc.pin, f"v(o_{arc.out})", "i(VIN)"] + [f"i(V{q})" for q in _rails(lib, c)]
        step = 2 * W / STEPS
        lines += [".control", "set noaskquit", "set wr_singlescale", "set wr_vecnames",
                  f"tran {step:.4e} {tend:.9e} 0 {step:.4e}", f"wrdata @DATA@ {' '.join(vecs)}", ".endc", ".end", ""]
        d = _run("\n".join(lines), work, "point")
        res, notes = {}, []
        for e, (ws, we) in enumerate(((T1, t2), (t2, tend)), 1):
            notes += _edge(lib, arc, d, e, ws, we, W, load, res)
        if not notes:
            return Measured(res, W)
        W *= 2
    raise LibCheckError(f"{lib.path}: {arc.cell} {arc.pin}->{arc.out} at slew {slew} ns load {load} pF: "
                        f"not settled in {W / 2 * 1e9:.3g} ns windows ({notes[0]})")


def _edge(lib: Lib, arc: Arc, d: dict, e: int, ws: float, we: float, W: float, load: float, res: dict) -> list[str]:
    """Measure edge e (1: the related pin rises, 2: it falls) over [ws, we] into res; return
    why it is not settled (empty: settled)."""
    import numpy as np
    c = lib.cells[arc.cell]
    ilo, ihi = _in_swing(lib, c, arc.pin)
    olo, ohi = _out_swing(lib, c, arc.out)
    sw = ohi - olo
    th = lib.thresholds
    out_rail = _s(_pin(c, arc.out)["related_power_pin"])
    t = d["time"]
    m = (t >= ws) & (t <= we)
    tt, v, vin = t[m], d[f"v(o_{arc.out})"][m], d[f"v(d_{arc.pin})"][m]
    rising_in = e == 1
    tin = _cross(tt, vin, ilo + th["input_threshold_pct_rise" if rising_in else "input_threshold_pct_fall"]
                 * (ihi - ilo), rising_in)
    tail = tt >= we - TAIL * W
    prev = (tt >= we - 2 * TAIL * W) & (tt < we - TAIL * W)

    def mean(x, sel):
        return np.trapezoid(x[sel], tt[sel]) / (tt[sel][-1] - tt[sel][0])
    if arc.kind == "combinational":
        out_up, mode = rising_in == (arc.found_sense == "positive_unate"), "drive"
    else:
        enabling = rising_in == (arc.found_sense == "positive_unate")
        mode = "enable" if enabling else "disable"
        out_up = bool(arc.level) if enabling else not arc.level
        if (arc.kind == "three_state_enable") != enabling:
            if enabling:        # a disable arc's enable edge: only its settling matters
                return [] if abs(mean(v, tail) - mean(v, prev)) <= SETTLE / 10 * sw else \
                    [f"edge {e}: pad still moving"]
            return []
    key = "rise" if out_up else "fall"
    lo_t, hi_t = th[f"slew_lower_threshold_pct_{key}"], th[f"slew_upper_threshold_pct_{key}"]
    a, b = _cross(tt, v, olo + lo_t * sw, out_up), _cross(tt, v, olo + hi_t * sw, out_up)
    if mode == "disable":
        # the pad leaving its driven level by DISABLE of its swing (the Liberty does not say
        # where a disable ends; this is the usual 10 %), its transition through the pull
        target = olo + DISABLE * sw if out_up else ohi - DISABLE * sw
    else:
        target = olo + th["output_threshold_pct_rise" if out_up else "output_threshold_pct_fall"] * sw
    tout = _cross(tt, v, target, out_up)
    if None in (tin, tout, a, b):
        return [f"edge {e}: the output did not cross its thresholds within {W * 1e9:.3g} ns"]
    res[f"cell_{key}"] = (tout - tin) * 1e9
    res[f"{key}_transition"] = abs(b - a) * 1e9
    if mode == "disable":
        return []
    why = []
    final = ohi if out_up else olo
    if mode == "enable":
        if abs(mean(v, tail) - mean(v, prev)) > SETTLE / 10 * sw:
            why.append(f"edge {e}: pad still moving ({mean(v, prev):.4g} then {mean(v, tail):.4g} V)")
    elif abs(mean(v, tail) - final) > SETTLE * sw:
        why.append(f"edge {e}: output at {mean(v, tail):.4g} V, not {final:.4g} V")
    for q, volts in _rails(lib, c).items():
        i = d[f"i(V{q})"][m]
        istat, iprev = mean(i, tail), mean(i, prev)
        charge = -(np.trapezoid(i, tt) - istat * (we - ws))
        if abs(istat - iprev) * W > max(SETTLE * abs(charge), FLOOR_J / volts):
            why.append(f"edge {e}: {q} current {iprev:.3g} then {istat:.3g} A")
        energy = volts * charge
        if out_up and q == out_rail:
            energy -= load * 1e-12 * volts * sw
        res[f"internal_power {q} {key}"] = energy * 1e12
    q_in = np.trapezoid(d["i(VIN)"][m], tt)
    res[f"capacitance {'rise' if rising_in else 'fall'}"] = abs(q_in) / (ihi - ilo) * 1e12
    return why


def _cross(t, v, level: float, rising: bool):
    """The first time v crosses level in the given direction (linear between samples)."""
    import numpy as np
    s = v - level
    idx = np.nonzero((s[:-1] < 0) & (s[1:] >= 0))[0] if rising else np.nonzero((s[:-1] > 0) & (s[1:] <= 0))[0]
    if len(idx) == 0:
        return None
    k = idx[0]
    return t[k] + (t[k + 1] - t[k]) * (0 - s[k]) / (s[k + 1] - s[k])


def leak_point(lib: Lib, name: str, when: str, work: Path) -> float:
    """Power (pW) of one input state: rails and driven pins, one operating point."""
    c = lib.cells[name]
    net = _netlist(name)
    f, _ = _expr(when)
    state = {}
    for lit in _s(when).split("&"):     # the when of a leakage group: a product of pin literals
        lit = lit.strip()
        state[lit.lstrip("!")] = 0 if lit.startswith("!") else 1
    if not f(state):
        raise LibCheckError(f"{lib.path}: cell {name} when \"{when}\" is not a product of pin literals")
    for p in c.get_groups("pin"):       # an inout the cell drives in this state is left to it
        q = _s(p.args[0])
        if q in state and _s(p.get("direction")) == "inout" and p.get("three_state") is not None \
                and not _expr(p["three_state"])[0](state):
            del state[q]
    lines = _header(lib, net, f"{name} leakage {when}") + _instance(lib, c, name, net, state)
    lets = ["let p = 0"]
    lets += [f"let p = p - {v:.6g} * i(V{q})" for q, v in _rails(lib, c).items()]
    lets += [f"let p = p - {_in_swing(lib, c, q)[b]:.6g} * i(VS_{q})" for q, b in state.items()]
    lines += [".control", "set noaskquit", "op", *lets, "echo RESULT p $&p", ".endc", ".end", ""]
    return _op("\n".join(lines), work, "leak") * 1e12


def _op(deck: str, work: Path, stem: str) -> float:
    """ngspice on an operating-point deck; its RESULT p. A warning on the way ("singular
    matrix": a node between two off devices, scarp_isolo_1 with A and ISO high; "gmin stepping
    failed", then source stepping) is not a failure here; an error or no result is."""
    from ..sim.ngspice import OMP_ENV, _spiceinit
    from ..verify.tools import require, run as run_tool
    from .. import tech
    work.mkdir(parents=True, exist_ok=True)
    _spiceinit(work)
    (work / f"{stem}.sp").write_text(deck)
    log = work / f"{stem}.log"
    run_tool([require("ngspice", "install ngspice"), "-b", f"{stem}.sp"], log, cwd=work,
             env={"PDK": "ihp-sg13g2", "PDK_ROOT": str(tech.pdk_root().parent), **OMP_ENV})
    text = log.read_text(errors="replace")
    bad = re.search(r"^(?!\s*Warning).*(Error|aborted|failed|Timestep too small|could not find).*$", text, re.M | re.I)
    m = re.search(r"^RESULT p (\S+)", text, re.M)
    if bad or not m:
        raise LibCheckError(f"{log}: no operating point ({bad.group(0).strip()[:120] if bad else 'no result'})")
    return float(m.group(1))


# ---------------------------------------------------------------- comparison

@dataclass
class Row:
    cell: str
    arc: str                    # "A->X" (three-state: "OE->PAD enable")
    where: str                  # middle | corner | case | leakage
    slew: float
    load: float
    entry: str                  # cell_rise, rise_transition, internal_power VDDH rise, capacitance A rise, leakage !A&EN
    liberty: float
    sim: float
    kind: str                   # time | energy | cap | leak
    tolerance: float = TOLERANCE
    bound: bool = False         # the entry is an upper bound the simulation must not pass


    @property
    def error(self) -> float:
        return abs(self.liberty - self.sim) / max(abs(self.sim), 1e-30)

    @property
    def ok(self) -> bool:
        """Within the tolerance (or the floor) of the simulation; an entry exactly at that
        limit passes (:mod:`scarpshift.judge`)."""
        slack = max(self.tolerance * abs(self.sim), FLOORS[self.kind])
        if self.bound:
            return not past(self.sim - self.liberty, slack)
        return not past(abs(self.liberty - self.sim), slack)

    def line(self) -> str:
        if self.bound:
            return (f"{self.cell} {self.arc} {self.entry} at ({self.slew:.4g} ns, {self.load:.4g} pF): "
                    f"Liberty {self.liberty:.5g} (a bound), simulated {self.sim:.5g}")
        return (f"{self.cell} {self.arc} {self.entry} at ({self.slew:.4g} ns, {self.load:.4g} pF): "
                f"Liberty {self.liberty:.5g}, simulated {self.sim:.5g} ({100 * self.error:.1f} %)")


def _arc_name(a: Arc) -> str:
    return f"{a.pin}->{a.out}" + ("" if a.kind == "combinational" else f" {a.kind.split('_')[-1]} {a.level}")


def compare(lib: Lib, arc: Arc, where: str, slew: float, load: float, m: Measured) -> list[Row]:
    """The arc's Liberty entries at (slew, load) against one simulation."""
    rows = []
    name = _arc_name(arc)
    if arc.sense and arc.found_sense and arc.kind == "combinational" and arc.sense != arc.found_sense:
        rows.append(Row(arc.cell, name, where, slew, load, f"timing_sense {arc.sense} (function: {arc.found_sense})",
                        1.0, -1.0, "time", 0.0))
    own = own_cap(lib, arc.cell, arc.out)
    for q, g in arc.tables.items():
        if q in m.values:
            rows.append(Row(arc.cell, name, where, slew, load, q, lookup(g, slew, load + own[_table_edge(q)]),
                            m.values[q], "time"))
    for (rail, edge), g in arc.power.items():
        k = f"internal_power {rail} {edge}"
        if k in m.values:
            rows.append(Row(arc.cell, name, where, slew, load, k, lookup(g, slew, load + own[edge]),
                            m.values[k], "energy"))
    if where == "middle":       # the Liberty's one capacitance is read at its table's middle
        p = _pin(lib.cells[arc.cell], arc.pin)
        for edge in ("rise", "fall"):
            k = f"capacitance {edge}"
            if k in m.values and p.get(f"{edge}_capacitance") is not None:
                rows.append(Row(arc.cell, name, where, slew, load, f"{edge}_capacitance {arc.pin}",
                                float(p[f"{edge}_capacitance"]), m.values[k], "cap"))
    return rows


_LIBS: dict = {}


def _lib(path: str) -> Lib:
    key = (path, Path(path).stat().st_mtime_ns)
    if key not in _LIBS:
        _LIBS[key] = read_lib(Path(path))
    return _LIBS[key]


def _work(lib: Lib, *parts) -> Path:
    from .. import cells
    return cells.repo_root() / "build" / "libcheck" / lib.corner / "/".join(str(p) for p in parts)


def _point_job(path: str, cell: str, ai: int, where: str, slew: float, load: float, tag: str) -> list[Row]:
    lib = _lib(path)
    arc = arcs_of(lib, cell)[ai]
    m = simulate_point(lib, arc, slew, load, _work(lib, cell, tag))
    return compare(lib, arc, where, slew, load, m)


def limit_points(lib: Lib, cell: str) -> list[tuple]:
    """Per output pin with design limits, the point that sets them: of every transition table of
    the pin, at every input transition index, read at max_capacitance (the net's total, as STA
    sums it), the largest (arc index, table, slew, external load, max_transition, reached):
    reached when that transition is max_transition (the limit is where the pin's transition
    meets it), else max_transition only bounds it."""
    c = lib.cells[cell]
    arcs = arcs_of(lib, cell)
    out = []
    for p in c.get_groups("pin"):
        pin = _s(p.args[0])
        if _s(p.get("direction")) not in ("output", "inout") or p.get("max_transition") is None \
                or p.get("max_capacitance") is None:
            continue
        mt, mc = float(p["max_transition"]), float(p["max_capacitance"])
        best = None
        for i, a in enumerate(arcs):
            if a.out != pin:
                continue
            for q in ("rise_transition", "fall_transition"):
                g = a.tables.get(q)
                for s in (grid(g)[0] if g is not None else []):
                    v = lookup(g, s, mc)
                    if best is None or v > best[0]:
                        best = (v, i, q, s)
        if best is not None:
            v, i, q, s = best
            out.append((pin, i, q, s, mc - own_cap(lib, cell, pin)[_table_edge(q)], mt, v >= mt * (1 - 1e-3)))
    return out


def _limit_job(path: str, cell: str, pin: str, ai: int, q: str, slew: float, load: float, mt: float,
               reached: bool, tag: str) -> list[Row]:
    """The pin's max_transition against the simulated transition at its limit point: equal
    (within TOLERANCE) where the limit is reached, else not exceeded. A three-state table is
    shared by the arcs of both driven levels: the one that measures it counts."""
    lib = _lib(path)
    arcs = arcs_of(lib, cell)
    a0 = arcs[ai]
    for k, a in enumerate(arcs):
        if (a.pin, a.out, a.kind) != (a0.pin, a0.out, a0.kind):
            continue
        m = simulate_point(lib, a, slew, load, _work(lib, cell, f"{tag}_{k}"))
        if q in m.values:
            return [Row(cell, _arc_name(a), "limit", slew, load, f"max_transition {pin} ({q})", mt,
                        m.values[q], "time", bound=not reached)]
    raise LibCheckError(f"{lib.path}: {cell} {a0.pin}->{pin}: no arc measured {q}")


def _leak_job(path: str, cell: str, when: str, value: float, tag: str) -> list[Row]:
    lib = _lib(path)
    sim = leak_point(lib, cell, when, _work(lib, cell, tag))
    return [Row(cell, "-", "leakage", 0.0, 0.0, f"leakage {when}", value, sim, "leak")]


def plan(path: Path, names: list[str] | None = None, points: list[dict] | None = None,
         corners: bool = True, limits: bool = True) -> list[tuple]:
    """Jobs: every arc at its table's corners (unless not ``corners``) and middle, every
    leakage state and (unless not ``limits``) every output's limit point of the cells (names,
    or every cell with timing); or, given points ({cell, arc: "A->X", slew, load}), those points
    only."""
    lib = _lib(str(path))
    jobs = []
    if points is not None:
        seen = set()
        for n, p in enumerate(points):
            key = (p["cell"], p["arc"], float(p["slew"]), float(p["load"]))
            if key in seen:         # one run a point, whichever entries it is named for
                continue
            seen.add(key)
            arcs = arcs_of(lib, p["cell"]) if p["cell"] in lib.cells else []
            hit = [i for i, a in enumerate(arcs) if f"{a.pin}->{a.out}" == p["arc"]]
            if not hit:
                raise LibCheckError(f"{path}: no timing arc {p['arc']} of cell {p['cell']}")
            for i in hit:
                jobs.append(("point", str(path), p["cell"], i, "case", float(p["slew"]), float(p["load"]), f"case{n}_{i}"))
        return jobs
    for cell in sorted(lib.cells):
        if names and cell not in names:
            continue
        arcs = arcs_of(lib, cell)
        for i, a in enumerate(arcs):
            q, g = next(iter(a.tables.items()))
            for k, (where, s, ld) in enumerate(table_points(g, own_cap(lib, cell, a.out)[_table_edge(q)])):
                if where == "corner" and not corners:
                    continue
                jobs.append(("point", str(path), cell, i, where, s, ld, f"a{i}_p{k}"))
        for k, g in enumerate(lib.cells[cell].get_groups("leakage_power")):
            if g.get("when") is not None:
                jobs.append(("leak", str(path), cell, _s(g["when"]), float(g["value"]), f"leak{k}"))
        for pin, i, q, s, ld, mt, reached in (limit_points(lib, cell) if limits else []):
            jobs.append(("limit", str(path), cell, pin, i, q, s, ld, mt, reached, f"limit_{pin}"))
    if names:
        missing = set(names) - {j[2] for j in jobs}
        if missing:
            raise LibCheckError(f"{path}: nothing to re-check for {', '.join(sorted(missing))}")
    return jobs


def _do(job: tuple) -> list[Row]:
    if job[0] == "point":
        return _point_job(*job[1:])
    if job[0] == "limit":
        return _limit_job(*job[1:])
    return _leak_job(*job[1:])


def run(jobs: list[tuple], workers: int | None = None, log=None) -> list[Row]:
    """Run the jobs side by side (one ngspice each, as many as this process has cores); rows of
    every job, in job order."""
    import time

    from ..flow import workers as cores
    log = log or (lambda s: None)
    n = workers or cores()
    t0 = time.time()
    out = []
    if n == 1:
        for k, j in enumerate(jobs, 1):
            out.append(_do(j))
            log(f"  [{k}/{len(jobs)}] {j[2]} {j[-1]} ({time.time() - t0:.0f} s)")
        return [r for rows in out for r in rows]
    with ProcessPoolExecutor(max_workers=n) as ex:
        futs = [ex.submit(_do, j) for j in jobs]
        for k, (j, f) in enumerate(zip(jobs, futs), 1):
            out.append(f.result())
            log(f"  [{k}/{len(jobs)}] {j[2]} {j[-1]} ({time.time() - t0:.0f} s)")
    return [r for rows in out for r in rows]


def failed(rows: list[Row]) -> list[Row]:
    """The entries that fail: a re-check passes when this is empty (``scarp libcheck``'s exit)."""
    return [r for r in rows if not r.ok]


def summary(rows: list[Row]) -> str:
    """A table: per entry kind, how many were compared, the worst relative error, the
    failures."""
    kinds = {}
    for r in rows:
        k = r.entry.split()[0]
        k = "capacitance" if k.endswith("_capacitance") else k
        kinds.setdefault(k, []).append(r)
    lines = ["| entry | compared | failed | worst (% beyond the floor) |", "|---|---|---|---|"]
    for k in sorted(kinds):
        rs = kinds[k]
        bad = [r for r in rs if not r.ok]
        two = [r for r in rs if not r.bound]       # a bound's distance from its simulation is no error
        worst = max(two, key=lambda r: r.error if abs(r.liberty - r.sim) > FLOORS[r.kind] else 0) if two else None
        lines.append(f"| {k} | {len(rs)} | {len(bad)} | " + (f"{100 * worst.error:.1f} ({worst.cell} {worst.arc})"
                                                               if worst else "-") + " |")
    return "\n".join(lines)


def restate(rows: list[Row], path: Path) -> list[Row]:
    """The same simulations against another Liberty file (a damaged copy): each row's entry
    looked up again there. An entry the other file lacks fails."""
    lib = read_lib(Path(path))
    arcs, sensed = {}, set()
    out = []
    for r in rows:
        if r.cell not in lib.cells:
            out.append(Row(r.cell, r.arc, r.where, r.slew, r.load, r.entry, float("nan"), r.sim, r.kind))
            continue
        c = lib.cells[r.cell]
        if r.kind == "leak":
            when = r.entry.split(" ", 1)[1]
            vals = [float(g["value"]) for g in c.get_groups("leakage_power") if _s(g.get("when")) == when]
            out.append(Row(r.cell, r.arc, r.where, r.slew, r.load, r.entry, vals[0] if vals else float("nan"),
                           r.sim, r.kind))
            continue
        if r.cell not in arcs:
            arcs[r.cell] = {_arc_name(a): a for a in arcs_of(lib, r.cell)}
        a = arcs[r.cell].get(r.arc)
        if a is None:
            out.append(Row(r.cell, r.arc, r.where, r.slew, r.load, r.entry, float("nan"), r.sim, r.kind))
            continue
        if r.entry.startswith("timing_sense"):
            continue
        if r.where == "limit":
            v = _pin(c, r.entry.split()[1]).get("max_transition")
            out.append(Row(r.cell, r.arc, r.where, r.slew, r.load, r.entry, float(v) if v is not None else float("nan"),
                           r.sim, r.kind, r.tolerance, r.bound))
            continue
        if a.sense != a.found_sense and a.kind == "combinational" and (r.cell, r.arc) not in sensed:
            sensed.add((r.cell, r.arc))
            out.append(Row(r.cell, r.arc, r.where, r.slew, r.load, f"timing_sense {a.sense} (function: "
                           f"{a.found_sense})", 1.0, -1.0, "time", 0.0))
        if r.kind in ("time", "energy"):
            own = own_cap(lib, r.cell, a.out)[_table_edge(r.entry)]
        if r.kind == "time":
            g = a.tables.get(r.entry)
            val = lookup(g, r.slew, r.load + own) if g is not None else float("nan")
        elif r.kind == "energy":
            _, rail, edge = r.entry.split()
            g = a.power.get((rail, edge))
            val = lookup(g, r.slew, r.load + own) if g is not None else float("nan")
        else:
            edge, pin = r.entry.split()
            v = _pin(c, pin).get(edge)
            val = float(v) if v is not None else float("nan")
        out.append(Row(r.cell, r.arc, r.where, r.slew, r.load, r.entry, val, r.sim, r.kind, r.tolerance))
    return out
