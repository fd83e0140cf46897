"""What a cell is for Liberty, derived from its sources (no list of names, no typed results).

- pins and their order: the cell's CDL ``.SUBCKT`` line; supplies are the pins named in
  ``corners.RAILS``; the direction of the others from cell.yaml ``pin_direction`` (else
  ``ports`` / ``logic`` inputs and outputs).
- function and arcs: the Verilog model's truth table (Icarus), every input vector; an arc is
  an (input, output) pair that some vector of the other inputs makes sensitive; its sense
  from the table; the side inputs at the first sensitising vector.
- domains: cell.yaml ``logic.domains`` (default VDD) and ``logic.low_domains``.
- a tri-state pad (an ``INOUT`` pin, cell.yaml ``logic.inout``): its model table comes from
  the tri-state logic test's Icarus bench (the pad weakly kept at 0 and 1): the vectors where
  the pad follows the keeper release it (Liberty ``three_state``), the others drive it
  (``function``); the pad is an input of the other outputs (``DIN = PAD``) in every vector
  it reaches. Arcs: combinational data -> pad, the enable's ``three_state_enable`` /
  ``three_state_disable`` (one arc per driven pad level), pad -> outputs. The pad's input
  level is its ``logic.domains`` entry (the pad swing VIO), its driven level
  ``liberty.drive_domain`` (default VDD).
- kind: cell.yaml ``liberty.kind`` or, by default, from ``lef_class`` (SPACER: fill, WELLTAP:
  tap, TIEHIGH/TIELOW: tie), an ``liberty.isolation`` block (isolation), a data input in
  another domain than its output (level_shifter), else combinational.

cell.yaml may say (all optional)::

    liberty:
      kind: isolation                 # fill | tap | tie | combinational | level_shifter | isolation
      isolation: {enable: ISO}        # isolation_cell_enable_pin; data pins: the other inputs
      level_shifter: {enable: EN}     # level_shifter_enable_pin
      period_ns: 5                    # how long each edge is given to settle (default logic.period_ns)
      load_scale: 0.2                 # the kit's load indices times this (a weak cell: max_capacitance)
      drive_domain: VDD               # an inout pin's driven level (default VDD)
      pull_ohm: 10000                 # the resistor that holds a released pad at the other level
                                      # while its enable / disable arcs are measured (default
                                      # logic.keeper_ohm)
"""
from __future__ import annotations

import functools
import itertools
import re
from dataclasses import dataclass, field
from pathlib import Path

from ...cells import CellError, CellSpec
from .corners import GROUNDS, RAILS, lib_corner

KINDS = ("fill", "tap", "tie", "combinational", "level_shifter", "isolation")


@dataclass(frozen=True)
class Arc:
    pin: str
    out: str
    sense: str              # positive_unate | negative_unate
    side: tuple             # ((pin, bit), ...) the other inputs while pin toggles
    ttype: str = "combinational"   # or "tristate": pin rising enables out, falling releases it
    level: int = 0          # tristate: the level out is driven to while enabled

    @property
    def key(self) -> str:
        k = f"{self.pin}_{self.out}"
        return k if self.ttype == "combinational" else f"{k}_ts{self.level}"


