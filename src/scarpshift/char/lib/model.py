"""What a cell is for Liberty, derived from its sources (no list of names, no typed results).

- pins and their order: the cell's CDL ``.SUBCKT`` line; supplies are the pins named in
  ``corners.RAILS``; the direction of the others from cell.yaml ``pin_direction`` (else
  ``ports`` / ``logic`` inputs and outputs).
- function and arcs: the Verilog model's truth table (Icarus), every input vector; an arc is
  an (input, output) pair that some vector of the other inputs makes sensitive; its sense
  from the table; the side inputs at the first sensitising vector.
- domains: cell.yaml ``logic.domains`` (default VDD) and ``logic.low_domains``.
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

    @property
    def key(self) -> str:
        return f"{self.pin}_{self.out}"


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


def _sop(inputs: list[str], rows: list[tuple]) -> str:
    """A sum of products for the minterms rows (small inputs: prime implicants, greedy cover)."""
    n = len(inputs)
    if not rows:
        return "0"
    if len(rows) == 2 ** n:
        return "1"
    on = set(rows)
    # implicants: tuples of 0/1/None; grow by merging (Quine-McCluskey)
    cur = {tuple(r) for r in rows}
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
    bad = [p for p in signals if str(pd[p]).upper() not in ("INPUT", "OUTPUT")]
    if bad:
        raise CellError(f"{where}: pin_direction of {', '.join(bad)} must be INPUT or OUTPUT")
    inputs = [p for p in signals if str(pd[p]).upper() == "INPUT"]
    outputs = [p for p in signals if str(pd[p]).upper() == "OUTPUT"]
    domain = {p: "VDD" for p in signals}
    domain.update(logic.get("domains") or {})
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
                   load_scale=load_scale)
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
    table = _model_table_cached(spec.name, tuple(inputs), tuple(outputs), str(work / "model"), vhash)
    for row, outs in table.items():
        if any(o not in "01" for o in outs):
            raise CellError(f"{src}: output {outs} for inputs {row}: Liberty needs a 0/1 model")
    cell.table = table
    for j, o in enumerate(outputs):
        ones = [r for r, outs in table.items() if outs[j] == "1"]
        cell.functions[o] = _sop(inputs, ones)
        for i, p in enumerate(inputs):
            senses, first = set(), None
            for r in sorted(table):
                if r[i] != 0:
                    continue
                r1 = r[:i] + (1,) + r[i + 1:]
                a, b = table[r][j], table[r1][j]
                if a != b:
                    senses.add("positive_unate" if b == "1" else "negative_unate")
                    if first is None:
                        first = r
            if not senses:
                continue
            if len(senses) > 1:
                raise CellError(f"{src}: {p} -> {o} is not unate; the characteriser handles unate arcs only")
            side = tuple((q, first[k]) for k, q in enumerate(inputs) if q != p)
            cell.arcs.append(Arc(p, o, senses.pop(), side))
    return cell
