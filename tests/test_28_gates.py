"""Every gate of the flow at its limit (issue 34): a value just past the limit, on each side
the gate judges and of each kind, must fail; the value at the limit must pass; and a gate
that judges several items (corners, supplies, modes, arcs, layers) must fail when a single
item fails while the rest pass.

The cases are data: one table per family of gates, ``tests/cases/gates/<family>.yaml``::

    <gate>:
      judge: scarpshift.sim.logic.check_logic        # the code that decides
      stated: "above 80 % of the pin's supply is 1"  # the limit as README / docstring state it
      limit: 0.8                                     # in the rows' units (or one per side)
      step: 0.01                                     # how far past the limit "just past" is
      sides: [below]                                 # the ways past the limit a value can go
      items: [tt, ss]                                # optional: what else the gate judges at once
      rows:
        - {side: below, value: 0.79, expect: fail}
        - {side: below, value: 0.80, expect: pass}   # at the limit
        - {side: one_of_many, value: ..., expect: fail, note: "..."}

and ``tests/gates_<family>.py`` holds ``JUDGES = {<gate>: judge(row, work) -> bool}`` (True:
the gate passed), which plants the row's input (a netlist, a waveform, a table, a layout)
and runs the project's own check on it. The rows here are run by those judges; the tables
are checked for their shape (a fail just past and a pass at the limit on every side, a
one-of-many row where there are several items); the gates the flow has are listed in
``FLOW_GATES`` and each must have a table. The shared case c-gates
(``../shared/cases/c-gates/gates.yaml``, copy in ``tests/fixtures/c-gates``) is run through
the same judges."""
from __future__ import annotations

import importlib
import math
from pathlib import Path

import pytest
import yaml

from scarpshift import cells
from scarpshift.views import readme

HERE = Path(__file__).parent
TABLES = readme.GATE_TABLES
SHARED = cells.repo_root().parent / "shared" / "cases" / "c-gates" / "gates.yaml"
FIXTURE = HERE / "fixtures" / "c-gates" / "gates.yaml"
CASE_FILE = SHARED if SHARED.is_file() else FIXTURE


TABLE = readme.gate_tables()


def judges(family: str) -> dict:
    return importlib.import_module(f"gates_{family}").JUDGES


def _rows():
    for family, gates in TABLE.items():
        for gate, g in gates.items():
            for k, row in enumerate(g.get("rows") or []):
                v = row.get("value")
                tag = row.get("id") or f"{row['side']}-{v if not isinstance(v, (dict, list)) else k}"
                yield pytest.param(family, gate, row, id=f"{family}.{gate}.{tag}-{row['expect']}")


@pytest.mark.parametrize("family,gate,row", list(_rows()))
def test_a_gate_at_its_limit(family, gate, row, tmp_path):
    judge = judges(family)[gate]
    passed = judge(row, tmp_path)
    assert isinstance(passed, bool), f"{family}.{gate}: the judge returned {passed!r}, not a verdict"
    assert passed == (row["expect"] == "pass"), (
        f"{family}.{gate} {row}: the gate {'passed' if passed else 'failed'}, expected {row['expect']}")


