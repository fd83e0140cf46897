"""reports/library.md: every cell at tt (area, delay and energy at the table's middle point,
leakage) beside the kit's closest cell (its Liberty and LEF), and the time the last
characterisation took (build/char/run.json, written by `scarp liberty`)."""
from __future__ import annotations

import functools
import json
import re
from pathlib import Path

from ... import cells, tech
from .check import _cells, _s, interp, read
from .corners import lib_corner
from .simulate import build_dir, cell_loads, kit_grid, load_results, model
from .write import area

KIT_LIBS = {"libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib": tech.STD_LEF,
            "libs.ref/sg13g2_io/lib/sg13g2_io_typ_1p2V_3p3V_25C.lib": "libs.ref/sg13g2_io/lef/sg13g2_io.lef"}


@functools.lru_cache(maxsize=None)
def _kit(lib: str):
    return _cells(read(tech.kit_file(lib)))


def kit_closest(spec) -> str | None:
    """cell.yaml liberty.kit, else the first cell of compare.kit."""
    lib = spec.raw.get("liberty") or {}
    k = lib.get("kit") or (spec.raw.get("compare") or {}).get("kit")
    return str(k).split("+")[0].strip() if k else None


def kit_cell(name: str, slew: float, load: float) -> dict | None:
    for lib, lef in KIT_LIBS.items():
        c = _kit(lib).get(name)
        if c is None:
            continue
        m = re.search(rf"MACRO {re.escape(name)}\b.*?SIZE\s+([\d.]+)\s+BY\s+([\d.]+)",
                      tech.kit_file(lef).read_text(), re.S)
        d = {"lib": Path(lib).name, "area": float(m.group(1)) * float(m.group(2)) if m else None,
             "leak_nw": float(c.get("cell_leakage_power") or 0) / 1000 if c.get("cell_leakage_power") else None}
        for p in c.get_groups("pin"):
            tims = p.get_groups("timing")
            if not tims:
                continue
            t = tims[0]
            try:
                d["rise"] = interp(t.get_group("cell_rise"), slew, load)
                d["fall"] = interp(t.get_group("cell_fall"), slew, load)
            except Exception:  # a table of another shape (pad cells): say so
                d["rise"] = d["fall"] = None
            d["arc"] = f"{_s(t.get('related_pin'))}->{_s(p.args[0])}"
            ip = [g for g in p.get_groups("internal_power") if _s(g.get("related_pin")) == _s(t.get("related_pin"))]
            if ip and d["rise"] is not None:
                try:
                    d["energy_fj"] = (interp(ip[0].get_group("rise_power"), slew, load)
                                      + interp(ip[0].get_group("fall_power"), slew, load)) / 2 * 1000
                except Exception:
                    pass
            break
        return d
    return None


def _fmt(v, f="{:.3f}") -> str:
    return "-" if v is None else f.format(v)


def build_report(out: Path, corner: str = "tt") -> str:
    s1, s2 = kit_grid()
    i, j = len(s1) // 2, len(s2) // 2
    slew, load = s1[i], s2[j]
    k = i * len(s2) + j
    c = lib_corner(corner)
    rows = ["| cell | kind | area (um^2) | arc | delay rise / fall (ns) | energy internal / with load (fJ) | leakage (nW) |"
            " kit cell | kit area | kit delay rise / fall | kit energy internal / with load (fJ) | kit leakage (nW) |",
            "|---|---|---:|---|---:|---:|---:|---|---:|---:|---:|---:|"]
    for spec in cells.discover():
        cell = model(spec.name)
        a = area(spec.name)
        arc = delay = energy = leak = "-"
        if cell.has_devices and not (build_dir() / "char" / corner / f"{spec.name}.json").is_file():
            rows.append(f"| {spec.name} | {cell.kind} | {a:.1f} | not characterised yet | | | | | | | | |")
            continue
        if cell.has_devices:
            data = load_results(spec.name, corner)
            lk = data["leakage"]
            leak = f"{sum(x['power_pw'] for x in lk) / len(lk) / 1000:.3f}"
            if cell.arcs:
                t = data["arcs"]["0"]
                ar = cell.arcs[0]
                arc = f"{ar.pin}->{ar.out}"
                delay = f"{t['cell_rise'][k]:.3f} / {t['cell_fall'][k]:.3f}"
                lo = c.volts(cell.low_domain.get(ar.out, "VSS"))
                hi = c.volts(cell.domain[ar.out])
                e_int = sum((t["rise_power"][r][k] + t["fall_power"][r][k]) / 2 for r in cell.powers)
                e_load = cell_loads(cell)[j] * 1e-12 * (hi - lo) * hi / 2 * 1e12
                if cell.load_scale != 1:
                    arc += f" (load {cell_loads(cell)[j]} pF)"
                energy = f"{e_int * 1000:.1f} / {(e_int + e_load) * 1000:.1f}"
        kn = kit_closest(spec)
        kd = kit_cell(kn, slew, load) if kn else None
        if kd:
            vdd = c.volts("VDD")      # the kit's standard cells swing 0..VDD
            ke = kd.get("energy_fj")
            ke_txt = "-" if ke is None else f"{ke:.1f} / {ke + load * vdd * vdd / 2 * 1000:.1f}"
            kit = [f"{kn} ({kd['lib']}, {kd.get('arc', '-')})", _fmt(kd["area"], "{:.1f}"),
                   f"{_fmt(kd.get('rise'))} / {_fmt(kd.get('fall'))}", ke_txt, _fmt(kd["leak_nw"])]
        else:
            kit = [kn + " (no Liberty in the kit)" if kn else "-", "-", "-", "-", "-"]
        rows.append("| " + " | ".join([spec.name, cell.kind, f"{a:.1f}", arc, delay, energy, leak] + kit) + " |")
    run = build_dir() / "char" / "run.json"
    timing = ["No characterisation timing recorded (build/char/run.json); run `scarp liberty`."]
    if run.is_file():
        timing = []
        for r in json.loads(run.read_text()).get("runs", []):
            timing.append(f"- {r['cells']} cells x {len(r['corners'])} corners ({', '.join(r['corners'])}), "
                          f"{r['jobs']} ngspice runs, {r['workers']} process(es) on CPUs {r['cpus']}: "
                          f"**{r['seconds'] / 60:.1f} min** wall, {r['cpu_seconds'] / 60:.1f} min of ngspice CPU; "
                          f"machine load average {r['load']:.1f} at the start ({r['date']}).")
    text = "\n".join([
        "# Library: Liberty characterisation beside the kit", "",
        f"Generated by `scarp libreport` from build/char (corner {corner}: {c.kit_lib}). Our cells: "
        "ngspice on the Magic-extracted netlists with parasitic caps; the kit's cells: their Liberty "
        f"({', '.join(Path(x).name for x in KIT_LIBS)}) and LEF.", "",
        f"Delay and energy at the table's middle point: input transition {slew} ns, load {load} pF, "
        "first arc of the cell (delays 50 %-50 %). Energy: per output transition, mean of rise and "
        "fall: the internal energy of every rail (the Liberty's internal_power, as the kit's), then "
        "the same plus the load's C*V*dV/2 (V the output's high rail, dV its swing). Leakage: mean over the "
        "input states. Area: our prBoundary; the kit's: its LEF SIZE.", "",
        *rows, "",
        "## Time to characterise the library", "",
        *timing, "",
        "Regenerate: `taskset -c 0,1 scarp liberty` (the benchmark, 2 cores), then `scarp libreport`.", ""])
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return text
