"""Propagation delay and static leakage of one arc of a cell, with ngspice.

``measure(...)`` drives one input pin with a ramp (0 -> its domain's supply -> 0), holds
every other input at a stated level, loads the output, and reports both output edges
(50 % of the input's swing to 50 % of the output's swing) and the leakage (total supply
current with the input held low and held high, averaged). Any supply pin may be given a
voltage: this serves single-supply cells and level shifters alike.
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from ..sim.corners import Corner
from ..sim.ngspice import header, simulate, subckt_pins


@dataclass
class Arc:
    corner: str
    tp_rise: float     # s, output rising
    tp_fall: float     # s, output falling
    tr_out: float      # s, output 10-90 % rise
    tf_out: float      # s, output 90-10 % fall
    leak_lo: float     # W, input low
    leak_hi: float     # W, input high

    @property
    def leakage(self) -> float:
        return (self.leak_lo + self.leak_hi) / 2


def measure(netlist: Path, subckt: str, pin: str, out: str, corner: Corner, volts: dict[str, float],
            work: Path, in_domain: str = "VDD", out_domain: str = "VDD", statics: dict[str, float] | None = None,
            load_ff: float = 10.0, slew_ps: float = 50.0, inverting: bool = False,
            pins: list[str] | None = None, trig: str | None = None) -> Arc:
    """volts: every supply pin -> V. statics: other input pins -> V.

    trig: the node whose 50 % crossing starts the delay (default: the driven pin), e.g. the
    cell input behind a driver in a wrapper netlist (its edges follow the driven pin's
    edges inverted when the driver inverts: say so with ``inverting``)."""
    pins = pins or subckt_pins(netlist, subckt)
    statics = statics or {}
    known = set(volts) | set(statics) | {pin, out}
    unknown = [p for p in pins if p not in known]
    if unknown:
        raise ValueError(f"{netlist}: no voltage given for pin(s) {', '.join(unknown)} of {subckt}")
    vin, vout = volts[in_domain], volts[out_domain]
    tr = slew_ps * 1e-12 / 0.8  # 10-90 % slew -> 0-100 % ramp
    per = 4e-9
    src = [f"V{s} {s} 0 {v}" for s, v in volts.items() if s in pins]
    src += [f"VS_{s} {s} 0 {v}" for s, v in statics.items()]
    src.append(f"VIN {pin} 0 PWL(0 0 {per:.3e} 0 {per + tr:.3e} {vin} {2 * per:.3e} {vin} "
               f"{2 * per + tr:.3e} 0 {3 * per:.3e} 0)")
    # first output edge follows the input's rising edge
    e1, e2 = ("FALL", "RISE") if inverting else ("RISE", "FALL")
    sup = [s for s in volts if s in pins and volts[s] != 0]
    pw = " + ".join(f"(-{volts[s]}*i(V{s}))" for s in sup) or "0"
    t = f"x1.{trig}" if trig else pin
    t1, t2 = ("FALL", "RISE") if trig and inverting else ("RISE", "FALL")
    ctrl = [
        f"tran 1p {3 * per:.3e}",
        f"meas tran d1 TRIG v({t}) VAL={vin / 2} {t1}=1 TARG v({out}) VAL={vout / 2} {e1}=1",
        f"meas tran d2 TRIG v({t}) VAL={vin / 2} {t2}=1 TARG v({out}) VAL={vout / 2} {e2}=1",
        f"meas tran sr TRIG v({out}) VAL={0.1 * vout} RISE=1 TARG v({out}) VAL={0.9 * vout} RISE=1",
        f"meas tran sf TRIG v({out}) VAL={0.9 * vout} FALL=1 TARG v({out}) VAL={0.1 * vout} FALL=1",
        f"let ptot = {pw}",
        f"meas tran plo AVG ptot FROM={0.75 * per:.3e} TO={0.95 * per:.3e}",
        f"meas tran phi AVG ptot FROM={1.75 * per:.3e} TO={1.95 * per:.3e}",
    ] + [f"echo RESULT {k} $&{k}" for k in ("d1", "d2", "sr", "sf", "plo", "phi")]
    deck = "\n".join([f"* {subckt} {pin}->{out} at {corner.name}", header(corner, hv=True).rstrip(),
                      f".include {Path(netlist).resolve()}", *src,
                      f"X1 {' '.join(pins)} {subckt}", f"CL {out} 0 {load_ff * 1e-15}",
                      ".control", "set noaskquit", *ctrl, ".endc", ".end", ""])
    r = simulate(deck, work, f"{subckt}_{pin}_{out}_{corner.name}", ["d1", "d2", "sr", "sf", "plo", "phi"])
    rise, fall = (r["d2"], r["d1"]) if inverting else (r["d1"], r["d2"])
    return Arc(corner.name, rise, fall, r["sr"], r["sf"], r["plo"], r["phi"])