#: every gate of the flow, by family: what turns a step, a view, a report or a bench red
FLOW_GATES = {
    # the routed block's sign-off against the kit's settings, its STA, DRC and LVS (block/)
    "block": {"signoff_clock_uncertainty", "signoff_derate_early", "signoff_derate_late",
              "signoff_max_fanout", "signoff_output_load", "signoff_io_delay", "signoff_driving_cell",
              "signoff_setup_slack", "signoff_hold_slack", "signoff_corners", "pnr_violators",
              "block_row_cells", "block_drc_errors", "block_lvs"},
    # the test die's measurements and checks (die/)
    "die": {"die_esd_forward", "die_rx_swing_high", "die_rx_swing_low", "die_ring_cycles",
            "die_drc_errors", "die_core_lvs"},
    # a released pad's level and current against its pull (char/inputcurrent.py)
    "inputcurrent": {"input_current_pad_pulled_low", "input_current_pad_pulled_low_under",
                     "input_current_pad_pulled_high", "input_current_pad_pulled_high_over",
                     "input_current_sourced", "input_current_sunk"},
    # kit DRC and LVS, netgen, the net and tie checks, the LEF check, kitxor, abutment
    "layout": {"drc_count", "drc_attempts", "drc_spacing", "lvs_contacts", "lvs_status", "lvs_pins",
               "lvs_log", "netgen_verdict", "netgen_w_wide", "netgen_w_narrow", "netcheck_split",
               "netcheck_labels", "netcheck_fet", "ties", "tie_diffusion", "welltap_regions",
               "lef_pin", "lef_obs", "lef_size_width", "lef_size_height", "lef_origin", "kitxor",
               "abutment_fit"},
    # the Liberty: the independent re-check (verify/libcheck) and the design limits (char/lib/check)
    "liberty": {"recheck_tolerance", "recheck_multi_arc", "recheck_floor", "recheck_bound",
                "limits_max_transition", "limits_max_capacitance", "limits_input_transition",
                "audit_table_size"},
    # the extracted netlist against its model (sim/logic, flow.logic_step)
    "logic": {"logic_high", "logic_low", "logic_corners"},
    # tie cells' levels, the three-state pad, the stress margin, the planted-fault verdict
    "netlist": {"tie_level_high", "tie_level_high_loaded", "tie_level_low", "tie_level_low_loaded",
                "tristate_driven_high", "tristate_driven_low", "tristate_released_high",
                "tristate_released_low", "tristate_output_high", "tristate_output_low",
                "margin_thin_oxide", "margin_corner_vdd", "faults_overstress", "faults_static_current"},
    # device voltages, static current and expected levels per mode (char/overstress.py)
    "overstress": {"dc_overstress", "dc_overstress_hv", "qs_overstress", "qs_overstress_hv",
                   "static_current", "static_current_hold", "qs_static_current", "settle_level",
                   "qs_settle", "settle_within", "edge_step"},
    # the rate benches' half-period conditions and the goals they report (char/*bench.py)
    "rate": {"rx_din_swing_high", "rx_din_swing_low", "rx_g2_high_over", "rx_g2_high_under",
             "rx_g2_low_over", "rx_g2_low_under", "rx_stress_voltage", "rx_stress_voltage_negative",
             "rx_stress_share", "rx_stress_union", "rx_goal_tt", "rx_goal_ss", "tx_toggle_high", "tx_toggle_low",
             "tx_rate_goal", "tx_drive_goal", "hv_goal_delay", "hv_goal_area", "hv_series",
             "ls_goal_delay"},
}


def test_every_gate_of_the_flow_has_a_table():
    have = {(f, g) for f, gates in TABLE.items() for g in gates}
    want = {(f, g) for f, gates in FLOW_GATES.items() for g in gates}
    missing = sorted(want - have)
    assert not missing, f"gates without a case table in {TABLES}: {missing}"
    extra = sorted(have - want)
    assert not extra, f"tables of gates FLOW_GATES does not list: {extra}"
    for f, g in sorted(have):
        assert g in judges(f), f"{TABLES / (f + '.yaml')}: gate {g} has no judge in tests/gates_{f}.py"


