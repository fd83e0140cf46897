"""DC test of tie cells on their extracted netlist: the output level, unloaded and loaded,
against the levels stated in cell.yaml (``dc_test``)."""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from ..cells import CellError
from ..judge import past
from .corners import corner
from .ngspice import header, simulate, subckt_pins


@dataclass
class TieLevel:
    corner: str
    vdd: float
    v_unloaded: float
    v_loaded: float
    ok: bool
    note: str


def within(v: float, rail: float, offset: float, vdd: float) -> bool:
    """v is within offset (a fraction of vdd) of the rail; a level exactly at the stated limit
    passes (:mod:`scarpshift.judge`: 1 % under 1.2 V is 1.188 V, which floating point puts
    0.012000000000000011 V off the rail)."""
    return not past(abs(v - rail), offset * vdd)


def run_tie_dc(spec, netlist: Path, work: Path, corners=("tt", "ss")) -> list[TieLevel]:
    t = spec.raw.get("dc_test") or {}
    try:
        pin, level = t["pin"], t["level"]
        off, off_l, load = float(t["max_offset"]), float(t["max_offset_loaded"]), float(t["load_ua"])
    except (KeyError, TypeError, ValueError):
        raise CellError(f"{spec.folder / 'cell.yaml'}: dc_test needs pin, level, max_offset, "
                        f"load_ua, max_offset_loaded") from None
    pins = subckt_pins(netlist, spec.name)
    out = []
    for cn in corners:
        c = corner(cn)
        # a current source from the output to the opposite rail loads it
        load_to = "VSS" if level == "hi" else "VDD"
        i_dir = f"{pin} {load_to}" if level == "hi" else f"{load_to} {pin}"
        deck = f"""* {spec.name} DC output level, {cn}
{header(c)}.include {Path(netlist).resolve()}
VDD VDD 0 {c.vdd}
VSS VSS 0 0
X1 {' '.join(pins)} {spec.name}
ILOAD {i_dir} 0
.control
op
let v0 = v({pin})
echo RESULT v0 $&v0
alter ILOAD dc = {load * 1e-6}
op
let v1 = v({pin})
echo RESULT v1 $&v1
.endc
.end
"""
        r = simulate(deck, work / cn, f"{spec.name}_dc", ["v0", "v1"])
        rail = c.vdd if level == "hi" else 0.0
        d0, d1 = abs(r["v0"] - rail) / c.vdd, abs(r["v1"] - rail) / c.vdd
        ok = within(r["v0"], rail, off, c.vdd) and within(r["v1"], rail, off_l, c.vdd)
        note = (f"{pin}={r['v0']:.4f} V ({d0:.2%} of VDD from rail, limit {off:.0%}); "
                f"{load:g} uA: {r['v1']:.4f} V ({d1:.2%}, limit {off_l:.0%})")
        out.append(TieLevel(cn, c.vdd, r["v0"], r["v1"], ok, note))
    return out
