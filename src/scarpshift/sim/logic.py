"""Extracted netlist against the Verilog model, for every input vector.

cell.yaml declares the test::

    logic:
      inputs: [A, EN]            # the order of the vector bits (first = MSB)
      outputs: [X]
      domains: {A: VDD, EN: VDD, X: VDDH}   # supply of each pin (default VDD)
      low_domains: {Z: VDD}      # outputs whose low level is a supply other than VSS
      supplies: {VDDH: 3.3}      # fixed supplies; VDD follows the corner; VSS = 0
      load_ff: 10                # on every output
      period_ns: 5               # each vector is held this long
      corners:                   # names from sim/corners.py, or overrides
        - tt
        - ss
        - {name: ss_cold, model: ss, temp: -40, VDD: 1.08, VDDH: 3.6}
        - {name: vdd_off, model: tt, VDD: 0, hold: {EN: 0}}   # input domain down

A corner's ``then`` walks every vector through further phases, a period each, before the
outputs are sampled, e.g. ``then: [{EN: 0}, {EN: 0, VDD: 0}]`` (enable lowered, then the input
domain switched off); the model is then asked at the last phase's levels, an input of a
switched-off domain counting as 0.

A corner's ``hold`` keeps the named inputs at one bit: only the vectors with those bits
are run (and compared with the model's outputs for them). An input whose domain supply
is 0 in a corner is driven at 0 V for either bit, as a switched-off domain would be.

The model is run with Icarus Verilog (one line per vector); the netlist with ngspice,
each vector held for a period, outputs sampled at the end of it: at or above 80 % of the
pin's swing is 1, at or below 20 % is 0, anything between is X and fails (:func:`level`).
"""
from __future__ import annotations

import itertools
from dataclasses import dataclass
from pathlib import Path

from ..cells import CellError
from ..judge import past, short
from ..verify.tools import ToolError, require, run
from .corners import Corner, corner
from .ngspice import header, simulate, subckt_pins

HI, LO = 0.8, 0.2


def level(v: float, low: float, high: float) -> str:
    """The logic level of a sampled output between its low and high rails: '1' at or above
    HI of the swing, '0' at or below LO, 'x' between (at a limit as :mod:`scarpshift.judge`
    says)."""
    x, swing = v - low, high - low
    if not short(x, HI * swing):
        return "1"
    if not past(x, LO * swing):
        return "0"
    return "x"


@dataclass
class LogicResult:
    corner: str
    vectors: int
    mismatches: list[str]

    @property
    def ok(self) -> bool:
        return not self.mismatches

    @property
    def note(self) -> str:
        if self.ok:
            return f"{self.vectors} vectors match the model"
        return f"{len(self.mismatches)}/{self.vectors} vectors differ: " + "; ".join(self.mismatches[:4])


def _cfg(spec) -> dict:
    t = spec.raw.get("logic")
    where = spec.folder / "cell.yaml"
    if not isinstance(t, dict) or not t.get("inputs") or not t.get("outputs"):
        raise CellError(f"{where}: logic needs 'inputs' and 'outputs' lists")
    return t


def model_table(spec, inputs: list[str], outputs: list[str], work: Path) -> dict[tuple, tuple]:
    """Run the Verilog model over every input vector: {(in bits): (out chars)}."""
    if not spec.verilog.is_file():
        raise CellError(f"{spec.verilog}: no Verilog model; write the cell's model")
    work.mkdir(parents=True, exist_ok=True)
    n = len(inputs)
    decl = "\n".join(f"  reg {i};" for i in inputs) + "\n" + "\n".join(f"  wire {o};" for o in outputs)
    conn = ", ".join(f".{p}({p})" for p in inputs + outputs)
    fmt = " ".join(["%b"] * len(outputs))
    tb = f"""`timescale 1ns/1ps
module tb;
{decl}
  integer v;
  {spec.name} dut ({conn});
  initial begin
    for (v = 0; v < {2 ** n}; v = v + 1) begin
      {{{', '.join(inputs)}}} = v;
      #1 $display("VEC %0d {fmt}", v, {', '.join(outputs)});
    end
    $finish;
  end
endmodule
"""
    return run_model_bench(spec, tb, n, work)


