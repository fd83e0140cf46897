"""Benchmark of the thick-oxide up-shifters: delay at 10 fF, area, leakage, beside the
kit's sg13g2_LevelUp (our simulation of the kit's own netlist from libs.ref/sg13g2_io)
and sky130's lsbuflv2hv_1 (figures quoted from its published Liberty, not simulated).

Every number of ours comes from a run: our cells from their Magic-extracted netlists
(build/pex, with parasitic caps), the kit cell from its schematic netlist. Each arc is
measured twice: from an ideal input ramp (50 ps), and behind the kit's sg13g2_inv_2 on
VDD (the delay is then counted from the cell's input pin, so the driver's own delay is
not included but its finite strength is: our cells' input also feeds a source).

The drive series (scarp_lsup_hv_<n>) is also measured at n x 10 fF against
scarp_lsup_hv_1 at 10 fF, with a pass/fail per edge and corner (``run_series``).

    python -m scarpshift.char.hvbench      # writes reports/hv_cells.md
"""
from __future__ import annotations

import re
import subprocess
from pathlib import Path

from .. import cells, tech
from ..sim.corners import Corner, corner
from ..sim.ngspice import subckt_pins
from .delay import measure

KIT_IO_SPICE = "libs.ref/sg13g2_io/spice/sg13g2_io.spi"
KIT_STD_SPICE = "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
KIT_IO_GDS = "libs.ref/sg13g2_io/gds/sg13g2_io.gds"
SKY130 = ("sky130_fd_sc_hvl__lsbuflv2hv_1", 1.364, 0.506, 86.0)   # quoted: ns rise, ns fall, um^2


GOAL_NS = 0.35          # scarp_lsup_hv_1 at tt, both edges, 10 fF
GOAL_AREA_UM2 = 65.0


def goal_met(arc, area_um2: float) -> bool:
    """scarp_lsup_hv_1's goal: at most GOAL_NS both edges (its tt arc) and at most GOAL_AREA_UM2."""
    return max(arc.tp_rise, arc.tp_fall) <= GOAL_NS * 1e-9 and area_um2 <= GOAL_AREA_UM2


# the cells of issue 5: thick-oxide shifters and isolation cells, found by name
BENCH = re.compile(r"scarp_(ls(up|dn|en)_hv|iso(lo|hi))_\d+$")


def _family_notes() -> list[str]:
    """Which placer drew which benchmarked cell (read from each cell.yaml)."""
    fam: dict[str, list[str]] = {}
    for s in bench_cells():
        fam.setdefault(s.family, []).append(s.name)
    out = []
    if fam.get("rows"):
        out += [f"- {', '.join(fam['rows'])}: placed and routed in both rows by the two-row placer",
                "  (layout/rows.py: pairs on one poly line, chains on shared diffusion, Metal2 grid routing)."]
    if fam.get("lsup_hvx"):
        out += [f"- {', '.join(fam['lsup_hvx'])}: scarp_lsup_hv_1's circuit sized for 2x / 4x its load, drawn",
                "  by hand-placement rules (cells/hvdrive.py): hv nMOS on one line in the lower row, latch and",
                "  output pMOS strips in a VDDH well island above (the row placer folded the hv nMOS into",
                "  0.73 um fingers and its routing more than doubled the latch nodes' capacitance)."]
    if fam.get("tiles"):
        out += [f"- {', '.join(fam['tiles'])}: still laid out by the tile placer (one device per tile,",
                "  Metal3 tracks): larger, and slower at 10 fF since the latch nodes carry the track",
                "  capacitance and the latch pMOS are 0.3 um wide (the contention limit at ss, 1.08 V, -40 C)."]
    return out


def bench_cells():
    return [s for s in cells.discover() if BENCH.match(s.name)]