@dataclass
class LibCell:
    name: str
    spec: CellSpec
    kind: str
    pins: list[str]                       # subckt order
    inputs: list[str]
    outputs: list[str]
    supplies: list[str]                   # rail pins of the cell
    domain: dict[str, str]                # signal pin -> rail (or VIO)
    low_domain: dict[str, str]            # output pin -> rail of its low level (default VSS)
    functions: dict[str, str] = field(default_factory=dict)
    arcs: list[Arc] = field(default_factory=list)
    table: dict = field(default_factory=dict)   # (in bits) -> (out chars)
    enable: str | None = None             # isolation / level-shifter enable pin
    period: float = 5e-9
    load_scale: float = 1.0
    inouts: list[str] = field(default_factory=list)      # tri-state pads (also in outputs)
    in_domain: dict[str, str] = field(default_factory=dict)   # an inout's input level
    three_state: dict[str, str] = field(default_factory=dict)  # inout -> condition it is released
    released: set = field(default_factory=set)            # input vectors that release the pad
    pull_ohm: float = 10e3

    def in_dom(self, pin: str) -> str:
        """The level a pin is driven with when it is an input (an inout: its pad swing)."""
        return self.in_domain.get(pin, self.domain.get(pin, "VDD"))

    @property
    def pads(self) -> list[str]:
        """Pins driven from a pad (input level VIO): a receiver's input or a tri-state pad."""
        return [p for p in self.inputs + self.inouts if self.in_dom(p) == "VIO"]

    @property
    def when_pins(self) -> list[str]:
        """The pins of a table / leakage vector: the inputs, then the inouts."""
        return self.inputs + self.inouts

    @property
    def powers(self) -> list[str]:
        return [s for s in self.supplies if s not in GROUNDS]

    @property
    def grounds(self) -> list[str]:
        return [s for s in self.supplies if s in GROUNDS]

    def related_power(self, pin: str) -> str:
        d = self.domain.get(pin, "VDD")
        if d in self.supplies:
            return d
        # a pin in a domain that is no pin of the cell (the pad): the cell's highest rail
        tt = lib_corner("tt")
        return max(self.powers, key=tt.volts)

    @property
    def has_devices(self) -> bool:
        return self.kind not in ("fill", "tap")


def _where(spec: CellSpec) -> Path:
    return spec.folder / "cell.yaml"


def cdl_pins(spec: CellSpec) -> list[str]:
    if not spec.cdl.is_file():
        raise CellError(f"{spec.cdl}: no schematic; write the cell's CDL")
    m = re.search(rf"^\.subckt\s+{re.escape(spec.name)}\s+(.*)$", spec.cdl.read_text(), re.M | re.I)
    if not m:
        raise CellError(f"{spec.cdl}: no .SUBCKT {spec.name} line; fix the schematic")
    return m.group(1).split()


def _kind(spec: CellSpec, lib: dict, inputs, outputs, domain) -> str:
    k = lib.get("kind")
    if k:
        if k not in KINDS:
            raise CellError(f"{_where(spec)}: liberty.kind {k!r} unknown; one of {', '.join(KINDS)}")
        return k
    lc = str(spec.raw.get("lef_class", "CORE")).upper()
    if "SPACER" in lc:
        return "fill"
    if "WELLTAP" in lc:
        return "tap"
    if "TIEHIGH" in lc or "TIELOW" in lc:
        return "tie"
    if lib.get("isolation"):
        return "isolation"
    outs = {domain.get(o, "VDD") for o in outputs}
    if any(domain.get(i, "VDD") not in outs for i in inputs):
        return "level_shifter"
    return "combinational"


def _sop(inputs: list[str], rows: list[tuple], dc: list[tuple] = ()) -> str:
    """A sum of products for the minterms rows, the rows dc free (don't care) (small inputs:
    prime implicants, greedy cover)."""
    n = len(inputs)
    if not rows:
        return "0"
    if len(set(rows) | set(dc)) == 2 ** n:
        return "1"
    on = set(rows)
    # implicants: tuples of 0/1/None; grow by merging (Quine-McCluskey)
    cur = {tuple(r) for r in rows} | {tuple(r) for r in dc}
    primes = set()
    while cur:
        nxt, used = set(), set()
        for a, b in itertools.combinations(sorted(cur, key=str), 2):
            diff = [i for i in range(n) if a[i] != b[i]]
            if len(diff) == 1 and None not in (a[diff[0]], b[diff[0]]):
                m = list(a); m[diff[0]] = None
                nxt.add(tuple(m)); used |= {a, b}
        primes |= cur - used
        cur = nxt

    def covers(p, r):
        return all(p[i] is None or p[i] == r[i] for i in range(n))
    chosen, left = [], set(on)
    for p in sorted(primes, key=lambda p: (sum(x is not None for x in p), str(p))):
        if any(covers(p, r) for r in left):
            chosen.append(p)
            left -= {r for r in left if covers(p, r)}
        if not left:
            break
    # drop implicants the others already cover
    for p in list(chosen):
        rest = [q for q in chosen if q is not p]
        if all(any(covers(q, r) for q in rest) for r in on):
            chosen.remove(p)
    terms = []
    for p in chosen:
        lits = [(inputs[i] if p[i] else f"!{inputs[i]}") for i in range(n) if p[i] is not None]
        terms.append("&".join(lits))
    return " | ".join(f"({t})" if len(chosen) > 1 and "&" in t else t for t in terms)


