"""Stress margin of a pad-tolerant cell: the highest pad high level at which every device
still holds its oxide limit at DC.

The cell is first brought into its receive-high state by the overstress mode that cell.yaml
names (``margin: {mode: receive_high, pin: PAD}``, a transient from the mode's own
sequence, at the corner's pad swing), then the pad source is swept slowly at DC from that
level, up to ``to`` and down to ``from`` in steps of ``step`` V (ngspice ``dc``: each point
starts from the previous solution, so the bias latches keep the state the pad put them
in). At every point each device's |Vgs|, |Vgd| and |Vds| are computed from the node
voltages. Reported per corner: the highest pad voltage of the unbroken run of passing
points that contains the pad swing, against two limits:

- the thin-oxide limit (the kit's typ core supply, 1.2 V, :func:`overstress.limits`);
- the corner's own core supply (1.32 V at ff): at ff the core rail itself puts that
  voltage across devices that sit between the rails, so a 1.2 V limit cannot be met there
  by any pad level and the report says so.
"""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ..cells import CellError
from ..sim.corners import corner
from ..sim.ngspice import simulate
from . import overstress


@dataclass
class Margin:
    corner: str
    vdd: float
    pad_swing: float
    limit: float
    vmax: float | None        # highest passing pad voltage (None: none passes)
    worst_at_max: str         # the device that limits it (first to exceed just above)
    limit_vdd: float
    vmax_vdd: float | None
    worst_vdd: str


def _cfg(spec) -> dict:
    """cell.yaml ``margin:`` (optional): mode (default receive_high), pin (PAD), from/to/step."""
    m = spec.raw.get("margin") or {}
    if not isinstance(m, dict):
        raise CellError(f"{spec.folder / 'cell.yaml'}: 'margin' must be a mapping (mode, pin, from, to, step)")
    return {"mode": "receive_high", "pin": "PAD", "from": 2.0, "to": 4.5, "step": 0.01, **m}


def sweep(spec, netlist: Path, work: Path, cn: str) -> tuple[np.ndarray, np.ndarray, list[str], float]:
    """Pad voltages (ascending), per-point max stress per device (n_pts x n_dev), device names, start level."""
    cfg = _cfg(spec)
    ocfg = overstress._cfg(spec)
    mode = cfg["mode"]
    if mode not in ocfg["modes"]:
        raise CellError(f"{spec.folder / 'cell.yaml'}: margin mode {mode!r} is not an overstress mode")
    c = corner(cn)
    overstress.run_mode(spec, netlist, work, mode, c, ocfg)
    op = (work / f"os_{mode}_op.sp").read_text()
    pin = cfg["pin"]
    v0 = overstress._volts(ocfg["drive"][pin], c.vdd, cn) * float(ocfg["modes"][mode][pin][-1])
    head = op[:op.index(".control")]
    nodes = re.findall(r"^echo RESULT (\S+) \$&v\((\S+)\)$", op, re.M)
    probe_net = netlist
    if "#" in Path(netlist).read_text():
        probe_net = work / f"{Path(netlist).stem}_probe.spice"
    _, devs, _ = overstress.read_devices(probe_net, spec.name)
    parts = []
    for tag, stop, step in (("up", float(cfg["to"]), float(cfg["step"])), ("down", float(cfg["from"]), -float(cfg["step"]))):
        vecs = " ".join(f"v({p})" for _, p in nodes)
        deck = head + "\n".join([".control", "set noaskquit", f"dc VIN_{pin} {v0:.4f} {stop:.4f} {step:.4f}",
                                 f"wrdata margin_{tag}.txt {vecs}", "echo RESULT done 1", ".endc", ".end", ""])
        simulate(deck, work, f"margin_{tag}", ["done"])
        d = np.loadtxt(work / f"margin_{tag}.txt")
        d = d[None, :] if d.ndim == 1 else d
        volt = {n: d[:, 2 * i + 1] for i, (n, _) in enumerate(nodes)}
        # the pad node itself (behind the source resistor carrying no DC current but the cell's)
        vp = volt[pin]
        stress = np.stack([np.maximum.reduce([np.abs(volt[x.g] - volt[x.s]), np.abs(volt[x.g] - volt[x.d]),
                                              np.abs(volt[x.d] - volt[x.s])]) for x in devs], axis=1)
        parts.append((vp, stress) if tag == "up" else (vp[::-1], stress[::-1]))
    vp = np.concatenate([parts[1][0][:-1], parts[0][0]])
    st = np.concatenate([parts[1][1][:-1], parts[0][1]])
    return vp, np.round(st, 3), [x.name for x in devs], v0