#: every numeric constant of a module that judges (the modules of the tables' judges) is the
#: limit of a gate here, or says why it is none; a new threshold without a case fails this
CONSTANTS = {
    "scarpshift.verify.libcheck.TOLERANCE": ("liberty", "recheck_tolerance"),
    "scarpshift.verify.libcheck.FLOORS": ("liberty", "recheck_floor"),
    "scarpshift.char.lib.check.REACHED": ("liberty", "limits_max_transition"),
    "scarpshift.sim.logic.HI": ("logic", "logic_high"),
    "scarpshift.sim.logic.LO": ("logic", "logic_low"),
    "scarpshift.char.rxbench.G2_TOL": ("rate", "rx_g2_high_over"),
    "scarpshift.char.rxbench.STRESS_SHARE": ("rate", "rx_stress_share"),
    "scarpshift.char.rxbench.RESOLUTION": ("rate", "rx_stress_voltage"),
    "scarpshift.char.rxbench.GOAL_GHZ": ("rate", "rx_goal_tt"),
    "scarpshift.char.rxbench.N_PERIODS": ("rate", "rx_din_swing_high"),
    "scarpshift.char.rxbench.FIRST_JUDGED": ("rate", "rx_din_swing_high"),
    "scarpshift.char.txbench.RATE_GOAL_HZ": ("rate", "tx_rate_goal"),
    "scarpshift.char.txbench.DRIVE_GOAL_A": ("rate", "tx_drive_goal"),
    "scarpshift.char.hvbench.GOAL_NS": ("rate", "hv_goal_delay"),
    "scarpshift.char.hvbench.GOAL_AREA_UM2": ("rate", "hv_goal_area"),
    "scarpshift.char.lsbench.GOAL_NS": ("rate", "ls_goal_delay"),
    "scarpshift.block.signoff.EXACT": ("block", "signoff_clock_uncertainty"),
    "scarpshift.die.measure.ESD_FORWARD_MAX": ("die", "die_esd_forward"),
    "scarpshift.verify.drc.DRC_ATTEMPTS": ("layout", "drc_attempts"),
}
NOT_GATES = {
    "scarpshift.judge.ROUNDING": "the at-limit rule itself (test_a_limit_is_judged_to_its_rounding)",
    "scarpshift.verify.libcheck.SETTLE": "when a simulated edge has settled (a point not settled runs again, "
                                         "MAX_DOUBLINGS times, then is an error): no verdict on the Liberty",
    "scarpshift.verify.libcheck.TAIL": "the settling test's window share (as SETTLE)",
    "scarpshift.verify.libcheck.FLOOR_J": "the settling test's energy floor (as SETTLE)",
    "scarpshift.verify.libcheck.WINDOW0": "the first simulation window (as SETTLE)",
    "scarpshift.verify.libcheck.MAX_DOUBLINGS": "windows doubled before a point is an error (as SETTLE)",
    "scarpshift.verify.libcheck.T1": "when the first edge starts in a deck",
    "scarpshift.verify.libcheck.DISABLE": "where a three-state disable delay ends (the measurement's convention)",
    "scarpshift.verify.libcheck.STEPS": "the transient's step cap",
    "scarpshift.char.hvbench.SERIES_LOAD_FF": "the load the drive series is benched at",
    "scarpshift.die.measure.NPAIR": "the die's ring count",
    "scarpshift.die.measure.NRX": "the die's receiver count",
    "scarpshift.die.measure.RAMP": "the die decks' supply ramp",
    "scarpshift.die.measure.T_EN": "when the die decks' enable rises",
    "scarpshift.die.measure.RX_POINTS_PER_STEP": "the receiver array's ngspice point count (stop after): its "
                                                 "limit case is tests/test_20_wrappers.py (P passes, P-1 fails)",
}


def _judging_modules() -> set[str]:
    mods = {"scarpshift.judge", "scarpshift.sim.logic"}
    for gates in TABLE.values():
        for g in gates.values():
            mod, _ = _split(g["judge"])
            if mod:
                mods.add(mod)
    return mods


def _numeric(v) -> bool:
    if isinstance(v, bool):
        return False
    if isinstance(v, (int, float)):
        return True
    if isinstance(v, (dict, tuple, list)) and v:
        return all(_numeric(x) for x in (v.values() if isinstance(v, dict) else v))
    return False