@functools.lru_cache(maxsize=None)
def _model_table_cached(name: str, inputs: tuple, outputs: tuple, work: str, vhash: str):
    from ...cells import load
    from ...sim.logic import model_table
    if not inputs:
        return _const_table(load(name), list(outputs), Path(work))
    return model_table(load(name), list(inputs), list(outputs), Path(work))


@functools.lru_cache(maxsize=None)
def _ts_table_cached(name: str, inputs: tuple, pad: str, outputs: tuple, work: str, vhash: str):
    from ...cells import load
    from ...sim.tristate import model_table
    return model_table(load(name), list(inputs), pad, list(outputs), Path(work))


def _unate(cell: LibCell, pins: list[str], rows: dict, j: int, out: str, src) -> None:
    """Combinational arcs pin -> out over the care rows {bits: out chars} (pins order)."""
    for i, p in enumerate(pins):
        senses, first = set(), None
        for r in sorted(rows):
            if r[i] != 0:
                continue
            r1 = r[:i] + (1,) + r[i + 1:]
            if r1 not in rows:
                continue
            a, b = rows[r][j], rows[r1][j]
            if a != b:
                senses.add("positive_unate" if b == "1" else "negative_unate")
                if first is None:
                    first = r
        if not senses:
            continue
        if len(senses) > 1:
            raise CellError(f"{src}: {p} -> {out} is not unate; the characteriser handles unate arcs only")
        side = tuple((q, first[k]) for k, q in enumerate(pins) if q != p)
        cell.arcs.append(Arc(p, out, senses.pop(), side))


def _tristate(cell: LibCell, ts: dict) -> None:
    """Functions, three_state condition and arcs of a cell with one tri-state pad, from the
    tri-state model table {(inputs..., keeper): (pad, other outputs...)}."""
    src = cell.spec.verilog
    pad = cell.inouts[0]
    others = [o for o in cell.outputs if o != pad]
    n = len(cell.inputs)
    vecs = sorted({k[:n] for k in ts})
    drive = {}
    for v in vecs:
        p0, p1 = ts[v + (0,)][0], ts[v + (1,)][0]
        if (p0, p1) == ("0", "1"):
            cell.released.add(v)
        elif p0 == p1 and p0 in "01":
            drive[v] = p0
        else:
            raise CellError(f"{src}: pad {pad} is {p0}/{p1} for inputs {v} with the keeper at 0/1: "
                            f"Liberty needs a pad that is driven to 0/1 or released")
    if not drive:
        raise CellError(f"{src}: the model never drives {pad}; it is no tri-state output")
    cell.three_state[pad] = _sop(cell.inputs, sorted(cell.released)) if cell.released else "0"
    cell.functions[pad] = _sop(cell.inputs, [v for v, b in drive.items() if b == "1"], sorted(cell.released))
    # the other outputs as functions of the inputs and the pad, at every (inputs, pad) reached
    rows = {}
    for k, outs in ts.items():
        v = k[:n]
        pbit = k[n] if v in cell.released else int(drive[v])
        if any(o not in "01" for o in outs[1:]):
            raise CellError(f"{src}: output {outs[1:]} for inputs {v}, pad {pbit}: Liberty needs a 0/1 model")
        rows[v + (pbit,)] = (str(pbit),) + tuple(outs[1:])
    cell.table = rows                     # leakage vectors: (inputs..., pad)
    pins = cell.inputs + [pad]
    dc = [r for r in itertools.product((0, 1), repeat=n + 1) if r not in rows]
    # pad arcs first (the arc the Liberty check re-simulates is the data -> pad one)
    drows = {v: (b,) for v, b in drive.items()}
    _unate(cell, cell.inputs, drows, 0, pad, src)
    for i, p in enumerate(cell.inputs):
        seen = set()
        for v in vecs:
            if v[i] != 0:
                continue
            v1 = v[:i] + (1,) + v[i + 1:]
            if v in cell.released and v1 in drive and drive[v1] not in seen:
                seen.add(drive[v1])
                side = tuple((q, v1[k]) for k, q in enumerate(cell.inputs) if q != p)
                cell.arcs.append(Arc(p, pad, "positive_unate", side, "tristate", int(drive[v1])))
            elif v1 in cell.released and v in drive:
                raise CellError(f"{src}: {p} rising releases {pad}; the characteriser handles an "
                                f"active-high enable only")
    for j, o in enumerate(others, 1):
        cell.functions[o] = _sop(pins, [r for r, outs in rows.items() if outs[j] == "1"], dc)
        _unate(cell, pins, rows, j, o, src)


