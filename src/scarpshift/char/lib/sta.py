"""OpenSTA on our Liberty: every file read with no error and no warning about our cells, a
netlist made from the LEF's macros (one instance per cell with signal pins, its pins as the
LEF names them; an INOUT pin on an inout port) linked, and a timed path reported through
every signal cell's outputs and inouts."""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

from ...verify.tools import ToolError, require, run


@dataclass
class StaResult:
    log: Path
    problems: list[str] = field(default_factory=list)     # errors, warnings, missing paths
    paths: dict[str, bool] = field(default_factory=dict)   # instance output pin -> path found

    @property
    def ok(self) -> bool:
        return not self.problems and all(self.paths.values())


def lef_macros(lef: Path) -> dict[str, dict[str, str]]:
    """{macro: {signal pin: INPUT|OUTPUT|INOUT}} from a LEF (power and ground pins left out)."""
    out = {}
    for m in re.finditer(r"^MACRO (\S+)(.*?)^END \1", Path(lef).read_text(), re.S | re.M):
        pins = {}
        for p in re.finditer(r"^\s*PIN (\S+)(.*?)^\s*END \1", m.group(2), re.S | re.M):
            body = p.group(2)
            use = re.search(r"USE (\w+)", body)
            if use and use.group(1) in ("POWER", "GROUND"):
                continue
            d = re.search(r"DIRECTION (\w+)", body)
            pins[p.group(1)] = d.group(1) if d else "INPUT"
        out[m.group(1)] = pins
    return out


def netlist(macros: dict[str, dict[str, str]], top: str = "scarp_sta_top") -> tuple[str, dict[str, list[str]]]:
    """A structural Verilog top: every macro with signal pins once, inputs and outputs on ports."""
    ports, body, outs = [], [], {}
    for name, pins in sorted(macros.items()):
        if not pins:
            continue
        conns = []
        for p, d in pins.items():
            net = f"{name}_{p}"
            ports.append(({"INPUT": "input", "INOUT": "inout"}.get(d, "output"), net))
            conns.append(f".{p}({net})")
            if d in ("OUTPUT", "INOUT") and any(x == "INPUT" for x in pins.values()):   # tie cells: no path
                outs.setdefault(name, []).append(p)
        body.append(f"  {name} u_{name} ({', '.join(conns)});")
    decl = [f"  {d} {n};" for d, n in ports]
    text = "\n".join([f"module {top} ({', '.join(n for _, n in ports)});", *decl, *body, "endmodule", ""])
    return text, outs


def run_sta(libs: list[Path], lef: Path, work: Path, our_cells: set[str]) -> StaResult:
    """One OpenSTA process per Liberty file; the results merged."""
    total = StaResult(work / "sta.log")
    for lib in libs:
        r = _run_one(Path(lib), lef, work / Path(lib).stem, our_cells)
        total.problems += [f"{r.log}: {x}" for x in r.problems]
        total.paths.update(r.paths)
    return total


def _run_one(lib: Path, lef: Path, work: Path, our_cells: set[str]) -> StaResult:
    libs = [lib]
    sta = require("sta", "install OpenSTA (sta) on PATH")
    work.mkdir(parents=True, exist_ok=True)
    macros = {k: v for k, v in lef_macros(lef).items() if k in our_cells}
    text, outs = netlist(macros)
    (work / "top.v").write_text(text)
    res = StaResult(work / "sta.log")
    tcl = []
    for lib in libs:
        tcl += [f"puts \"SCARP read {lib}\"", f"read_liberty {Path(lib).resolve()}"]
        tcl += ["read_verilog top.v", "link_design scarp_sta_top",
                "create_clock -name vclk -period 100", "set_input_delay 0 -clock vclk [all_inputs]",
                "set_output_delay 0 -clock vclk [all_outputs]", "set_load 0.01 [all_outputs]",
                "set_input_transition 0.1 [all_inputs]"]
        for cell, pins in sorted(outs.items()):
            for p in pins:
                tcl += [f'puts "SCARP path {lib.name} u_{cell}/{p}"',
                        f"report_checks -through [get_pins u_{cell}/{p}] -path_delay max -digits 4"]
                res.paths[f"{lib.name} u_{cell}/{p}"] = False
    tcl += ["exit"]
    (work / "run.tcl").write_text("\n".join(tcl) + "\n")
    run([sta, "-no_init", "-no_splash", "-exit", "run.tcl"], res.log, cwd=work)
    log = res.log.read_text(errors="replace")
    if "SCARP read" not in log:
        raise ToolError(f"{res.log}: OpenSTA ran no command; read the log")
    for line in log.splitlines():
        if re.search(r"\b(Error|Warning)\b", line, re.I):
            res.problems.append(line.strip())
    for chunk in log.split('SCARP path ')[1:]:
        key, rest = chunk.split("\n", 1)
        rest = rest.split("SCARP ")[0]
        inst = key.split()[1]
        if key in res.paths and "data arrival time" in rest and inst in rest:
            res.paths[key] = True
    for k, v in res.paths.items():
        if not v:
            res.problems.append(f"no timed path through {k}")
    return res