def _side_inputs(spec, work: Path) -> dict[str, int]:
    """Inputs other than A, held where X follows A (read from the cell's Verilog model)."""
    from ..sim.logic import model_table
    ins = list(spec.raw["logic"]["inputs"])
    others = [i for i in ins if i != "A"]
    if not others:
        return {}
    table = model_table(spec, ins, ["X"], work)
    import itertools
    for bits in itertools.product((0, 1), repeat=len(others)):
        held = dict(zip(others, bits))
        def vec(a):
            return tuple(a if i == "A" else held[i] for i in ins)
        if table[vec(0)] == ("0",) and table[vec(1)] == ("1",):
            return held
    raise RuntimeError(f"{spec.name}: no side-input setting makes X follow A")


# the drive series: scarp_lsup_hv_<drive>, each measured at its drive times the base load
SERIES = re.compile(r"scarp_lsup_hv_(\d+)$")
SERIES_LOAD_FF = 10.0   # the load of drive 1; drive n is measured at n times it


def series_cells() -> list[tuple[int, str]]:
    """(drive, name) of the series, drive 1 first."""
    out = sorted((int(SERIES.match(s.name).group(1)), s.name) for s in cells.discover() if SERIES.match(s.name))
    if not out or out[0][0] != 1:
        raise RuntimeError("the drive series has no scarp_lsup_hv_1 (its reference)")
    return out


def series_verdicts(ref: dict[str, "object"], arcs: dict[tuple[str, str], "object"]) -> list[tuple]:
    """The series rule: each member at its load is no slower than drive 1 at the base load,
    both edges, at every bench corner. ``ref``: corner -> Arc of drive 1; ``arcs``:
    (cell, corner) -> Arc. Returns (cell, corner, edge, tpd, ref tpd, ok) rows."""
    rows = []
    for (name, cn), a in arcs.items():
        r = ref[cn]
        for edge, v, rv in (("rise", a.tp_rise, r.tp_rise), ("fall", a.tp_fall, r.tp_fall)):
            rows.append((name, cn, edge, v, rv, v <= rv))
    return rows


def run_series(work: Path | None = None) -> tuple[dict, dict, list[tuple], dict]:
    """Only the runs the rule needs: drive 1 at the base load, drive n at n times it, at both
    bench corners, on the extracted netlists in build/pex."""
    work = work or cells.repo_root() / "build" / "char" / "hv_series"
    ref, arcs, loads = {}, {}, {}
    for n, name in series_cells():
        net = cells.repo_root() / "build" / "pex" / f"{name}.spice"
        if not net.is_file():
            raise RuntimeError(f"{net}: no extracted netlist; run `scarp run {name}` first")
        pins = subckt_pins(net, name)
        loads[name] = n * SERIES_LOAD_FF
        for c, vh in corners_bench():
            a = measure(net, name, "A", "X", c, {"VDD": c.vdd, "VDDH": vh, "VSS": 0},
                        work / name / c.name, in_domain="VDD", out_domain="VDDH", pins=pins,
                        load_ff=loads[name])
            if n == 1:
                ref[c.name] = a
            else:
                arcs[(name, c.name)] = a
    return ref, arcs, series_verdicts(ref, arcs), loads


def series_table(ref, arcs, verdicts, loads) -> list[str]:
    out = ["## Drive series", "",
           f"Rule: each scarp_lsup_hv_<n> at n x {SERIES_LOAD_FF:g} fF is no slower than scarp_lsup_hv_1 at "
           f"{SERIES_LOAD_FF:g} fF, both edges, at both corners (ideal 50 ps input, extracted netlists).", "",
           "| cell | load (fF) | corner | edge | tpd (ns) | scarp_lsup_hv_1 at 10 fF (ns) | result |",
           "|---|---:|---|---|---:|---:|---|"]
    for name, cn, edge, v, rv, ok in verdicts:
        out.append(f"| {name} | {loads[name]:g} | {cn} | {edge} | {v * 1e9:.3f} | {rv * 1e9:.3f} | "
                   f"{'pass' if ok else 'FAIL'} |")
    bad = [v for v in verdicts if not v[5]]
    out += ["", f"Series rule: {'met' if not bad else 'NOT met'} ({len(verdicts) - len(bad)}/{len(verdicts)} "
            f"arcs pass).", ""]
    return out