def _const_table(spec: CellSpec, outputs: list[str], work: Path) -> dict:
    """The outputs of a model without inputs (tie cells)."""
    from ...verify.tools import ToolError, require, run
    iverilog = require("iverilog", "install Icarus Verilog (iverilog) on PATH")
    vvp = require("vvp", "install Icarus Verilog (vvp) on PATH")
    if not spec.verilog.is_file():
        raise CellError(f"{spec.verilog}: no Verilog model; write the cell's model")
    work.mkdir(parents=True, exist_ok=True)
    wires = "\n".join(f"  wire {o};" for o in outputs)
    conn = ", ".join(f".{o}({o})" for o in outputs)
    fmt = " ".join(["%b"] * len(outputs))
    (work / "tb.v").write_text(f"module tb;\n{wires}\n  {spec.name} dut ({conn});\n"
                               f"  initial begin #1 $display(\"VEC 0 {fmt}\", {', '.join(outputs)}); "
                               f"$finish; end\nendmodule\n")
    if run([iverilog, "-o", "tb.vvp", "tb.v", str(spec.verilog.resolve())], work / "iverilog.log", cwd=work):
        raise ToolError(f"{work / 'iverilog.log'}: the model {spec.verilog} does not compile; read the log")
    run([vvp, "-n", "tb.vvp"], work / "vvp.log", cwd=work)
    for line in (work / "vvp.log").read_text().splitlines():
        if line.startswith("VEC "):
            return {(): tuple(o.lower() for o in line.split()[2:])}
    raise ToolError(f"{work / 'vvp.log'}: the model gave no output; read the log")


