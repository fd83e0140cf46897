"""reports/lv_pieces.md: each lclayout piece beside the kit's equivalent standard cell.

Ours: area from the prBoundary of build/gds/<cell>.gds; delays measured with ngspice
(:func:`scarpshift.char.delay.measure`) on Magic's extracted netlist with parasitic caps
(build/pex/<cell>.spice), tt corner. The kit's: area from its LEF SIZE, delays from its
typical Liberty (1.2 V, 25 C), interpolated at the same input transition and load.
Both at 10 fF; the input ramp is the same edge for both: 0-100 % in RAMP_PS, i.e.
0.6 x RAMP_PS in the kit's 20-80 % transition and 0.8 x RAMP_PS as delay.measure's
10-90 % slew. The pieces are first run through every step (gds, drc, lvs, pex, sim) by the same command,
so verdicts and measured netlists come from one run (build/reports/lv_pieces_results.md).
"""
from __future__ import annotations

import json
from pathlib import Path

import klayout.db as kdb

from .. import cells, tech
from ..char.delay import measure
from ..char.liberty import kit_arc, kit_size
from ..sim.corners import corner
from ..verify.tools import ToolError

LOAD_FF = 10.0
RAMP_PS = 100.0
COMMAND = "make lvreport    # or: .venv/bin/scarp lvreport"


def _area(gds: Path, name: str) -> tuple[float, float]:
    ly = kdb.Layout()
    ly.read(str(gds))
    b = kdb.Region(ly.cell(name).begin_shapes_rec(ly.layer(*tech.layer("prBoundary.boundary")))).bbox()
    return b.width() * tech.DBU, b.height() * tech.DBU


def _wrap_other_outputs(pex: Path, spec, out: str, work: Path) -> tuple[Path, str]:
    """A wrapper subcircuit leaving the piece's other outputs unloaded (internal nodes)."""
    from ..sim.ngspice import subckt_pins
    pins = subckt_pins(pex, spec.name)
    others = [o for o in (spec.raw.get("logic") or {}).get("outputs", []) if o != out]
    if not others:
        return pex, spec.name
    outer = [p for p in pins if p not in others]
    sub = f"{spec.name}_{out}_only"
    work.mkdir(parents=True, exist_ok=True)
    w = work / f"{sub}.spice"
    w.write_text(f".include {pex.resolve()}\n.subckt {sub} {' '.join(outer)}\n"
                 f"X0 {' '.join(pins)} {spec.name}\n.ends {sub}\n")
    return w, sub


def pieces() -> list:
    return [s for s in cells.discover() if s.family == "lcl"]


def build_report(out: Path, build: Path) -> Path:
    tt = corner("tt")
    # every piece through every step first (one process per piece), so that the table's
    # verdicts and the netlists measured are from this run
    from ..flow import run_all
    stem = build / "reports" / "lv_pieces_results"
    run_all([s.name for s in pieces()], report=stem)
    verdicts = {r["cell"]: r for r in json.loads(stem.with_suffix(".json").read_text())}
    rows = ["| piece | area um2 (W x H) | kit cell(s) | kit area um2 | arc | ours rise / fall ps | "
            "kit rise / fall ps | DRC | LVS | extracted logic tt+ss |",
            "|---|---|---|---|---|---|---|---|---|---|"]
    for spec in pieces():
        where = spec.folder / "cell.yaml"
        cmp = spec.raw.get("compare") or {}
        if not cmp.get("arcs"):
            raise cells.CellError(f"{where}: needs a 'compare:' block with 'kit' and 'arcs' for the report")
        gds, pex = build / "gds" / f"{spec.name}.gds", build / "pex" / f"{spec.name}.spice"
        if not gds.is_file() or not pex.is_file():
            raise ToolError(f"{pex}: no extracted netlist; run `scarp run {spec.name}` first")
        w, h = _area(gds, spec.name)
        kits = [k.strip() for k in str(cmp["kit"]).split("+")]
        kit_a = sum(kit_size(k)[0] * kit_size(k)[1] for k in kits)
        v = verdicts.get(spec.name, {})
        drc = "-" if v.get("drc_errors") is None else str(v["drc_errors"])
        lvs = v.get("lvs", "not run").split(" (")[0]
        sim = v.get("sim", "n/a").split(" ", 1)[0]
        first = True
        for arc in cmp["arcs"]:
            statics = {p: tt.vdd * float(l) for p, l in (arc.get("statics") or {}).items()}
            net, sub = _wrap_other_outputs(pex, spec, arc["out"], build / "char" / spec.name)
            a = measure(net, sub, arc["pin"], arc["out"], tt, {"VDD": tt.vdd, "VSS": 0.0},
                        build / "char" / spec.name / f"{arc['pin']}_{arc['out']}", statics=statics, load_ff=LOAD_FF,
                        slew_ps=0.8 * RAMP_PS, inverting=bool(arc.get("inverting")))
            if arc.get("kit"):
                kc, kp, ko = arc["kit"].split(":")
                k = kit_arc(kc, kp, ko, 0.6 * RAMP_PS * 1e-3, LOAD_FF * 1e-3)
                kit_d = f"{k.rise * 1e12:.0f} / {k.fall * 1e12:.0f} ({kc})"
            else:
                kit_d = "no single kit arc"
            lead = [spec.name, f"{w * h:.2f} ({w:g} x {h:g})", " + ".join(kits), f"{kit_a:.2f}"] if first \
                else ["", "", "", ""]
            tail = [drc, lvs, sim] if first else ["", "", ""]
            rows.append("| " + " | ".join(lead + [f"{arc['pin']} -> {arc['out']}",
                                                  f"{a.tp_rise * 1e12:.0f} / {a.tp_fall * 1e12:.0f}", kit_d]
                                          + tail) + " |")
            first = False
    md = ["# Single-height lv pieces (lclayout) beside the kit's standard cells", "",
          "Generated by `scarp lvreport` (src/scarpshift/lclayout/report.py); do not edit. Regenerate with:", "",
          f"    {COMMAND}", "",
          f"Ours: area from the cell boundary; delays (50 % in to 50 % out) by ngspice on the Magic-extracted "
          f"netlist with parasitic capacitances, corner tt ({tt.vdd:g} V, {tt.temp:g} C), {LOAD_FF:g} fF load, "
          f"input ramp 0-100 % in {RAMP_PS:g} ps. Kit: area from the kit's LEF SIZE, delays from "
          f"`sg13g2_stdcell_typ_1p20V_25C.lib` at the same load and the same ramp ({0.6 * RAMP_PS:g} ps in its "
          f"20-80 % transition). Other inputs are held at the level that lets the arc switch. "
          f"DRC (kit, --no_density), LVS (kit, against the hand-written CDL) and the extracted logic test "
          f"(every vector against the Verilog model at tt and ss) come from the same run (build/reports/lv_pieces_results.md).",
          "", f"Kit: {tech.kit_version()}.", "", *rows, "",
          "Notes: the pieces are generated by lclayout from our own netlists (cells/<piece>/<piece>.cdl) with "
          "our technology file (tech/sg13g2_lclayout.py); they are not copies of kit cells. lclayout's gate "
          "pitch is 0.72 um (a contacted poly pitch rounded to half a site), so multi-finger pieces are wider "
          "than the kit's, which share diffusion at 0.48 um. scarp_predrv_1 is compared with the three kit "
          "cells that make the same function; its OE -> PD arc goes through its internal inverter and has "
          "no single kit arc.", ""]
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(md))
    return out
