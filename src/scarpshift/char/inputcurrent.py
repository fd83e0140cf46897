"""Input current: a receiver must never drive its own pad.

Each pad pin named in cell.yaml ``input_current.pins`` is left, with no other driver, to a
pull resistor to 0 and to the pad's high level (``level``, default the kit's I/O supply at
the corner), for each stated resistance. To find a keeper that holds the opposite state,
every case starts from it: the supplies ramp up (``ramp_ns``) while a strong driver
(``source_ohm``) holds the pad at the opposite level; the driver is then switched off and the
pad is left to the pull for ``settle_ns``. With ``pads_pf`` (a list of bus capacitances on
the pad, pF; default none) every case is also run with that capacitance on the pad: a pull-up
through 10 kOhm onto 10 pF is a 100 ns edge, and a cell that only an edge's coupling moves to
its right state fails there; the pad is then left for at least ten time constants. Judged twice, at the end of the transient and at
the DC operating point reached from its end state (nodesets, as the overstress check):

- the pad ends within ``tolerance`` x level of the pulled level;
- the current through the pull resistor (the current the cell sources into, or sinks from,
  its pad) is at most ``max_ua``.

Other inputs (e.g. a transceiver's enable) are held at stated levels (``hold``: pin ->
volts, ``core``/``io`` expression or a supply name). Supplies are those of the cell's
``overstress.supplies``.
"""
from __future__ import annotations

from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from ..cells import CellError
from ..flow import workers
from ..sim.corners import Corner, corner
from ..sim.ngspice import header, simulate, subckt_pins
from ..judge import past
from .overstress import _volts

DESCRIPTION = ("Magic-extracted netlist. The pad is held at the opposite level by a 50 ohm driver while the supplies "
               "ramp up, then the driver is switched off and the pad is left to a pull resistor alone (to 0 and to "
               "the I/O supply at the corner). Pass: the pad ends within the stated share of the I/O supply of the "
               "pulled level and at most the stated current flows through the pull, at the end of the transient and "
               "at the DC point reached from it. Current: positive = the cell sources it into its pad.")


@dataclass
class PullResult:
    corner: str
    pin: str
    pulled: float       # V, the level the resistor pulls to
    ohm: float
    cpad_pf: float      # bus capacitance on the pad, pF
    v_end: float        # pad at the end of the transient, V
    i_end: float        # current the cell sources into the pad at the end of the transient, A
    v_dc: float         # pad at the DC operating point, V
    i_dc: float         # the same current at DC, A
    failures: list[str] = field(default_factory=list)

    @property
    def ok(self) -> bool:
        return not self.failures


def _cfg(spec) -> dict:
    c = spec.raw.get("input_current")
    if not isinstance(c, dict) or not c.get("pins"):
        raise CellError(f"{spec.folder / 'cell.yaml'}: needs an 'input_current:' block with 'pins' (the pad pins)")
    if not isinstance((spec.raw.get("overstress") or {}).get("supplies"), dict):
        raise CellError(f"{spec.folder / 'cell.yaml'}: input_current takes its supplies from 'overstress.supplies'")
    return c