def lib_cell(spec: CellSpec, work: Path) -> LibCell:
    where = _where(spec)
    lib = spec.raw.get("liberty") or {}
    if not isinstance(lib, dict):
        raise CellError(f"{where}: 'liberty' must be a mapping")
    pins = cdl_pins(spec)
    supplies = [p for p in pins if p in RAILS]
    pd = dict(spec.raw.get("pin_direction") or {})
    for k, role in (("input", "INPUT"), ("output", "OUTPUT")):
        if spec.ports.get(k):
            pd.setdefault(spec.ports[k], role)
    logic = spec.raw.get("logic") or {}
    for p in logic.get("inputs") or []:
        pd.setdefault(p, "INPUT")
    for p in logic.get("outputs") or []:
        pd.setdefault(p, "OUTPUT")
    signals = [p for p in pins if p not in supplies]
    missing = [p for p in signals if p not in pd]
    if missing:
        raise CellError(f"{where}: no direction for pin(s) {', '.join(missing)}; add them to pin_direction")
    bad = [p for p in signals if str(pd[p]).upper() not in ("INPUT", "OUTPUT", "INOUT")]
    if bad:
        raise CellError(f"{where}: pin_direction of {', '.join(bad)} must be INPUT, OUTPUT or INOUT")
    inputs = [p for p in signals if str(pd[p]).upper() == "INPUT"]
    inouts = [p for p in signals if str(pd[p]).upper() == "INOUT"]
    outputs = [p for p in signals if str(pd[p]).upper() in ("OUTPUT", "INOUT")]
    if inouts and (len(inouts) > 1 or logic.get("inout") != inouts[0]):
        raise CellError(f"{where}: INOUT pin(s) {', '.join(inouts)}: one tri-state pad, named in logic.inout")
    domain = {p: "VDD" for p in signals}
    domain.update(logic.get("domains") or {})
    in_domain = {}
    for p in inouts:
        in_domain[p] = domain[p]
        domain[p] = str(lib.get("drive_domain", "VDD"))
        if in_domain[p] not in RAILS:
            raise CellError(f"{where}: pin {p} in domain {in_domain[p]!r}, not a supply of the library "
                            f"({', '.join(RAILS)}); fix logic.domains")
    low = {p: "VSS" for p in outputs}
    low.update(logic.get("low_domains") or {})
    for p, d in list(domain.items()) + list(low.items()):
        if d not in RAILS:
            raise CellError(f"{where}: pin {p} in domain {d!r}, not a supply of the library "
                            f"({', '.join(RAILS)}); fix logic.domains")
        if p in outputs and d not in supplies:
            raise CellError(f"{where}: output {p} in domain {d}, which is not a pin of {spec.cdl}")
    kind = _kind(spec, lib, inputs, outputs, domain)
    period = float(lib.get("period_ns", logic.get("period_ns", 5))) * 1e-9
    try:
        load_scale = float(lib.get("load_scale", 1.0))
    except (TypeError, ValueError):
        load_scale = -1
    if not 0 < load_scale <= 1:
        raise CellError(f"{where}: liberty.load_scale must be a number in (0, 1]")
    cell = LibCell(spec.name, spec, kind, pins, inputs, outputs, supplies, domain, low, period=period,
                   load_scale=load_scale, inouts=inouts, in_domain=in_domain)
    if not cell.has_devices:
        if signals:
            raise CellError(f"{where}: a {kind} cell has no signal pins, found {', '.join(signals)}")
        return cell
    if kind in ("isolation", "level_shifter"):
        en = (lib.get(kind) or {}).get("enable") if isinstance(lib.get(kind), dict) else None
        if kind == "isolation" and not en:
            raise CellError(f"{where}: an isolation cell needs liberty.isolation.enable (its enable pin)")
        if en and en not in inputs:
            raise CellError(f"{where}: liberty.{kind}.enable {en!r} is not an input of the cell")
        cell.enable = en
    if not outputs:
        raise CellError(f"{where}: a {kind} cell needs an output pin")
    src = spec.verilog
    vhash = str(src.stat().st_mtime_ns) if src.is_file() else ""
    if inouts:
        try:
            cell.pull_ohm = float(lib.get("pull_ohm", logic.get("keeper_ohm", 10e3)))
        except (TypeError, ValueError):
            cell.pull_ohm = -1
        if not cell.pull_ohm > 0:
            raise CellError(f"{where}: liberty.pull_ohm must be a positive number of ohms")
        _tristate(cell, _ts_table_cached(spec.name, tuple(inputs), inouts[0],
                                         tuple(o for o in outputs if o != inouts[0]),
                                         str(work / "model_ts"), vhash))
        return cell
    table = _model_table_cached(spec.name, tuple(inputs), tuple(outputs), str(work / "model"), vhash)
    for row, outs in table.items():
        if any(o not in "01" for o in outs):
            raise CellError(f"{src}: output {outs} for inputs {row}: Liberty needs a 0/1 model")
    cell.table = table
    for j, o in enumerate(outputs):
        ones = [r for r, outs in table.items() if outs[j] == "1"]
        cell.functions[o] = _sop(inputs, ones)
        _unate(cell, inputs, table, j, o, src)
    return cell