def corners_bench() -> list[tuple[Corner, float]]:
    tt = corner("tt")
    return [(tt, 3.3), (Corner("ss_cold", "mos_ss", 1.08, -40.0), 3.6)]


def _subckt(text: str, name: str) -> str:
    m = re.search(rf"^\.subckt\s+{name}\b.*?^\.ends.*?$", text, re.M | re.S | re.I)
    if not m:
        raise RuntimeError(f"no .subckt {name}")
    return m.group(0)


def _wrap(work: Path, cell_net: Path | None, cell: str, pins: str, inst: str) -> Path:
    """A netlist holding the cell and a wrapper 'drv' (AIN -> inv_2 -> A -> cell)."""
    inv = _subckt(tech.kit_file(KIT_STD_SPICE).read_text(), "sg13g2_inv_2")
    body = [inv]
    if cell_net is not None:
        body.insert(0, f".include {cell_net.resolve()}")
    body.append(f".subckt drv AIN X VDD VDDH VSS\nXD A AIN VDD VSS sg13g2_inv_2\n{inst}\n.ends")
    p = work / f"{cell}_drv.sp"
    work.mkdir(parents=True, exist_ok=True)
    p.write_text("\n".join(body) + "\n")
    return p


def _area_kit_levelup() -> float:
    """The kit cell has no LEF macro and no prBoundary: the bounding box of its GDS cell."""
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(str(tech.kit_file(KIT_IO_GDS)))
    b = ly.cell("sg13g2_LevelUp").dbbox()
    return b.width() * b.height()


def _area_ours(name: str) -> float:
    import klayout.db as kdb
    gds = cells.repo_root() / "build" / "gds" / f"{name}.gds"
    ly = kdb.Layout()
    ly.read(str(gds))
    b = kdb.Region(ly.top_cell().begin_shapes_rec(ly.layer(*tech.layer("prBoundary.boundary")))).bbox()
    return b.width() * b.height() * ly.dbu ** 2