def test_every_constant_of_a_judging_module_is_a_gates_limit_or_says_why_not():
    found = set()
    for m in sorted(_judging_modules()):
        for k, v in vars(importlib.import_module(m)).items():
            if k.isupper() and _numeric(v):
                found.add(f"{m}.{k}")
    loose = sorted(found - set(CONSTANTS) - set(NOT_GATES))
    assert not loose, f"constants of judging modules that no gate's cases hold: {loose}; add a table " \
                      f"in {TABLES} and name it in CONSTANTS, or say in NOT_GATES why it is no limit"
    gone = sorted((set(CONSTANTS) | set(NOT_GATES)) - found)
    assert not gone, f"CONSTANTS / NOT_GATES name constants that are gone: {gone}"
    for c, (f, g) in CONSTANTS.items():
        assert g in TABLE.get(f, {}), f"{c}: its gate {f}.{g} has no table"


def test_a_limit_is_judged_to_its_rounding():
    """scarpshift.judge: at the limit (and within a part in 1e9 of it, floating-point rounding)
    passes; a part in 1e8 past it (1 mV past 1.2 V is 8e-4) fails; both sides."""
    from scarpshift import judge
    assert judge.ROUNDING == 1e-9
    assert not judge.past(1.32 - 1.2, 0.12) and not judge.short(0.8 * 1.08, 0.864)
    assert not judge.past(1.2 * (1 + 0.5e-9), 1.2) and judge.past(1.2 * (1 + 1e-8), 1.2)
    assert not judge.short(1.2 * (1 - 0.5e-9), 1.2) and judge.short(1.2 * (1 - 1e-8), 1.2)
    assert judge.past(1e-18, 0.0) and not judge.past(0.0, 0.0)


def _split(dotted: str) -> tuple[str | None, list[str]]:
    """A dotted path as (the longest importable module, the attributes after it)."""
    parts = dotted.split(".")
    for k in range(len(parts), 0, -1):
        try:
            importlib.import_module(".".join(parts[:k]))
        except ImportError:
            continue
        return ".".join(parts[:k]), parts[k:]
    return None, parts


def _resolve(dotted: str):
    """The object a dotted path names (module, then attributes), or None."""
    mod, attrs = _split(dotted)
    obj = importlib.import_module(mod) if mod else None
    for a in attrs:
        obj = getattr(obj, a, None)
    return obj


def _num(v):
    return v if isinstance(v, (int, float)) and not isinstance(v, bool) else None


@pytest.mark.parametrize("family,gate", sorted((f, g) for f, gates in TABLE.items() for g in gates))
def test_a_gate_table_has_a_case_past_the_limit_on_each_side_and_one_at_it(family, gate):
    g = TABLE[family][gate]
    where = f"{TABLES / (family + '.yaml')}: {gate}"
    for key in ("judge", "stated", "limit", "step", "sides", "rows"):
        assert key in g, f"{where}: no '{key}'"
    assert _resolve(g["judge"]) is not None, f"{where}: judge {g['judge']} does not exist"
    rows = g["rows"]
    for r in rows:
        assert r.get("expect") in ("pass", "fail"), f"{where}: {r} has no expect: pass / fail"
        assert r.get("side") in list(g["sides"]) + ["one_of_many", "inside"], f"{where}: {r} side unknown"
    step = _num(g["step"])
    for side in g["sides"]:
        limit = _num(g["limit"][side] if isinstance(g["limit"], dict) else g["limit"])
        on = [r for r in rows if r["side"] == side]
        fails = [r for r in on if r["expect"] == "fail"]
        passes = [r for r in on if r["expect"] == "pass"]
        assert fails, f"{where}: no case past the limit on side {side} that must fail"
        assert passes, f"{where}: no case at the limit on side {side} that must pass"
        if limit is not None and step is not None and all(_num(r.get("value")) is not None for r in on):
            assert any(math.isclose(r["value"], limit, rel_tol=1e-9, abs_tol=1e-12) for r in passes), \
                f"{where}: side {side}: no pass at the limit {limit}"
            assert any(abs(r["value"] - limit) <= step * (1 + 1e-9) for r in fails), \
                f"{where}: side {side}: no fail within {step} of the limit {limit}"
    if len(g.get("items") or []) > 1:
        assert any(r["side"] == "one_of_many" and r["expect"] == "fail" for r in rows), \
            f"{where}: judges {g['items']} but has no case where one of them alone fails"


