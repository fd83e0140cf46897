"""Judges of the Liberty gates (tests/cases/gates/liberty.yaml).

The re-check (scarpshift.verify.libcheck, as ``scarp libcheck`` runs it): a planted copy of
lib/scarp_tt.lib in which one cell's entries are set, each to what the re-check simulates
for it (a first run, cached), except the row's entries, set to ``value`` times that; the
copy is then re-checked from scratch (its own simulations) and passes when
``libcheck.failed`` is empty. A table is set to one value everywhere, so its lookup at any
point is that value.

The floors and the bound are judged on libcheck.Row itself (an entry beside a simulation);
the design limits (char/lib/check.limits) on a small Liberty written here."""
from __future__ import annotations

import re
from pathlib import Path

from scarpshift import cells
from scarpshift.char.lib import check
from scarpshift.verify import libcheck

TT = cells.repo_root() / "lib" / "scarp_tt.lib"
_REF: dict[str, list] = {}


def _plan(path: Path, cell: str):
    return libcheck.plan(path, [cell], corners=False, limits=False)


def reference(cell: str) -> list:
    """What the re-check simulates for every entry of the cell in lib/scarp_tt.lib (middles
    and leakage states)."""
    if cell not in _REF:
        _REF[cell] = libcheck.run(_plan(TT, cell))
    return _REF[cell]


def _key(r) -> tuple:
    """(related pin, entry) of a row: the unit _plant sets."""
    return (r.arc.split("->")[0] if r.kind != "leak" else "-", r.entry)


def _plant(text: str, cell: str, values: dict) -> str:
    """The Liberty text with the cell's entries set: values {(related pin, entry): v} where
    entry is as libcheck.Row names it (cell_rise, internal_power VDD rise, rise_capacitance A,
    leakage A&!B). A table gets v in every place. Every key must be found."""
    start, end = check.cell_span(text, cell)
    lines = text[start:end].split("\n")
    out, seen = [], set()
    rel = pg = table = None
    k = 0
    while k < len(lines):
        ln = lines[k]
        s = ln.strip()
        if s.startswith("timing ()") or s.startswith("internal_power ()"):
            rel = pg = None
        m = re.match(r'related_pin : "(\w+)";', s)
        rel = m.group(1) if m else rel
        m = re.match(r"related_pg_pin : (\w+);", s)
        pg = m.group(1) if m else pg
        m = re.match(r"(cell_rise|cell_fall|rise_transition|fall_transition|rise_power|fall_power) \(", s)
        table = m.group(1) if m else table
        m = re.match(r"(rise_capacitance|fall_capacitance) : ", s)
        if m:
            pin = re.findall(r"pin \((\w+)\)", "\n".join(out))[-1]
            key = (pin, f"{m.group(1)} {pin}")
            if key in values:
                ln = re.sub(r": [\d.e+-]+;", f": {float(values[key])!r};", ln)
                seen.add(key)
        m = re.match(r"value : [\d.e+-]+;", s)
        if m and k + 1 < len(lines) and (w := re.match(r'\s*when : "(.*)";', lines[k + 1])):
            key = ("-", f"leakage {w.group(1)}")
            if key in values:
                ln = re.sub(r": [\d.e+-]+;", f": {float(values[key])!r};", ln)
                seen.add(key)
        if s.startswith("values (") and table:
            entry = table if not table.endswith("_power") else f"internal_power {pg} {table.split('_')[0]}"
            key = (rel, entry)
            n = 1
            while not lines[k + n].strip().endswith(");"):
                n += 1
            if key in values:
                ind = ln[:len(ln) - len(ln.lstrip())]
                cols = len(re.search(r'"([^"]*)"', lines[k + 1]).group(1).split(","))
                row = ", ".join([repr(float(values[key]))] * cols)
                body = [f'{ind}  "{row}"' + (", \\" if j < n - 2 else " \\") for j in range(n - 1)]
                out += [ln] + body + [lines[k + n]]
                seen.add(key)
                k += n + 1
                table = None
                continue
            table = None
        out.append(ln)
        k += 1
    missing = set(values) - seen
    assert not missing, f"{cell}: not found in the Liberty: {sorted(missing)}"
    return text[:start] + "\n".join(out) + text[end:]


def recheck(cell: str, factors: dict, work: Path) -> bool:
    """Plant the cell's entries at their simulated values times factors {(pin, entry): f}
    (1 elsewhere) and re-check the copy: True when nothing fails."""
    ref = reference(cell)
    keys = {_key(r) for r in ref if not r.entry.startswith("timing_sense")}
    unknown = set(factors) - keys
    assert not unknown, f"{cell}: no such entries {sorted(unknown)}; have {sorted(keys)}"
    vals = {}
    for r in ref:
        if r.entry.startswith("timing_sense"):
            continue
        vals[_key(r)] = r.sim * factors.get(_key(r), 1.0)
    work.mkdir(parents=True, exist_ok=True)
    lib = work / "scarp_tt.lib"
    lib.write_text(_plant(TT.read_text(), cell, vals))
    rows = libcheck.run(_plan(lib, cell))
    assert len(rows) == len(ref), (len(rows), len(ref))
    for a, b in zip(ref, rows):              # the same simulation: only the Liberty side moved
        assert (a.arc, a.entry) == (b.arc, b.entry) and a.sim == b.sim, (a.line(), b.line())
    return not libcheck.failed(rows)