def run_case(spec, netlist: Path, work: Path, c: Corner, pin: str, low: bool, ohm: float, cfg: dict,
             cpad_pf: float = 0.0) -> PullResult:
    base = c.model.replace("mos_", "")
    sup = {k: _volts(v, c.vdd, base) for k, v in spec.raw["overstress"]["supplies"].items()}
    sup["VSS"] = 0.0
    high = _volts(cfg.get("level", "io"), c.vdd, base)
    pulled, held = (0.0, high) if low else (high, 0.0)
    ramp = float(cfg.get("ramp_ns", 20)) * 1e-9
    release = ramp + float(cfg.get("hold_ns", 10)) * 1e-9
    tau = ohm * cpad_pf * 1e-12
    t_end = release + max(float(cfg.get("settle_ns", 100)) * 1e-9, 10 * tau)
    rdrv = float(cfg.get("source_ohm", 50))
    tol = float(cfg.get("tolerance", 0.1)) * high
    imax = float(cfg.get("max_ua", 1.0)) * 1e-6
    pins = subckt_pins(netlist, spec.name)
    if pin not in pins:
        raise CellError(f"{spec.folder / 'cell.yaml'}: input_current pin {pin} is not a pin of {spec.name}")
    name = f"ic_{pin}_{'lo' if low else 'hi'}_{ohm:g}" + (f"_{cpad_pf:g}pF" if cpad_pf else "")
    lines = [f"* {spec.name} input current: {pin} pulled to {pulled:g} V through {ohm:g} ohm, corner {c.name}",
             header(c, hv=True).rstrip(), f".include {Path(netlist).resolve()}"]
    src = []
    for s, v in sup.items():
        src.append("VVSS VSS 0 0" if s == "VSS" else f"V{s} {s} 0 PWL(0 0 {ramp:.4e} {v})")
    for p, v in (cfg.get("hold") or {}).items():
        lvl = sup[v] if isinstance(v, str) and v in sup else _volts(v, c.vdd, base)
        src.append(f"VH_{p} {p} 0 PWL(0 0 {ramp:.4e} {lvl})")
    lines += src
    # the opposite level, held by a strong driver through a switch that opens at `release`
    lines += [f"VDRV drv 0 {held}", f"VCTL ctl 0 PWL(0 1 {release:.4e} 1 {release + 1e-10:.4e} 0)",
              f"SDRV drv {pin} ctl 0 swdrv", f".model swdrv sw vt=0.5 vh=0.1 ron={rdrv} roff=1e15",
              f"VPULL pull 0 {pulled}", f"RPULL {pin} pull {ohm}"] + \
             ([f"CPAD {pin} 0 {cpad_pf * 1e-12}"] if cpad_pf else []) + [
              f"X1 {' '.join(pins)} {spec.name}"]
    from .overstress import read_devices
    _, devs, _ = read_devices(netlist, spec.name)
    internal = sorted({n for d in devs for n in (d.d, d.g, d.s, d.b)} - set(pins))
    internal = [n for n in internal if "#" not in n]   # unlabelled nets get no nodeset
    lines += [".control", "set noaskquit", "option method=gear",
              f"tran {max(20e-12, t_end / 10000):.3e} {t_end:.4e}", f"wrdata {name}.txt v({pin}) i(VPULL)",
              "let k = length(time) - 1", f"let r_v = v({pin})[k]", "let r_i = i(VPULL)[k]",
              "echo RESULT v_end $&r_v", "echo RESULT i_end $&r_i"] + \
             [ln for j, n in enumerate(internal)
              for ln in (f"let r{j} = v(x1.{n})[k]", f"echo RESULT x1.{n} $&r{j}")] + \
             ["echo RESULT done 1", ".endc", ".end", ""]
    tr = simulate("\n".join(lines), work, name, ["v_end", "i_end", "done"])
    # DC from the transient's end state: every internal node given its final value (nodesets),
    # every source at its final level, the driver gone
    op = [ln for ln in lines[:lines.index(".control")] if not ln.startswith(("V", "SDRV", ".model swdrv"))]
    for s, v in sup.items():
        op.append("VVSS VSS 0 0" if s == "VSS" else f"V{s} {s} 0 {v}")
    for p, v in (cfg.get("hold") or {}).items():
        lvl = sup[v] if isinstance(v, str) and v in sup else _volts(v, c.vdd, base)
        op.append(f"VH_{p} {p} 0 {lvl}")
    op += [f"VPULL pull 0 {pulled}", f".nodeset v({pin})={tr['v_end']:.6f}"]
    op += [f".nodeset v(x1.{n})={tr['x1.' + n]:.6f}" for n in internal if f"x1.{n}" in tr]
    op += [".control", "set noaskquit", "op", f"echo RESULT v_dc $&v({pin})",
           "echo RESULT i_dc $&i(VPULL)", ".endc", ".end", ""]
    dc = simulate("\n".join(op), work, f"{name}_op", ["v_dc", "i_dc"])
    # i(VPULL) is the current from `pull` through VPULL to ground, i.e. what the cell pushes
    # through the resistor into the pull source: positive = the cell sources into its pad
    r = PullResult(c.name, pin, pulled, ohm, cpad_pf, tr["v_end"], tr["i_end"], dc["v_dc"], dc["i_dc"])
    for what, v, i in (("end of transient", r.v_end, r.i_end), ("DC", r.v_dc, r.i_dc)):
        if past(abs(v - pulled), tol):     # at the limit passes (|3.63 - 3.3| is 0.33000000000000007)
            r.failures.append(f"input current: {pin} pulled to {pulled:g} V through {ohm:g} ohm sits at {v:.3f} V "
                              f"({what}), more than {tol:.2f} V off")
        if past(abs(i), imax):
            r.failures.append(f"input current: {pin} pulled to {pulled:g} V through {ohm:g} ohm: "
                              f"{abs(i) * 1e6:.2f} uA ({what}) > {imax * 1e6:g} uA")
    return r


def run(spec, netlist: Path, work: Path, corners=("tt", "ss")) -> list[PullResult]:
    """Every pin, pull level, resistance and corner, side by side."""
    cfg = _cfg(spec)
    ohms = [float(x) for x in cfg.get("pulls_ohm", [10000, 1000])]
    caps = [0.0] + [float(x) for x in cfg.get("pads_pf") or [] if float(x) > 0]
    jobs = [(cn, p, low, o, cp) for cn in corners for p in cfg["pins"] for low in (True, False) for o in ohms
            for cp in caps]
    with ThreadPoolExecutor(max_workers=min(len(jobs), workers()) or 1) as ex:
        return list(ex.map(lambda j: run_case(spec, netlist, work / j[0], corner(j[0]), j[1], j[2], j[3], cfg, j[4]),
                           jobs))


def report(results: list[PullResult]) -> list[str]:
    lines = ["| corner | pin | pulled to | through | bus cap | pad end / DC (V) | current into pad end / DC (uA) | result |",
             "|---|---|---:|---:|---:|---|---|---|"]
    for r in results:
        lines.append(f"| {r.corner} | {r.pin} | {r.pulled:g} V | {r.ohm / 1e3:g} kohm | {r.cpad_pf:g} pF | {r.v_end:.3f} / {r.v_dc:.3f} | "
                     f"{r.i_end * 1e6:.3f} / {r.i_dc * 1e6:.3f} | {'PASS' if r.ok else 'FAIL'} |")
    return lines