def test_every_judge_has_a_table():
    for family in TABLE:
        extra = set(judges(family)) - set(TABLE[family])
        assert not extra, f"tests/gates_{family}.py judges {sorted(extra)} that have no table rows"


# ---------------------------------------------------------------- the shared case c-gates

#: c-gates gate -> (family, gate, the row key holding the value); a row without a value (a
#: note) is the gate's one-of-many case: every one_of_many row of our table runs for it
CASE_MAP = {
    "arc_recheck": [("liberty", "recheck_tolerance", "table_over_sim")],
    "logic_levels": [("logic", "logic_high", "output_settles_at_fraction_of_swing"),
                     ("logic", "logic_low", "output_settles_at_fraction_of_swing")],
    "static_current": [("overstress", "static_current", "static_ua")],
    "dc_overstress": [("overstress", "dc_overstress", "dc_v")],
}
#: the note rows of c-gates: (family, gate) of our one-of-many rows that stand for them
CASE_NOTES = {"arc_recheck": ("liberty", "recheck_multi_arc"), "logic_levels": ("logic", "logic_corners"),
              "static_current": ("overstress", "static_current"), "dc_overstress": ("overstress", "dc_overstress")}


def _case_rows():
    case = yaml.safe_load(CASE_FILE.read_text())
    for name, g in case.items():
        assert name in CASE_MAP, f"{CASE_FILE}: gate {name} has no judge here; add it to CASE_MAP"
        for k, row in enumerate(g["rows"]):
            if "note" in row:
                fam, gate = CASE_NOTES[name]
                mine = [r for r in TABLE.get(fam, {}).get(gate, {}).get("rows", []) if r["side"] == "one_of_many"]
                if not mine:
                    yield pytest.param(fam, gate, {"missing": True, **row}, id=f"{name}.note{k}.missing")
                for j, r in enumerate(mine):
                    yield pytest.param(fam, gate, {**r, "expect": row["expect"]}, id=f"{name}.note{k}.{j}")
                continue
            hits = [(f, gt, key) for f, gt, key in CASE_MAP[name] if key in row]
            if name == "logic_levels":     # model 1: the high level's gate, model 0: the low one's
                hits = [hits[0] if row["model"] == 1 else hits[1]]
            for fam, gate, key in hits:
                t = TABLE.get(fam, {}).get(gate)
                if t is None:       # no table of ours for it: fails in the test, naming it
                    yield pytest.param(fam, gate, {"missing": True, **row}, id=f"{name}.{key}.missing")
                    continue
                v = row[key]
                lim = t["limit"] if isinstance(t["limit"], dict) else {s: t["limit"] for s in t["sides"]}
                side = min(t["sides"], key=lambda s: abs(v - lim[s]))   # the limit it is beside
                templates = [r for r in t["rows"] if r["side"] == side]
                # the case's value through each kind of entry our table plants on that side
                kinds = {tuple(sorted((k2, str(v2)) for k2, v2 in r.items()
                                      if k2 not in ("value", "expect", "note", "id"))): r for r in templates}
                for j, r in enumerate(kinds.values()):
                    yield pytest.param(fam, gate, {**r, "value": v, "expect": row["expect"]},
                                       id=f"{name}.{key}={v}.{j}")