def run_model_bench(spec, tb: str, n: int, work: Path) -> dict[tuple, tuple]:
    """Compile the test bench ``tb`` (it prints ``VEC <v> <chars>`` for each of the 2**n
    vectors) with the cell's Verilog model under Icarus and read its table:
    {(n input bits): (printed chars, lower case)}."""
    iverilog = require("iverilog", "install Icarus Verilog (iverilog) on PATH")
    vvp = require("vvp", "install Icarus Verilog (vvp) on PATH")
    (work / "tb.v").write_text(tb)
    rc = run([iverilog, "-o", "tb.vvp", "tb.v", str(spec.verilog.resolve())], work / "iverilog.log", cwd=work)
    if rc != 0:
        raise ToolError(f"{work / 'iverilog.log'}: the model {spec.verilog} does not compile; read the log")
    run([vvp, "-n", "tb.vvp"], work / "vvp.log", cwd=work)
    table = {}
    for line in (work / "vvp.log").read_text().splitlines():
        if line.startswith("VEC "):
            _, v, *outs = line.split()
            bits = tuple(int(b) for b in format(int(v), f"0{n}b"))
            table[bits] = tuple(o.lower() for o in outs)
    if len(table) != 2 ** n:
        raise ToolError(f"{work / 'vvp.log'}: the model gave {len(table)} of {2 ** n} vectors; read the log")
    return table


def _corner(entry, spec) -> tuple[Corner, dict]:
    if isinstance(entry, str):
        return corner(entry), {}
    if isinstance(entry, dict) and "name" in entry:
        base = corner(entry.get("model", "tt").replace("mos_", ""))
        vdd = float(entry.get("VDD", base.vdd))
        c = Corner(entry["name"], base.model, vdd, float(entry.get("temp", base.temp)))
        hold = entry.get("hold") or {}
        if not isinstance(hold, dict) or any(v not in (0, 1) for v in hold.values()):
            raise CellError(f"{spec.folder / 'cell.yaml'}: a logic corner's 'hold' maps inputs to 0 or 1")
        then = entry.get("then") or []
        if not isinstance(then, list) or not all(isinstance(p, dict) and p for p in then) or \
                any(not isinstance(v, (int, float)) or isinstance(v, bool) for p in then for v in p.values()):
            raise CellError(f"{spec.folder / 'cell.yaml'}: a logic corner's 'then' is a list of phases, each a "
                            f"mapping of inputs (0/1) and supplies (V), e.g. [{{EN: 0}}, {{EN: 0, VDD: 0}}]")
        over = {k: float(v) for k, v in entry.items() if k not in ("name", "model", "temp", "VDD", "hold", "then")}
        if hold:
            over["__hold__"] = hold
        if then:
            over["__then__"] = then
        return c, over
    raise CellError(f"{spec.folder / 'cell.yaml'}: a logic corner is a name or a mapping with 'name'")