def _highest(vp, st, names, v0, limit) -> tuple[float | None, str]:
    ok = (st <= limit + 1e-12).all(axis=1)
    i0 = int(np.argmin(np.abs(vp - v0)))
    if not ok[i0]:
        # the swing itself fails: the highest passing point below it, if any
        below = np.nonzero(ok[:i0])[0]
        j = int(np.argmax(st[i0]))
        return (float(vp[below[-1]]) if below.size else None), names[j]
    i = i0
    while i + 1 < len(ok) and ok[i + 1]:
        i += 1
    if i + 1 < len(ok):
        j = int(np.argmax(st[i + 1] - limit))
        return float(vp[i]), names[j]
    return float(vp[i]), "(none up to the end of the sweep)"


def _one(name: str, root: Path, netlist: Path, work: Path, cn: str) -> Margin:
    from .. import cells
    spec = cells.load(name, root)
    lim = overstress.limits()["lv"]
    c = corner(cn)
    vp, st, names, v0 = sweep(spec, netlist, Path(work) / cn, cn)
    vmax, worst = _highest(vp, st, names, v0, lim)
    lv = max(lim, c.vdd)
    vmax2, worst2 = _highest(vp, st, names, v0, lv)
    return Margin(cn, c.vdd, v0, lim, vmax, worst, lv, vmax2, worst2)


def run(spec, netlist: Path, work: Path, corners=("tt", "ss", "ff")) -> list[Margin]:
    """One process per corner, side by side."""
    from concurrent.futures import ProcessPoolExecutor
    with ProcessPoolExecutor(len(corners)) as ex:
        n = len(corners)
        return list(ex.map(_one, [spec.name] * n, [spec.folder.parent] * n, [netlist] * n, [work] * n, corners))


def report(results: dict[str, list[Margin]]) -> str:
    lines = ["# Stress margin: the highest pad voltage the receive path holds", "",
             "Regenerate: `make margin`. Magic-extracted netlists; the cell is brought into receive-high by its",
             "overstress mode (pad at the corner's I/O swing), then the pad is swept slowly at DC (ngspice `dc`,",
             "each point from the last) and every device's |Vgs|, |Vgd|, |Vds| is read. The table gives the",
             "highest pad voltage of the unbroken passing run that contains the I/O swing, 10 mV steps.", "",
             "| cell | corner | VDD | pad swing | highest pad V, every device <= 1.2 V | limited by | "
             "highest pad V, every device <= the corner's VDD | limited by |",
             "|---|---|---:|---:|---:|---|---:|---|"]
    for cell, rs in results.items():
        for r in rs:
            a = f"{r.vmax:.2f} V" if r.vmax is not None else "none"
            b = f"{r.vmax_vdd:.2f} V" if r.vmax_vdd is not None else "none"
            lines.append(f"| {cell} | {r.corner} | {r.vdd:.2f} | {r.pad_swing:.2f} | {a} | {r.worst_at_max} | "
                         f"{b} ({r.limit_vdd:.2f} V) | {r.worst_vdd} |")
    lines += ["", "At ff the core rail itself is 1.32 V: devices between VDD and VSS (the input inverter, the "
              "pre-driver) see that corner's VDD whatever the pad does, so the 1.2 V column can only say "
              "\"none\" there; the second column judges every device against the corner's own VDD.", "",
              "Answer to \"what pad voltage can I drive into it?\": the 1.2 V column at tt and ss, and the "
              "corner-VDD column at ff, per cell.", ""]
    return "\n".join(lines)
