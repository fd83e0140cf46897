"""Schematic names for the devices of an extracted netlist.

Magic names extracted devices X0, X1...; our layouts label every net with its schematic
name, so each extracted device (one per finger or per device) is matched to the schematic
device with the same model, the same gate net and the same pair of source/drain nets.
A device that matches no schematic device, or more than one (or a cell without a schematic)
keeps only its extracted name, so a report never names a device wrongly.
"""
from __future__ import annotations

from pathlib import Path

from ..verify.netlist import top_subckt


def _key(model: str, d: str, g: str, s: str) -> tuple:
    return (model, g, frozenset((d, s)))


def schematic_names(cdl: Path, cell: str, devs) -> dict[str, str]:
    """{extracted device name: schematic name or None} for devices with .name/.model/.d/.g/.s."""
    if not Path(cdl).is_file():
        return {x.name: None for x in devs}
    by_key: dict[tuple, list[str]] = {}
    for d in top_subckt(cdl, cell).devices:
        if len(d.nodes) >= 4:
            by_key.setdefault(_key(d.model, d.nodes[0], d.nodes[1], d.nodes[2]), []).append(d.name)
    out = {}
    for x in devs:
        hit = by_key.get(_key(x.model, x.d, x.g, x.s), [])
        out[x.name] = hit[0] if len(hit) == 1 else None
    return out