def run(work: Path | None = None) -> str:
    work = work or cells.repo_root() / "build" / "char" / "hv"
    rows = []
    for spec in bench_cells():
        net = cells.repo_root() / "build" / "pex" / f"{spec.name}.spice"
        if not net.is_file():
            raise RuntimeError(f"{net}: no extracted netlist; run `scarp run {spec.name}` first")
        lg = spec.raw["logic"]
        dom = lg.get("domains") or {}
        in_d, out_d = dom.get("A", "VDD"), dom.get("X", "VDD")
        side = _side_inputs(spec, work / spec.name / "model")
        pins = subckt_pins(net, spec.name)
        res = []
        for c, vh in corners_bench():
            volts = {"VDD": c.vdd, "VDDH": vh, "VSS": 0}
            statics = {i: volts[dom.get(i, "VDD")] * b for i, b in side.items()}
            a = measure(net, spec.name, "A", "X", c, volts, work / spec.name / c.name, in_domain=in_d,
                        out_domain=out_d, statics=statics, pins=pins)
            b = None
            if in_d == "VDD" and not side:   # behind the kit's inv_2 on VDD
                drv = _wrap(work, net, spec.name, "", f"XC {' '.join(pins)} {spec.name}")
                b = measure(drv, "drv", "AIN", "X", c, volts, work / spec.name / (c.name + "_drv"),
                            out_domain=out_d, inverting=True, trig="A")
            res.append((c, vh, a, b))
        rows.append((spec.name, _area_ours(spec.name), res))
    kit = work / "kit" / "sg13g2_LevelUp.sp"
    kit.parent.mkdir(parents=True, exist_ok=True)
    kit.write_text(_subckt(tech.kit_file(KIT_IO_SPICE).read_text(), "sg13g2_LevelUp") + "\n")
    kdrv = _wrap(work / "kit", kit, "sg13g2_LevelUp", "", "XC VDD VDDH VSS A X sg13g2_LevelUp")
    rows.append(("sg13g2_LevelUp (kit netlist; area = GDS bbox)", _area_kit_levelup(),
                 [(c, vh, measure(kit, "sg13g2_LevelUp", "i", "o", c, {"vdd": c.vdd, "iovdd": vh, "vss": 0},
                                  work / "kit" / c.name, in_domain="vdd", out_domain="iovdd"),
                   measure(kdrv, "drv", "AIN", "X", c, {"VDD": c.vdd, "VDDH": vh, "VSS": 0},
                           work / "kit" / (c.name + "_drv"), out_domain="VDDH", inverting=True, trig="A"),
                   None)
                  for c, vh in corners_bench()]))
    rev = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True,
                         cwd=cells.repo_root()).stdout.strip()
    md = ["# Thick-oxide level shifters and isolation cells: benchmark", "",
          f"Generated by `python -m scarpshift.char.hvbench` at git {rev}, {tech.kit_version()}.",
          "Delays 50 % in to 50 % out, 10 fF load, input slew 50 ps (ideal source) or the kit's",
          "sg13g2_inv_2 driving the input (delay still counted from the cell's input pin).",
          "Our cells: Magic-extracted netlist with parasitic caps. Kit LevelUp: its schematic",
          "netlist (libs.ref/sg13g2_io/spice), no parasitics. Leakage: total supply power, mean of",
          "input low and high.", "",
          "| cell | corner (VDD/VDDH/T) | tpd rise (ns) | tpd fall (ns) | behind inv_2 rise/fall (ns) "
          "| leakage (nW) | area (um^2) |",
          "|---|---|---:|---:|---:|---:|---:|"]
    for name, area, res in rows:
        for c, vh, a, b, *_ in res:
            drv = f"{b.tp_rise * 1e9:.3f}/{b.tp_fall * 1e9:.3f}" if b else "-"
            md.append(f"| {name} | {c.name} ({c.vdd:g}/{vh:g} V/{c.temp:g} C) | {a.tp_rise * 1e9:.3f} | "
                      f"{a.tp_fall * 1e9:.3f} | {drv} | "
                      f"{a.leakage * 1e9:.3f} | {area:.1f} |")
    n, r, f, ar = SKY130
    md.append(f"| {n} (quoted, its Liberty) | tt | {r:.3f} | {f:.3f} | - | - | {ar:.1f} |")
    goal = []
    for name, area, res in rows:
        if name == "scarp_lsup_hv_1":
            a = res[0][2]
            met = goal_met(a, area)
            goal = [f"Measured: {a.tp_rise * 1e9:.3f}/{a.tp_fall * 1e9:.3f} ns at tt, {area:.1f} um^2: "
                    f"goal {'met' if met else 'NOT met'}."]
    md += ["", f"Goal for scarp_lsup_hv_1: <= {GOAL_NS:g} ns both edges at tt, <= {GOAL_AREA_UM2:g} um^2.", *goal, "",
           *series_table(*run_series(work / "series")),
           "Notes:",
           "- scarp_lsup_hv_1 has no 1.2 V inverter: MNB (gate VDD, source A) pulls Q while A is low,",
           "  so the input pin also feeds a source; the 'behind inv_2' column shows what a real driver",
           "  sees (its falling edge at ss_cold is the slowest arc).",
           "- The cell has no VDD NWell; its VDDH well keeps NW.b1 from a neighbour's VDD well",
           "  (which overhangs our boundary), which sets most of its width.",
           *_family_notes(),
           "- Isolation cells (1.2 V only) and scarp_lsdn_hv_1 (A at VDDH, X at VDD) are measured at",
           "  the same two corners; VDDH only sets the down-shifter's input swing. Side inputs are held",
           "  where X follows A (ISO = 0, EN = 1), read from each cell's Verilog model.",
           "- Leakage: mean supply power 3.0-3.8 ns after the start (A low) and after A rises: a cell still",
           "  settling there shows more.",
           "- sky130 figures are quoted from its Liberty (its own corner and load), not simulated."]
    text = "\n".join(md) + "\n"
    out = cells.repo_root() / "reports" / "hv_cells.md"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return text


if __name__ == "__main__":
    print(run())