@pytest.mark.parametrize("family,gate,row", list(_case_rows()))
def test_shared_case_c_gates(family, gate, row, tmp_path):
    """../shared/cases/c-gates: each row's value through our judge of that gate (each kind of
    input our table plants for it), and each of its notes through our one-of-many rows."""
    assert not row.get("missing"), f"{TABLES / (family + '.yaml')}: no {gate} rows to run {CASE_FILE}'s {row}"
    passed = judges(family)[gate](row, tmp_path)
    assert passed == (row["expect"] == "pass"), f"{CASE_FILE}: {family}.{gate} {row}: the gate " \
                                                f"{'passed' if passed else 'failed'}, expected {row['expect']}"


#: the limits every library cell states in its cell.yaml (the gates' cases hold the code to
#: them; this holds the cells): block -> key -> the value (a cell may leave a key out: the
#: checker's default, the same value, applies). within_ns is each cell's own (its settle time).
STATED = {
    "overstress": {"max_static_ua": 1.0, "level_tolerance": 0.1},
    "input_current": {"max_ua": 1.0, "tolerance": 0.1},
    "dc_test": {"max_offset": 0.01, "max_offset_loaded": 0.05},
}


def test_every_cell_states_the_librarys_limits():
    seen = {b: 0 for b in STATED}
    for spec in cells.discover():
        for block, keys in STATED.items():
            cfg = spec.raw.get(block)
            if not isinstance(cfg, dict):
                continue
            seen[block] += 1
            for k, v in keys.items():
                if k in cfg:
                    assert float(cfg[k]) == v, f"{spec.folder / 'cell.yaml'}: {block}.{k} is {cfg[k]}, the library's " \
                                               f"limit is {v}"
    assert all(seen.values()), seen


#: the rate bench's conditions as the README and reports/receiver.md state them: the pad
#: driven 0-3.3 V through 50 ohm at every corner, edges a tenth of the period and at most
#: 100 ps, DIN loaded with 10 fF, with and without 1 pF at the pad
BENCH = {"swing": 3.3, "source_ohm": 50.0, "load_ff": 10.0, "edge_ps": 100.0, "pad_pf": [0.0, 1.0]}


@pytest.mark.parametrize("period_ns,edge_ps", [(0.5, 50.0), (0.999, 99.9), (1.0, 100.0), (1.001, 100.0),
                                                (4.0, 100.0)])
def test_every_rate_bench_runs_under_the_stated_conditions(period_ns, edge_ps, tmp_path):
    """Every cell with a bench: its settings and the deck the bench writes: the edge a tenth
    of the period up to 1 ns, then 100 ps (the limit at 1 ns from both sides)."""
    import re
    from scarpshift.char import rxbench
    from scarpshift.sim.corners import corner
    benched = [s for s in cells.discover() if s.raw.get("bench")]
    assert benched
    net = tmp_path / "cell.spice"
    for spec in benched:
        cfg = rxbench.bench_cfg(spec)
        assert {k: cfg[k] for k in BENCH} == BENCH, f"{spec.folder / 'cell.yaml'}: bench conditions {cfg}"
        net.write_text(f".subckt {spec.name} PAD DIN VDD VDD2 VSS\n.ends\n")
        for cn in ("tt", "ss", "ff"):
            deck = rxbench._deck(spec, net, corner(cn), period_ns * 1e-9, 6, cfg, 2.4, 0.0, ["v(PAD)"])
            m = re.search(r"^VP PADS 0 PULSE\(0 (\S+) \S+ (\S+) (\S+) ", deck, re.M)
            assert m and float(m.group(1)) == 3.3, deck
            assert math.isclose(float(m.group(2)), edge_ps * 1e-12, rel_tol=1e-3), (spec.name, period_ns, m.group(2))
            assert float(m.group(3)) == float(m.group(2))
            rs = re.search(r"^RS PADS PAD (\S+)$", deck, re.M)
            cl = re.search(r"^CL DIN 0 (\S+)$", deck, re.M)
            assert rs and float(rs.group(1)) == 50.0, deck
            assert cl and math.isclose(float(cl.group(1)), 10e-15, rel_tol=1e-9), deck