def _tolerance(row, work: Path) -> bool:
    """row: cell, pin (related pin, '-' for leakage), entry, value (Liberty / simulation)."""
    return recheck(row["cell"], {(row["pin"], row["entry"]): row["value"]}, work)


def _multi_arc(row, work: Path) -> bool:
    """row: cell, entry, value and the related pins whose entry is off by it (others exact)."""
    return recheck(row["cell"], {(p, row["entry"]): row["value"] for p in row["pins"]}, work)


def _floor(row, work: Path) -> bool:
    """An entry `value` x `scale` (the kind's floor as the README states it, in Liberty units)
    away from a simulation of 0, of row['kind']."""
    return libcheck.Row("c", "A->Y", "middle", 0.1, 0.01, "e", row["value"] * row["scale"], 0.0, row["kind"]).ok


def _bound(row, work: Path) -> bool:
    """A max_transition that bounds (is not reached by) a simulated transition of 1 ns:
    value = the bound / the simulation."""
    return libcheck.Row("c", "A->Y", "limit", 2.5, 0.3, "max_transition Y (rise_transition)",
                        row["value"], 1.0, "time", bound=True).ok


def _inverter(tab: str, head: str = "", cell: str = "", a: str = "", y: str = "") -> str:
    """A Liberty of one inverter g_inv whose four timing tables are ``tab``, with the library,
    cell, pin A and pin Y attributes given."""
    return f"""library (gates) {{
{head}  cell (g_inv) {{
    area : 1.0;
{cell}    pin (A) {{ direction : input; capacitance : 0.001; {a} }}
    pin (Y) {{
      direction : output; function : "!A"; {y}
      timing () {{
        related_pin : "A"; timing_sense : negative_unate;
        cell_rise (scalar) {{ {tab} }}
        cell_fall (scalar) {{ {tab} }}
        rise_transition (scalar) {{ {tab} }}
        fall_transition (scalar) {{ {tab} }}
      }}
    }}
  }}
}}
"""


def _lib_text(mt_in: float, mt: float, mc: float) -> str:
    """One inverter: input transitions 0.1 / 1.0 ns, loads 0.001 / 0.1 pF; its output's
    transition (at the slower input) 0.5 ns at 0.001 pF, 1.5 ns at 0.1 pF, 1.0 ns at 0.0505 pF."""
    tab = ('index_1 ("0.1, 1.0"); index_2 ("0.001, 0.1"); '
           'values ("0.25, 1.0", "0.5, 1.5");')
    return _inverter(tab, head='  delay_model : table_lookup;\n  time_unit : "1ns";\n  capacitive_load_unit (1, pf);\n',
                     a=f"max_transition : {mt_in};", y=f"max_transition : {mt}; max_capacitance : {mc};")


def _limits(row, work: Path) -> bool:
    """check.limits on the inverter above: row gives max_transition (mt), max_capacitance
    (mc) and the input's max_transition (mt_in)."""
    work.mkdir(parents=True, exist_ok=True)
    f = work / "gates.lib"
    f.write_text(_lib_text(row.get("mt_in", 1.0), row.get("mt", 1.0), row.get("mc", 0.0505)))
    return not check.limits(f)


def _limit_value(name: str):
    def judge(row, work: Path) -> bool:
        return _limits({**row, name: row["value"]}, work)
    return judge


def _audit(row, work: Path) -> bool:
    """check.audit on a complete one-inverter Liberty (but for design limits) whose tables
    are `value` input transitions by `loads` loads (row)."""
    n1, n2 = int(row["value"]), int(row["loads"])
    i1 = ", ".join(f"{0.01 * 2 ** k:g}" for k in range(n1))
    i2 = ", ".join(f"{0.001 * 2 ** k:g}" for k in range(n2))
    vals = ", ".join('"' + ", ".join(f"{0.01 * (r + c + 1):g}" for c in range(n2)) + '"' for r in range(n1))
    tab = f'index_1 ("{i1}"); index_2 ("{i2}"); values ({vals});'
    work.mkdir(parents=True, exist_ok=True)
    f = work / "audit.lib"
    rails = "related_power_pin : VDD; related_ground_pin : VSS;"
    f.write_text(_inverter(tab, head="  voltage_map (VDD, 1.2);\n  voltage_map (VSS, 0);\n",
                           cell="    pg_pin (VDD) { pg_type : primary_power; voltage_name : VDD; }\n"
                                "    pg_pin (VSS) { pg_type : primary_ground; voltage_name : VSS; }\n",
                           a=rails, y=f'power_down_function : "!VDD + VSS"; {rails}'))
    # the design limits (not stated in this file) are the limits_* gates' to judge
    return not set(check.audit(f)) - set(check.limits(f))


JUDGES = {
    "audit_table_size": _audit,
    "recheck_tolerance": _tolerance,
    "recheck_multi_arc": _multi_arc,
    "recheck_floor": _floor,
    "recheck_bound": _bound,
    "limits_max_transition": _limit_value("mt"),
    "limits_max_capacitance": _limit_value("mc"),
    "limits_input_transition": _limit_value("mt_in"),
}
