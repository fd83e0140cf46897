"""Extracted netlist of a cell with a tri-state pad against its Verilog model, every vector.

cell.yaml::

    logic:
      inputs: [OE, A]            # driven inputs (first = MSB)
      inout: PAD                 # the bidirectional pin
      outputs: [DIN]
      domains: {PAD: VIO}        # level the pad is held at while the cell releases it
      supplies: {VDD2: 2.4, VIO: 3.3}
      keeper_ohm: 100000         # weak source on the pad in every vector
      load_ff: 10                # on every output
      pad_load_ff: 5000          # on the pad
      period_ns: 20
      corners: [tt, {name: ss, model: ss, VDD2: 2.16, VIO: 3.0}]

Each input vector is run twice, with a weak keeper on the pad at 0 and at its high level
(``keeper_ohm`` from a source at 0 V or at the pad domain's supply). The model is run the
same way in Icarus Verilog (the keeper a ``(weak0, weak1)`` assign), so a vector where the
model's pad follows the keeper is one where the cell must release the pad: there the
extracted pad has to reach the keeper's level (it is floating, a cell that drives it or
loads it more than the keeper can pull fails), while in the other vectors the cell has to
drive the pad to the model's level against the keeper. Levels as in :mod:`.logic`
(:func:`.logic.level`): at or above 80 % of the pin's supply is 1, at or below 20 % is 0,
between is X and fails; the pad's supply is
its domain's while released and VDD while driven.
"""
from __future__ import annotations

import itertools
from pathlib import Path

from ..cells import CellError
from .logic import LogicResult, _corner, level, run_model_bench
from .ngspice import header, simulate, subckt_pins


def _cfg(spec) -> dict:
    t = spec.raw.get("logic")
    where = spec.folder / "cell.yaml"
    if not isinstance(t, dict) or not t.get("inputs") or not t.get("outputs") or not t.get("inout"):
        raise CellError(f"{where}: a tri-state logic test needs 'inputs', 'inout' and 'outputs'")
    return t


def model_table(spec, inputs: list[str], pad: str, outputs: list[str], work: Path) -> dict[tuple, tuple]:
    """{(input bits..., keeper bit): (pad char, output chars...)} from the Verilog model."""
    if not spec.verilog.is_file():
        raise CellError(f"{spec.verilog}: no Verilog model; write the cell's model")
    work.mkdir(parents=True, exist_ok=True)
    n = len(inputs) + 1
    decl = "\n".join(f"  reg {i};" for i in inputs) + "\n  reg keep;\n  wire " + ", ".join([pad] + outputs) + ";"
    conn = ", ".join(f".{p}({p})" for p in inputs + [pad] + outputs)
    fmt = " ".join(["%b"] * (1 + len(outputs)))
    tb = f"""`timescale 1ns/1ps
module tb;
{decl}
  integer v;
  assign (weak0, weak1) {pad} = keep;
  {spec.name} dut ({conn});
  initial begin
    for (v = 0; v < {2 ** n}; v = v + 1) begin
      {{{', '.join(inputs)}, keep}} = v;
      #1 $display("VEC %0d {fmt}", v, {', '.join([pad] + outputs)});
    end
    $finish;
  end
endmodule
"""
    return run_model_bench(spec, tb, n, work)


def check_tristate(spec, netlist: Path, work: Path, corners=None) -> list[LogicResult]:
    t = _cfg(spec)
    inputs, pad, outputs = list(t["inputs"]), str(t["inout"]), list(t["outputs"])
    domains = t.get("domains") or {}
    fixed = {k: float(v) for k, v in (t.get("supplies") or {}).items()}
    load = float(t.get("load_ff", 10)) * 1e-15
    pad_load = float(t.get("pad_load_ff", 0)) * 1e-15
    rk = float(t.get("keeper_ohm", 1e5))
    per = float(t.get("period_ns", 20)) * 1e-9
    edge = min(per / 50, 50e-12)
    table = model_table(spec, inputs, pad, outputs, work / "model")
    pins = subckt_pins(netlist, spec.name)
    supplies = [p for p in pins if p not in inputs + outputs + [pad]]
    vectors = list(itertools.product((0, 1), repeat=len(inputs) + 1))
    released = {v: table[v][0] != table[v[:-1] + (1 - v[-1],)][0] for v in vectors}
    out = []
    for entry in corners or t.get("corners") or ["tt", "ss"]:
        c, over = _corner(entry, spec)
        over.pop("__hold__", None)
        order = vectors + vectors[::-1]
        volts = {"VSS": 0.0, "VDD": c.vdd, **fixed, **over}
        missing = [s for s in supplies + [domains.get(pad, "VDD")] if s not in volts]
        if missing:
            raise CellError(f"{spec.folder / 'cell.yaml'}: no voltage for {', '.join(missing)}; add them to logic.supplies")
        src = [f"V{s} {s} 0 {volts[s]}" for s in supplies]
        vk = volts[domains.get(pad, "VDD")]
        for j, name in enumerate(inputs + ["KEEP"]):
            v = vk if name == "KEEP" else volts[domains.get(name, "VDD")]
            pts = []
            for k, vec in enumerate(order):
                pts += [f"{k * per + (edge if k else 0):.4e} {v * vec[j]}", f"{(k + 1) * per:.4e} {v * vec[j]}"]
            src.append(f"VIN_{name} {name if name != 'KEEP' else 'KEEP_SRC'} 0 PWL(" + " ".join(pts) + ")")
        src.append(f"RKEEP KEEP_SRC {pad} {rk}")
        loads = [f"CL_{o} {o} 0 {load}" for o in outputs] + ([f"CL_{pad} {pad} 0 {pad_load}"] if pad_load else [])
        ctrl = [f"tran {edge / 5:.3e} {len(order) * per:.4e}"]
        for k in range(len(order)):
            tk = (k + 1) * per - edge
            for o in [pad] + outputs:
                ctrl += [f"meas tran m_{o}_{k} find v({o}) at={tk:.4e}", f"echo RESULT {o}_{k} $&m_{o}_{k}"]
        deck = "\n".join([f"* {spec.name} tri-state logic test, corner {c.name}", header(c, hv=True).rstrip(),
                          f".include {Path(netlist).resolve()}", *src, f"X1 {' '.join(pins)} {spec.name}", *loads,
                          ".control", "set noaskquit", "option method=gear", *ctrl, ".endc", ".end", ""])
        res = simulate(deck, work / c.name, f"{spec.name}_tristate",
                       [f"{o}_{k}" for k in range(len(order)) for o in [pad] + outputs])
        bad = []
        for k, vec in enumerate(order):
            exp = table[vec]
            for j, o in enumerate([pad] + outputs):
                dom = domains.get(pad, "VDD") if (o == pad and released[vec]) else ("VDD" if o == pad else domains.get(o, "VDD"))
                vo = volts[dom]
                v = res[f"{o}_{k}"]
                got = level(v, 0.0, vo)
                if got != exp[j] or got == "x":
                    what = " (pad released)" if o == pad and released[vec] else ""
                    bad.append(f"{dict(zip(inputs + ['keeper'], vec))} -> {o}={v:.3f} V{what}, model {exp[j]}")
        n_rel = sum(1 for v in order if released[v])
        r = LogicResult(c.name, len(order), bad)
        r.released = n_rel
        out.append(r)
    return out
