"""Reading our hand-written CDL schematics, and writing them as X-style SPICE for netgen."""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path


class NetlistError(ValueError):
    """A schematic that cannot be read: names the file and line."""


@dataclass
class Device:
    name: str
    nodes: list[str]
    model: str
    params: dict[str, str]


@dataclass
class Subckt:
    name: str
    pins: list[str]
    devices: list[Device] = field(default_factory=list)


def _lines(path: Path):
    """Logical lines (continuations joined) with their first physical line number."""
    buf, start = None, 0
    for i, raw in enumerate(path.read_text().splitlines(), 1):
        s = raw.strip()
        if s.startswith("+"):
            if buf is None:
                raise NetlistError(f"{path}:{i}: continuation '+' with no line before it")
            buf += " " + s[1:]
            continue
        if buf is not None:
            yield start, buf
        buf, start = (None, 0) if not s or s.startswith("*") else (s, i)
    if buf is not None:
        yield start, buf


def read_cdl(path: Path) -> dict[str, Subckt]:
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: no such schematic; write the cell's hand-drawn .cdl")
    subs: dict[str, Subckt] = {}
    cur: Subckt | None = None
    for ln, s in _lines(path):
        tok = s.split()
        head = tok[0].upper()
        if head == ".SUBCKT":
            if cur is not None:
                raise NetlistError(f"{path}:{ln}: .SUBCKT inside .SUBCKT {cur.name}; add the missing .ENDS")
            if len(tok) < 2:
                raise NetlistError(f"{path}:{ln}: .SUBCKT without a name")
            cur = Subckt(tok[1], [t for t in tok[2:] if "=" not in t])
        elif head == ".ENDS":
            if cur is None:
                raise NetlistError(f"{path}:{ln}: .ENDS without .SUBCKT")
            subs[cur.name] = cur
            cur = None
        elif head[0] in "MX" and cur is not None:
            pos = [t for t in tok[1:] if "=" not in t]
            params = dict(t.split("=", 1) for t in tok[1:] if "=" in t)
            if head[0] == "M" and len(pos) != 5:
                raise NetlistError(f"{path}:{ln}: MOS {tok[0]} needs 4 nodes and a model, got {pos}")
            if len(pos) < 2:
                raise NetlistError(f"{path}:{ln}: device {tok[0]} has no nodes or model")
            cur.devices.append(Device(tok[0], pos[:-1], pos[-1], params))
        elif head.startswith("."):
            continue
        elif cur is not None:
            cur.devices.append(Device(tok[0], tok[1:], "", {}))
        else:
            raise NetlistError(f"{path}:{ln}: {tok[0]!r} outside any .SUBCKT")
    if cur is not None:
        raise NetlistError(f"{path}: .SUBCKT {cur.name} has no .ENDS")
    if not subs:
        raise NetlistError(f"{path}: no .SUBCKT found; a schematic is a CDL subcircuit")
    return subs


def top_subckt(path: Path, name: str) -> Subckt:
    subs = read_cdl(path)
    if name not in subs:
        raise NetlistError(f"{path}: no .SUBCKT {name} (found {', '.join(subs)})")
    return subs[name]


def cdl_to_spice(path: Path, out: Path) -> Path:
    """The kit's .spice style: MOSFETs as X calls with their parameters (for netgen)."""
    subs = read_cdl(path)
    lines = [f"* {path.name} as X-style SPICE for netgen (written by scarpshift)"]
    for sc in subs.values():
        lines.append(f".subckt {sc.name} {' '.join(sc.pins)}")
        for d in sc.devices:
            name = d.name if d.name[0].upper() == "X" else "X" + d.name
            ps = " ".join(f"{k}={v}" for k, v in d.params.items() if k.lower() in ("w", "l", "m", "ng"))
            lines.append(f"{name} {' '.join(d.nodes)} {d.model} {ps}".rstrip())
        lines.append(f".ends {sc.name}")
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines) + "\n")
    return out