def check_logic(spec, netlist: Path, work: Path, corners=None) -> list[LogicResult]:
    t = _cfg(spec)
    inputs, outputs = list(t["inputs"]), list(t["outputs"])
    domains = t.get("domains") or {}
    low_domains = t.get("low_domains") or {}
    fixed = {k: float(v) for k, v in (t.get("supplies") or {}).items()}
    load = float(t.get("load_ff", 10)) * 1e-15
    per = float(t.get("period_ns", 5)) * 1e-9
    edge = min(per / 50, 50e-12)
    table = model_table(spec, inputs, outputs, work / "model")
    pins = subckt_pins(netlist, spec.name)
    supplies = [p for p in pins if p not in inputs + outputs]
    all_vectors = list(itertools.product((0, 1), repeat=len(inputs)))
    out = []
    for entry in corners or t.get("corners") or ["tt", "ss"]:
        c, over = _corner(entry, spec)
        hold = over.pop("__hold__", {})
        then = over.pop("__then__", [])
        unknown = [i for i in hold if i not in inputs]
        if unknown:
            raise CellError(f"{spec.folder / 'cell.yaml'}: corner {c.name} holds unknown input(s) {unknown}")
        vectors = [v for v in all_vectors if all(v[inputs.index(i)] == b for i, b in hold.items())]
        # walk all vectors, then again in reverse, so every vector is reached from two sides
        order = vectors + vectors[::-1]
        volts = {"VSS": 0.0, "VDD": c.vdd, **fixed, **over}
        missing = [s for s in supplies if s not in volts]
        if missing:
            raise CellError(f"{spec.folder / 'cell.yaml'}: no voltage for supply pin(s) {', '.join(missing)}; "
                            f"add them to logic.supplies")
        bad_then = [n for p in then for n in p if n not in inputs and n not in supplies]
        if bad_then or any(p[n] not in (0, 1) for p in then for n in p if n in inputs):
            raise CellError(f"{spec.folder / 'cell.yaml'}: corner {c.name}: 'then' names {bad_then or 'an input'} "
                            f"wrongly; use input pins (0/1) and supply pins (V)")
        # each vector is applied, then walked through the corner's 'then' phases (a period each,
        # e.g. an enable lowered, then a domain switched off), the outputs sampled at the end of
        # the last one; the next vector starts with every supply back at its level
        nph = 1 + len(then)

        def phase(vec, j):
            """(supply volts, input bits) of phase j of a vector."""
            vs = dict(volts)
            bits = dict(zip(inputs, vec))
            for p in then[:j]:
                vs.update({n: float(v) for n, v in p.items() if n in supplies})
                bits.update({n: int(v) for n, v in p.items() if n in inputs})
            return vs, bits

        slots = [phase(vec, j) for vec in order for j in range(nph)]
        src = []
        for s in supplies:
            if any(p.get(s) is not None for p in then):
                pts = []
                for k, (vs, _) in enumerate(slots):
                    pts += [f"{k * per + (edge if k else 0):.4e} {vs[s]}", f"{(k + 1) * per:.4e} {vs[s]}"]
                src.append(f"V{s} {s} 0 PWL(" + " ".join(pts) + ")")
            else:
                src.append(f"V{s} {s} 0 {volts[s]}")
        for i in inputs:
            pts = []
            for k, (vs, bits) in enumerate(slots):
                lvl = vs[domains.get(i, "VDD")] * bits[i]
                pts.append(f"{k * per + (edge if k else 0):.4e} {lvl}")
                pts.append(f"{(k + 1) * per:.4e} {lvl}")
            src.append(f"VIN_{i} {i} 0 PWL(" + " ".join(pts) + ")")
        loads = [f"CL_{o} {o} 0 {load}" for o in outputs]
        lines_ctrl = [f"tran {edge / 5:.3e} {len(slots) * per:.4e}"]
        for k in range(len(order)):
            tk = (k + 1) * nph * per - edge
            for o in outputs:
                lines_ctrl.append(f"meas tran m_{o}_{k} find v({o}) at={tk:.4e}")
                lines_ctrl.append(f"echo RESULT {o}_{k} $&m_{o}_{k}")
        deck = "\n".join([f"* {spec.name} logic test, corner {c.name}", header(c, hv=True).rstrip(),
                          f".include {Path(netlist).resolve()}", *src,
                          f"X1 {' '.join(pins)} {spec.name}", *loads,
                          ".control", "set noaskquit", *lines_ctrl, ".endc", ".end", ""])
        want = [f"{o}_{k}" for k in range(len(order)) for o in outputs]
        res = simulate(deck, work / c.name, f"{spec.name}_logic", want)
        bad = []
        for k, vec in enumerate(order):
            vs, bits = phase(vec, nph - 1)
            if then:   # the model sees what the pins see at the end: an input of a dead domain is 0
                vec = tuple(0 if vs[domains.get(i, "VDD")] == 0 else bits[i] for i in inputs)
            exp = table[vec]
            for j, o in enumerate(outputs):
                vo = vs[domains.get(o, "VDD")]
                vl = vs[low_domains[o]] if o in low_domains else 0.0
                v = res[f"{o}_{k}"]
                got = level(v, vl, vo)
                if got != exp[j] or got == "x":
                    bad.append(f"{dict(zip(inputs, vec))} -> {o}={v:.3f} V, model {exp[j]}")
        out.append(LogicResult(c.name, len(order), bad))
    return out
