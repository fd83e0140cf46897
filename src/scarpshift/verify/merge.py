"""Merge the parallel fingers of an extracted netlist and give devices their schematic names.

Magic extracts each gate finger of a multi-finger transistor as a device of its own; a
large output stage then makes a netlist of hundreds of devices that simulates slowly.
Fingers with the same model, gate length, gate, body and the same pair of source/drain
nets are electrically in parallel: they are merged into one device whose w, ad, as, pd,
ps are the sums and whose ``ng`` is the finger count (the kit models take ng). Parasitic
capacitors and every other line are kept unchanged.

Each merged device is then named after the schematic device with the same model, gate,
body and source/drain nets (``X<name>``, e.g. ``XMN2``), when exactly one schematic device
has them; otherwise it keeps an ``Xm<k>`` name. Magic keeps the schematic's net names
(every net of a tiles cell is labelled), so this match is by nets alone. A schematic
device with no extracted counterpart, or an extracted group with no schematic device,
is reported, never hidden: :func:`merge` raises (unless ``strict=False``, for planted faults).
"""
from __future__ import annotations

import re
from collections import OrderedDict
from pathlib import Path

from .netlist import NetlistError, top_subckt

_SUM = ("w", "ad", "as", "pd", "ps")
_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def _num(v: str) -> float:
    v = v.strip().lower()
    if v and v[-1] in _SCALE:
        return float(v[:-1]) * _SCALE[v[-1]]
    return float(v)


def _key(model, d, g, s, b, l):
    return (model, tuple(sorted((d, s))), g, b, round(_num(l) * 1e9))


def merge(pex: Path, cdl: Path, cell: str, out: Path, strict: bool = True) -> Path:
    """``strict=False`` (a deliberately damaged layout) names what matches and keeps the rest as Xm<k>."""
    text = Path(pex).read_text()
    m = re.search(rf"^(\.subckt\s+{re.escape(cell)}\b.*?$)(.*?)^(\.ends.*?)$", text, re.M | re.S | re.I)
    if not m:
        raise NetlistError(f"{pex}: no .subckt {cell}; re-extract the cell")
    groups: OrderedDict = OrderedDict()
    other = []
    for ln in m.group(2).splitlines():
        tok = ln.split()
        if tok and tok[0][0] in "Xx" and len(tok) >= 6 and tok[5].startswith("sg13_"):
            ps = dict(p.split("=", 1) for p in tok[6:] if "=" in p)
            k = _key(tok[5], tok[1], tok[2], tok[3], tok[4], ps.get("l", "0"))
            g = groups.setdefault(k, {"nodes": tok[1:5], "model": tok[5], "params": ps, "sums": {}, "n": 0})
            for q in _SUM:
                if q in ps:
                    g["sums"][q] = g["sums"].get(q, 0.0) + _num(ps[q])
            g["n"] += 1
        elif ln.strip():
            other.append(ln)
    sch = top_subckt(cdl, cell)
    by_key: dict = {}
    for d in sch.devices:
        by_key.setdefault(_key(d.model, *d.nodes[:4], d.params.get("l", "0")), []).append(d.name)
    lines, named, unnamed = [], set(), []
    for i, (k, g) in enumerate(groups.items()):
        names = by_key.get(k, [])
        if len(names) == 1:
            name = f"X{names[0]}"
            named.add(names[0])
        else:
            name = f"Xm{i}"
            unnamed.append(f"{g['model']} {' '.join(g['nodes'])}" + (f" (schematic: {', '.join(names)})" if names else ""))
        d, gg, s, b = g["nodes"]
        ps = " ".join(f"{q}={g['sums'][q]:.6g}" for q in _SUM if q in g["sums"])
        lines.append(f"{name} {d} {gg} {s} {b} {g['model']} {ps} l={g['params'].get('l')} ng={g['n']}")
    missing = [d.name for d in sch.devices if d.name not in named and len(by_key[_key(d.model, *d.nodes[:4], d.params.get('l', '0'))]) == 1]
    if strict and (missing or any("schematic:" not in u for u in unnamed)):
        raise NetlistError(f"{pex}: extracted devices and {cdl} differ (schematic devices without a match: {missing}; "
                           f"extracted groups without one: {[u for u in unnamed if 'schematic:' not in u]}); run LVS")
    body = "\n".join(lines + other)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text[:m.start(2)] + "\n" + body + "\n" + text[m.end(2):])
    return out
