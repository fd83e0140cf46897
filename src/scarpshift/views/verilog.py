"""``lib/scarp.v``: the library's Verilog models, one module per cell.

Each cell's hand-written model ``cells/<cell>/<cell>.v`` is copied with its supply pins
(the supplies among its schematic's pins, in schematic order) added to the port list
behind ``ifdef USE_POWER_PINS``, as `inout` ports. Cells without logic (fill, tap) get a
module with only those supply pins. Models may use ANSI (``input A``) or non-ANSI port
lists; anything else is reported with the file to fix.
"""
from __future__ import annotations

import re
from pathlib import Path

from .. import cells
from ..verify.netlist import top_subckt
from .header import header

SUPPLIES = ("VDD", "VDD2", "VDDH", "VSS")
SOURCES = ["cells/*/*.v", "cells/*/*.cdl", "src/scarpshift/views/verilog.py", "src/scarpshift/views/header.py"]


class VerilogError(ValueError):
    pass


def supplies(spec) -> list[str]:
    return [p for p in top_subckt(spec.cdl, spec.name).pins if p in SUPPLIES]


def module(spec) -> str:
    pg = supplies(spec)
    guard = lambda body: ["`ifdef USE_POWER_PINS", *body, "`endif"]
    if not spec.verilog.is_file():
        return "\n".join([f"module {spec.name} ("] + guard(["  " + ", ".join(f"inout {p}" for p in pg)])
                         + [");", "endmodule", ""])
    text = spec.verilog.read_text()
    m = re.search(rf"^\s*module\s+{re.escape(spec.name)}\s*\((.*?)\)\s*;", text, re.S | re.M)
    if not m:
        raise VerilogError(f"{spec.verilog}: no 'module {spec.name} (...);' header; fix the model")
    ports = m.group(1).strip()
    if any(re.search(rf"\b{p}\b", text[m.end():]) for p in pg) or re.search(
            "|".join(rf"\b{p}\b" for p in pg), ports):
        raise VerilogError(f"{spec.verilog}: the model names a supply pin itself; leave supplies to the generator")
    body = text[m.end():]
    start = text[:m.start()]
    start = "\n".join(l for l in start.splitlines() if not l.strip().startswith("`timescale"))
    if re.match(r"(input|output|inout)\b", ports):      # ANSI port list
        head = [f"module {spec.name} ("] + guard(["  " + ", ".join(f"inout {p}" for p in pg) + ","]) + [f"  {ports}", ");"]
    else:                                               # non-ANSI: names here, declarations after
        head = ([f"module {spec.name} ("] + guard(["  " + ", ".join(pg) + ","]) + [f"  {ports}", ");"]
                + guard([f"  inout {p};" for p in pg]))
    return "\n".join(([start.strip()] if start.strip() else []) + head) + body.rstrip() + "\n"


def write_verilog(specs, out: Path) -> Path:
    lines = header("scarpshift.views.verilog (scarp views) from cells/*/<cell>.v and the schematics' supply pins",
                   SOURCES, "//") + ["// Supply pins are ports only with `define USE_POWER_PINS.", "`timescale 1ns/1ps", ""]
    for spec in specs:
        lines.append(module(spec))
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines))
    return out
