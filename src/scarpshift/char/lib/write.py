"""Liberty text from the characterisation results (build/char/<corner>/<cell>.json).

Units and thresholds as the kit's standard-cell Liberty (ns, pF, pJ, pW, V; delays 50 %,
transitions 20-80 %); the tables on the kit's 7 transition and 5 of its 7 load indices (simulate.SLEW_GRID, LOAD_GRID)."""
from __future__ import annotations

import hashlib
from pathlib import Path

import klayout.db as kdb

from ... import cells, tech
from .corners import RAILS, GROUNDS, LibCorner, lib_corner, rail_range
from .model import LibCell
from .simulate import LOAD_GRID, SLEW_GRID, build_dir, cell_loads, kit_grid, load_results, model

GENERATOR = "scarpshift.char.lib (scarp liberty)"
DELAY_T = "delay_template_{n1}x{n2}".format(n1=len(SLEW_GRID), n2=len(LOAD_GRID))
POWER_T = "power_template_{n1}x{n2}".format(n1=len(SLEW_GRID), n2=len(LOAD_GRID))


def _f(v: float) -> str:
    s = f"{v:.5g}"
    return "0" if s in ("-0", "0") else s


def _list(vals) -> str:
    return ", ".join(_f(v) for v in vals)


def _table(name: str, tmpl: str, vals: list[float], n2: int, ind: str, s2: list[float],
           sink: list | None = None) -> list[str]:
    """A table's lines; with a sink, its (index_2, rows) as written appended there."""
    s1 = kit_grid()[0]
    if len(vals) != len(s1) * n2:
        raise cells.CellError(f"build/char: a {name} table of {len(vals)} values for {len(s1)}x{n2} indices; "
                              f"stale results, re-run `scarp liberty`")
    rows = [vals[i * n2:(i + 1) * n2] for i in range(len(vals) // n2)]
    out = [f"{ind}{name} ({tmpl}) {{", f'{ind}  index_1 ("{_list(s1)}");', f'{ind}  index_2 ("{_list(s2)}");',
           f"{ind}  values ( \\"]
    for k, r in enumerate(rows):
        out.append(f'{ind}    "{_list(r)}"' + (", \\" if k < len(rows) - 1 else " \\"))
    if sink is not None:
        sink.append(([float(_f(x)) for x in s2], [[float(_f(v)) for v in r] for r in rows]))
    return out + [f"{ind}  );", f"{ind}}}"]


def area(name: str) -> float:
    """um^2 of the prBoundary in build/gds/<name>.gds."""
    gds = build_dir() / "gds" / f"{name}.gds"
    if not gds.is_file():
        raise cells.CellError(f"{gds}: no layout; run `scarp gds {name}` first")
    ly = kdb.Layout()
    ly.read(str(gds))
    top = ly.cell(name)
    if top is None:
        raise cells.CellError(f"{gds}: no cell {name}")
    b = kdb.Region(top.begin_shapes_rec(ly.layer(*tech.layer("prBoundary.boundary")))).bbox()
    if b.empty():
        raise cells.CellError(f"{gds}: no prBoundary in {name}; fix the generator")
    return round(b.width() * ly.dbu * b.height() * ly.dbu, 6)


def source_revision(names: list[str]) -> str:
    """A content hash of what the Liberty is made from: every cell folder, the extracted
    netlists characterised, and the characteriser's code. Stable across commits that do not
    touch them (a git revision would change the file on every commit)."""
    h = hashlib.sha256()
    files = []
    for n in names:
        files += sorted((cells.cells_dir() / n).glob("*"))
        p = build_dir() / "pex" / f"{n}.spice"
        if p.is_file():
            files.append(p)
    files += sorted(Path(__file__).parent.glob("*.py"))
    root = cells.repo_root()
    for f in files:
        rel = f.relative_to(root) if f.is_relative_to(root) else f.name
        h.update(str(rel).encode() + b"\0" + f.read_bytes() + b"\0")
    return "sha256:" + h.hexdigest()[:16]


def _when(cell: LibCell, vec: tuple) -> str:
    return "&".join(p if b else f"!{p}" for p, b in zip(cell.when_pins, vec))


def _pd_function(cell: LibCell, out: str) -> str:
    rails = [cell.domain[out]]
    low = cell.low_domain.get(out, "VSS")
    if low not in GROUNDS:
        rails.append(low)
    return " + ".join([f"!{r}" for r in rails] + [g for g in cell.grounds])


def _voltage_groups(cell_list: list[LibCell], c: LibCorner) -> tuple[list[str], dict, dict]:
    """input_voltage / output_voltage groups, one per (low, high) level pair in use."""
    ins, outs, text = {}, {}, []
    for cell in cell_list:
        for p in cell.inputs + cell.inouts:
            d = cell.in_dom(p)
            ins.setdefault(d, f"{d}_in")
        for p in cell.outputs:
            key = (cell.low_domain.get(p, "VSS"), cell.domain[p])
            outs.setdefault(key, f"{key[1]}_out" if key[0] in GROUNDS else f"{key[0]}_{key[1]}_out")
    for d, n in sorted(ins.items()):
        v = c.volts(d)
        text += [f"  input_voltage ({n}) {{", f"    vil : 0;", f"    vih : {_f(v)};", "    vimin : 0;",
                 f"    vimax : {_f(v)};", "  }"]
    for (lo, hi), n in sorted(outs.items()):
        a, b = c.volts(lo), c.volts(hi)
        text += [f"  output_voltage ({n}) {{", f"    vol : {_f(a)};", f"    voh : {_f(b)};",
                 f"    vomin : {_f(a)};", f"    vomax : {_f(b)};", "  }"]
    return text, ins, outs


def cell_text(cell: LibCell, c: LibCorner, data: dict, ins: dict, outs: dict) -> list[str]:
    s1, s2 = kit_grid()
    n2 = len(s2)
    mid = (len(s1) // 2) * n2 + n2 // 2
    L = [f"  cell ({cell.name}) {{", f"    area : {_f(area(cell.name))};"]
    if cell.kind in ("fill", "tap"):
        L.append("    dont_use : true;")
        L.append("    dont_touch : true;")
    leak = data.get("leakage") or []
    if cell.has_devices:
        if not leak:
            raise cells.CellError(f"{build_dir() / 'char' / c.name / (cell.name + '.json')}: no leakage; "
                                  f"re-run `scarp liberty`")
        L.append(f"    cell_leakage_power : {_f(sum(x['power_pw'] for x in leak) / len(leak))};")
    if cell.kind == "level_shifter":
        ind = {cell.domain[p] for p in cell.inputs if p != cell.enable}
        outd = {cell.domain[p] for p in cell.outputs}
        tt = lib_corner("tt")
        vin = max(tt.volts(d) for d in ind)
        vout = max(tt.volts(d) for d in outd)
        lo_in = min(rail_range(d)[0] for d in ind)
        hi_in = max(rail_range(d)[1] for d in ind)
        lo_out = min(rail_range(d)[0] for d in outd)
        hi_out = max(rail_range(d)[1] for d in outd)
        L += ["    is_level_shifter : true;", f"    level_shifter_type : {'LH' if vout > vin else 'HL'};",
              f"    input_voltage_range ({_f(lo_in)}, {_f(hi_in)});",
              f"    output_voltage_range ({_f(lo_out)}, {_f(hi_out)});"]
    if cell.kind == "isolation":
        L.append("    is_isolation_cell : true;")
    for r in cell.supplies:
        L += [f"    pg_pin ({r}) {{", f"      pg_type : {'primary_ground' if r in GROUNDS else 'primary_power'};",
              f"      voltage_name : {r};"]
        if cell.kind == "level_shifter" and r == "VDD":
            L.append("      std_cell_main_rail : true;")
        L.append("    }")
    if cell.inputs:
        for x in leak:
            L += ["    leakage_power () {", f"      value : {_f(x['power_pw'])};",
                  f'      when : "{_when(cell, tuple(x["vector"]))}";', "    }"]
    arcs = {int(k): v for k, v in (data.get("arcs") or {}).items()}

    def caps(p: str) -> tuple[float, float]:
        """(rise, fall) input capacitance of p in pF."""
        d = cell.in_dom(p)
        qs = [(arcs[i]["qin_rise"][mid], arcs[i]["qin_fall"][mid]) for i, a in enumerate(cell.arcs)
              if a.pin == p and i in arcs]
        if not qs:
            raise cells.CellError(f"{cell.spec.folder / 'cell.yaml'}: input {p} has no timing arc to measure "
                                  f"its capacitance; check the Verilog model")
        v = c.volts(d)
        return sum(q[0] for q in qs) / len(qs) / v, sum(q[1] for q in qs) / len(qs) / v

    def capacitance(p: str) -> list[str]:
        d = cell.in_dom(p)
        cr, cf = caps(p)
        out = [f"      capacitance : {_f((cr + cf) / 2)};", f"      rise_capacitance : {_f(cr)};",
               f"      fall_capacitance : {_f(cf)};", f"      input_voltage : {ins[d]};"]
        if d not in cell.supplies:
            out.append(f"      input_signal_level : {d};")
        return out

    for p in cell.inputs:
        # the input transitions its tables cover (as the kit's every input pin): a slower edge
        # into this pin is a max_transition violation at the pin in STA
        L += [f"    pin ({p}) {{", "      direction : input;", f"      related_power_pin : {cell.related_power(p)};",
              f"      related_ground_pin : {cell.grounds[0]};", f"      max_transition : {_f(max(s1))};",
              *capacitance(p)]
        if cell.kind == "level_shifter":
            L.append(f"      level_shifter_{'enable' if p == cell.enable else 'data'}_pin : true;")
        if cell.kind == "isolation":
            L.append(f"      isolation_cell_{'enable' if p == cell.enable else 'data'}_pin : true;")
        L.append("    }")
    for o in cell.outputs:
        key = (cell.low_domain.get(o, "VSS"), cell.domain[o])
        inout = o in cell.inouts
        L += [f"    pin ({o}) {{", f"      direction : {'inout' if inout else 'output'};",
              f'      function : "{cell.functions[o]}";']
        if inout:
            L.append(f'      three_state : "{cell.three_state[o]}";')
        L += [f"      related_power_pin : {cell.domain[o]};", f"      related_ground_pin : {cell.grounds[0]};",
              f'      power_down_function : "{_pd_function(cell, o)}";', f"      output_voltage : {outs[key]};"]
        if inout:
            L += capacitance(o)
        if cell.kind == "tie":
            L.append("    }")
            continue
        # the tables' load index is the pin's total net capacitance as STA sums it: the
        # external load of the characterisation, plus, on an inout pin, the pin's own
        # (rise / fall) capacitance, which STA counts among the net's loads
        own = [float(_f(x)) for x in caps(o)] if inout else (0.0, 0.0)     # as written
        ext = cell_loads(cell)
        loads = {"rise": [float(_f(x + own[0])) for x in ext], "fall": [float(_f(x + own[1])) for x in ext]}
        tristate, body, trans = {}, [], []         # trans: the pin's transition tables as written
        for i, a in enumerate(cell.arcs):
            if a.out != o:
                continue
            if a.ttype == "tristate":
                if i not in arcs:
                    raise cells.CellError(f"{build_dir() / 'char' / c.name / (cell.name + '.json')}: arc "
                                          f"{a.pin}->{o} (three-state, level {a.level}) missing; re-run `scarp liberty`")
                tristate.setdefault(a.pin, {})[a.level] = arcs[i]
                continue
            if i not in arcs:
                raise cells.CellError(f"{build_dir() / 'char' / c.name / (cell.name + '.json')}: arc "
                                      f"{a.pin}->{o} missing; re-run `scarp liberty`")
            t = arcs[i]
            body += ["      timing () {", f'        related_pin : "{a.pin}";', f"        timing_sense : {a.sense};",
                     "        timing_type : combinational;"]
            for q in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
                body += _table(q, DELAY_T, t[q], n2, "        ", loads[_edge(q)],
                               trans if q.endswith("_transition") else None)
            body.append("      }")
            for r in cell.powers:
                body += ["      internal_power () {", f'        related_pin : "{a.pin}";',
                         f"        related_pg_pin : {r};"]
                body += _table("rise_power", POWER_T, t["rise_power"][r], n2, "        ", loads["rise"])
                body += _table("fall_power", POWER_T, t["fall_power"][r], n2, "        ", loads["fall"])
                body.append("      }")
        for pin, lv in tristate.items():
            body += _tristate_text(cell, o, pin, lv, n2, loads, trans)
        mt, mc = output_limits(trans, max(s1))
        L += [f"      max_capacitance : {_f(mc)};", f"      max_transition : {_f(mt)};", *body, "    }"]
    return L + ["  }"]


def _edge(table: str) -> str:
    return "rise" if "rise" in table else "fall"


def _round(v: float, up: bool) -> float:
    """v to the writer's 5 significant digits, up or down (a limit stays on its safe side)."""
    import math
    if v <= 0:
        return v
    e = 10.0 ** (math.floor(math.log10(v)) - 4)
    k = math.ceil(v / e - 1e-6) if up else math.floor(v / e + 1e-6)
    return float(_f(k * e))


def output_limits(tables, s_max: float) -> tuple[float, float]:
    """(max_transition, max_capacitance) of an output pin from its transition tables
    [(index_2, rows)], each row one input transition up to s_max (the largest index_1).

    max_capacitance is the largest load the tables hold (of them all: the smallest last index);
    max_transition is s_max, the input transitions the library's tables cover, or, where the
    pin's transition passes that within its loads (a weak or slow output, a released pad moving
    under its characterisation pull), the largest transition its tables reach up to
    max_capacitance. A cell loaded to its max_capacitance meets its own max_transition at
    every corner, and what a slow edge does to a receiver is the receiver's input pin's
    max_transition to judge (every input pin states the transitions its tables cover)."""
    top = min(idx[-1] for idx, _ in tables)
    worst = max(_upto(idx, r, top) for idx, rows in tables for r in rows)
    return (s_max if worst <= s_max else _round(worst, True)), top


def _upto(idx: list[float], row: list[float], top: float) -> float:
    """The largest value of a piecewise-linear row over loads up to top."""
    best = row[0]
    for j in range(1, len(idx)):
        if idx[j] <= top:
            best = max(best, row[j])
        else:
            best = max(best, row[j - 1] + (top - idx[j - 1]) * (row[j] - row[j - 1]) / (idx[j] - idx[j - 1]))
            break
    return best


def _tristate_text(cell: LibCell, o: str, pin: str, lv: dict, n2: int, loads: dict, trans: list) -> list[str]:
    """three_state_enable and three_state_disable of pin -> o from its two driven levels
    (as the kit's sg13g2_IOPadInOut4mA: enable positive_unate, disable negative_unate; enable
    rise Z->1 / fall Z->0, disable rise 0->Z / fall 1->Z). Its transition tables go to trans."""
    if set(lv) != {0, 1}:
        raise cells.CellError(f"{build_dir() / 'char'}: {cell.name} {pin}->{o} three-state arcs for levels "
                              f"{sorted(lv)}, both 0 and 1 needed; re-run `scarp liberty`")
    ind = "        "
    L = ["      timing () {", f'        related_pin : "{pin}";', "        timing_sense : positive_unate;",
         "        timing_type : three_state_enable;"]
    L += _table("cell_rise", DELAY_T, lv[1]["enable"], n2, ind, loads["rise"])
    L += _table("rise_transition", DELAY_T, lv[1]["enable_transition"], n2, ind, loads["rise"], trans)
    L += _table("cell_fall", DELAY_T, lv[0]["enable"], n2, ind, loads["fall"])
    L += _table("fall_transition", DELAY_T, lv[0]["enable_transition"], n2, ind, loads["fall"], trans)
    L += ["      }", "      timing () {", f'        related_pin : "{pin}";', "        timing_sense : negative_unate;",
          "        timing_type : three_state_disable;"]
    L += _table("cell_rise", DELAY_T, lv[0]["disable"], n2, ind, loads["rise"])
    L += _table("rise_transition", DELAY_T, lv[0]["disable_transition"], n2, ind, loads["rise"], trans)
    L += _table("cell_fall", DELAY_T, lv[1]["disable"], n2, ind, loads["fall"])
    L += _table("fall_transition", DELAY_T, lv[1]["disable_transition"], n2, ind, loads["fall"], trans)
    L.append("      }")
    for r in cell.powers:
        L += ["      internal_power () {", f'        related_pin : "{pin}";', f"        related_pg_pin : {r};"]
        L += _table("rise_power", POWER_T, lv[1]["enable_power"][r], n2, ind, loads["rise"])
        L += _table("fall_power", POWER_T, lv[0]["enable_power"][r], n2, ind, loads["fall"])
        L.append("      }")
    return L


def library_text(names: list[str], corner: str) -> str:
    c = lib_corner(corner)
    cl = [model(n) for n in names]
    s1, s2 = kit_grid()
    vg, ins, outs = _voltage_groups(cl, c)
    rails_used = sorted({r for x in cl for r in x.supplies} | {d for x in cl for d in x.domain.values()})
    L = [f"/* scarp-shift library, corner {corner}: {c.kit_lib} supplies and temperature, model {c.model}.",
         f"   Generated by {GENERATOR} from the Magic-extracted netlists (parasitic caps) with ngspice;",
         "   do not edit. Regenerate: make liberty. */",
         f"library (scarp_{corner}) {{",
         f'  comment : "generator {GENERATOR}; sources {source_revision(names)}; kit {tech.kit_version()}";',
         f'  revision : "{source_revision(names)}";',
         "  delay_model : table_lookup;", "  capacitive_load_unit (1,pf);", '  current_unit : "1uA";',
         '  leakage_power_unit : "1pW";', '  pulling_resistance_unit : "1kohm";', '  time_unit : "1ns";',
         '  voltage_unit : "1V";', "  default_cell_leakage_power : 0;", "  default_fanout_load : 1;",
         "  default_inout_pin_cap : 0;", "  default_input_pin_cap : 0;", "  default_output_pin_cap : 0;",
         f"  default_max_capacitance : {_f(max(s2))};", f"  default_max_transition : {_f(max(s1))};",
         "  input_threshold_pct_fall : 50;", "  input_threshold_pct_rise : 50;",
         "  output_threshold_pct_fall : 50;", "  output_threshold_pct_rise : 50;",
         "  slew_derate_from_library : 1;", "  slew_lower_threshold_pct_fall : 20;",
         "  slew_lower_threshold_pct_rise : 20;", "  slew_upper_threshold_pct_fall : 80;",
         "  slew_upper_threshold_pct_rise : 80;", "  nom_process : 1;", f"  nom_temperature : {_f(c.temp)};",
         f"  nom_voltage : {_f(c.core)};", f"  operating_conditions ({corner}) {{", "    process : 1;",
         f"    temperature : {_f(c.temp)};", f"    voltage : {_f(c.core)};", "  }",
         f"  default_operating_conditions : {corner};"]
    for r in rails_used:
        L.append(f"  voltage_map ({r}, {_f(c.volts(r))});")
    L += vg
    L += [f"  lu_table_template ({DELAY_T}) {{", "    variable_1 : input_net_transition;",
          "    variable_2 : total_output_net_capacitance;", f'    index_1 ("{_list(s1)}");',
          f'    index_2 ("{_list(s2)}");', "  }",
          f"  power_lut_template ({POWER_T}) {{", "    variable_1 : input_transition_time;",
          "    variable_2 : total_output_net_capacitance;", f'    index_1 ("{_list(s1)}");',
          f'    index_2 ("{_list(s2)}");', "  }"]
    for cell in cl:
        data = load_results(cell.name, corner) if cell.has_devices else {}
        L += cell_text(cell, c, data, ins, outs)
    return "\n".join(L + ["}", ""])


def write_libraries(names: list[str], corners: list[str], out_dir: Path) -> list[Path]:
    out_dir.mkdir(parents=True, exist_ok=True)
    paths = []
    for c in corners:
        p = out_dir / f"scarp_{c}.lib"
        p.write_text(library_text(names, c))
        paths.append(p)
    return paths
