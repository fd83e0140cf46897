"""Issue 31: every entry type of the tt Liberty (delay, transition, internal power per rail,
input capacitance, leakage per state, timing sense) against an independent simulation
(verify/libcheck: its own deck writer and measurement, everything read from the Liberty),
at every arc's table corners and middle; damaged copies (a factor of 2, a swapped edge or
sense, the fast corner's tables taken for the typical's) must fail; and the shared case
c-liberty: the Liberty values it names, wrong in the library it was taken from, must fail
the re-check, and the library now must pass at its points."""
import re
from pathlib import Path

import pytest
import yaml

from scarpshift import cells
from scarpshift.char.lib import check
from scarpshift.verify import libcheck

LIB = cells.repo_root() / "lib"
TT = LIB / "scarp_tt.lib"
SHARED = cells.repo_root().parent / "shared" / "cases" / "c-liberty" / "points.yaml"
FIXTURE = Path(__file__).parent / "fixtures" / "c-liberty" / "points.yaml"
CASE_FILE = SHARED if SHARED.is_file() else FIXTURE
CASE = yaml.safe_load(CASE_FILE.read_text())


@pytest.fixture(scope="module")
def rows():
    return libcheck.run(libcheck.plan(TT))


#: the entries the README names as short of the re-check (cell, arc, entry, where, slew, load)
#: -> the band their error was measured in; every other entry must pass
SHORT = {
    # a VDD energy of 12 fJ beside 2.6 pJ from VDD2, at the middle: 12.8 against 11.5 fJ (a
    # tail of pA that settles over hundreds of ns moves it by 0.4 fJ a doubling of the window)
    ("scarp_trxtol3", "A->PAD", "internal_power VDD rise", "middle", 0.2394, 0.03894): (0.10, 0.15),
    # falls from 0.25 pJ at a 0.174 ns pad edge to -0.012 pJ at 0.329 ns: a table of the kit's
    # indices interpolates 14 % high between
    ("scarp_trxtol3", "PAD->DIN", "internal_power VDD fall", "middle", 0.2394, 0.03894): (0.10, 0.20),
}


def _short_key(r):
    return (r.cell, r.arc, r.entry, r.where, round(r.slew, 4), round(r.load, 5))


def test_every_entry_agrees_but_the_ones_the_readme_names(rows):
    bad = {_short_key(r): r for r in rows if not r.ok}
    others = [r.line() for k, r in bad.items() if k not in SHORT]
    assert not others, "\n".join(others)
    readme = (cells.repo_root() / "README.md").read_text()
    for k, (lo, hi) in SHORT.items():
        assert k in bad, f"{k} now passes: take it out of SHORT and the README"
        assert lo <= bad[k].error <= hi, bad[k].line()
        assert f"`{k[0]}` {k[1]} {k[2].replace('internal_power ', '')}" in readme, k


def test_every_entry_type_every_cell_and_point_is_covered(rows):
    lib = libcheck.read_lib(TT)
    timed = {n for n, c in lib.cells.items() if any(p.get_groups("timing") for p in c.get_groups("pin"))}
    assert timed and timed <= {r.cell for r in rows if r.kind == "time"}
    kinds = {"capacitance" if "capacitance" in r.entry else r.entry.split()[0] for r in rows}
    assert {"cell_rise", "cell_fall", "rise_transition", "fall_transition", "internal_power", "capacitance",
            "leakage", "max_transition"} <= kinds, kinds
    assert {"middle", "corner", "leakage", "limit"} <= {r.where for r in rows}
    # every output with design limits: its max_transition at the point that sets it
    limited = {(n, str(p.args[0]).strip('"')) for n, c in lib.cells.items() for p in c.get_groups("pin")
               if p.get("max_transition") is not None and p.get_groups("timing")}
    assert limited == {(r.cell, r.entry.split()[1]) for r in rows if r.where == "limit"}
    assert any("enable" in r.arc for r in rows) and any("disable" in r.arc for r in rows)
    per = {}                 # each arc: its table's 4 corners and its middle
    for r in rows:
        if r.kind == "time" and r.where in ("middle", "corner"):
            per.setdefault((r.cell, r.arc), set()).add((r.where, r.slew, r.load))
    assert per and all(len(v) == 5 for v in per.values()), per


def _in_cell(text: str, cell: str, edit) -> str:
    """The Liberty text with one cell's group replaced by edit(group text)."""
    start, end = check.cell_span(text, cell)
    return text[:start] + edit(text[start:end]) + text[end:]


def _scale(text: str, cell: str, group: str, factor: float, pg: str | None = None) -> str:
    """Every table `group` (cell_rise, rise_power, ...) of one cell scaled (of one
    related_pg_pin's internal_power groups when pg is given)."""
    def fix(m):
        if pg and f"related_pg_pin : {pg};" not in m.group(0):
            return m.group(0)
        return re.sub(rf"({group} \(\w+\) \{{.*?values \()(.*?)(\);)",
                      lambda v: v.group(1) + re.sub(r"-?[\d.]+(?:e-?\d+)?", lambda x: f"{float(x.group(0)) * factor:.6g}",
                                                    v.group(2)) + v.group(3), m.group(0), flags=re.S)
    block = r"(?:internal_power \(\) \{.*?\n      \}|timing \(\) \{.*?\n      \})"
    return _in_cell(text, cell, lambda body: re.sub(block, fix, body, flags=re.S))


def _swap(text: str, cell: str, a: str, b: str) -> str:
    return _in_cell(text, cell, lambda body: body.replace(f"{a} (", "@@A@@ (").replace(f"{b} (", f"{a} (")
                    .replace("@@A@@ (", f"{b} ("))


def _attr(text: str, cell: str, pattern: str, repl) -> str:
    def edit(body):
        body, n = re.subn(pattern, repl, body)
        assert n, pattern
        return body
    return _in_cell(text, cell, edit)


def _max_transition(text: str, cell: str, pin: str, factor: float) -> str:
    return _attr(text, cell, rf"(?s)(pin \({pin}\) \{{(?:(?!\n    \}}).)*?max_transition : )([\d.e-]+)",
                 lambda m: f"{m.group(1)}{factor * float(m.group(2)):.6g}")


def _other_corner(text: str, cell: str, corner: str) -> str:
    other = (LIB / f"scarp_{corner}.lib").read_text()
    return _in_cell(text, cell, lambda _: other[slice(*check.cell_span(other, cell))])


DAMAGES = {
    "inv_1 delays x2": lambda t: _scale(_scale(t, "scarp_inv_1", "cell_rise", 2), "scarp_inv_1", "cell_fall", 2),
    "inv_1 delays x0.5": lambda t: _scale(_scale(t, "scarp_inv_1", "cell_rise", 0.5), "scarp_inv_1", "cell_fall", 0.5),
    "nand2_1 transitions x2": lambda t: _scale(t, "scarp_nand2_1", "fall_transition", 2),
    "lsup_hv_1 VDDH power x0.5": lambda t: _scale(t, "scarp_lsup_hv_1", "rise_power", 0.5, "VDDH"),
    "lsen_hv_1 VDDH power sign": lambda t: _scale(t, "scarp_lsen_hv_1", "fall_power", -1, "VDDH"),
    "inv_4 rise/fall delay swapped": lambda t: _swap(t, "scarp_inv_4", "cell_rise", "cell_fall"),
    "lsup_hv_1 rise/fall transition swapped": lambda t: _swap(t, "scarp_lsup_hv_1", "rise_transition", "fall_transition"),
    "isolo_1 rise/fall power swapped": lambda t: _swap(t, "scarp_isolo_1", "rise_power", "fall_power"),
    "buf_1 sense swapped": lambda t: _attr(t, "scarp_buf_1", r"timing_sense : positive_unate", "timing_sense : negative_unate"),
    "lsen_hv_1 ff tables in tt (min for typical)": lambda t: _other_corner(t, "scarp_lsen_hv_1", "ff"),
    "nor2_1 ss tables in tt (max for typical)": lambda t: _other_corner(t, "scarp_nor2_1", "ss"),
    "trxtol3 enable delay x2": lambda t: _scale(t, "scarp_trxtol3", "cell_rise", 2),
    "inv_2 capacitance x2": lambda t: _attr(t, "scarp_inv_2", r"rise_capacitance : ([\d.e-]+)",
                                            lambda m: f"rise_capacitance : {2 * float(m.group(1)):.6g}"),
    "lsup_hv_1 X max_transition x0.5": lambda t: _max_transition(t, "scarp_lsup_hv_1", "X", 0.5),
    "lsbias Z max_transition x0.5": lambda t: _max_transition(t, "scarp_lsbias", "Z", 0.5),
    "lsbias leakage x2": lambda t: _attr(t, "scarp_lsbias", r"value : ([\d.e-]+);\n      when : \"A\"",
                                         lambda m: f"value : {2 * float(m.group(1)):.6g};\n      when : \"A\""),
}


@pytest.mark.parametrize("damage", sorted(DAMAGES))
def test_a_damaged_copy_fails(rows, damage, tmp_path):
    text = TT.read_text()
    bad = tmp_path / "scarp_tt.lib"
    bad.write_text(DAMAGES[damage](text))
    assert bad.read_text() != text
    base = {_short_key(r) for r in libcheck.restate(rows, TT) if not r.ok}
    assert base <= set(SHORT)
    new = [r for r in libcheck.restate(rows, bad) if not r.ok and _short_key(r) not in base]
    assert new, damage


def test_tolerance_and_floors_are_judged_at_their_limits():
    def ok(liberty, sim, kind="time"):
        return libcheck.Row("c", "A->Y", "middle", 0.1, 0.01, "cell_rise", liberty, sim, kind).ok
    assert libcheck.TOLERANCE == 0.10
    assert ok(11.0, 10.0) and ok(9.0, 10.0)                  # 10 %: at the limit, both sides
    assert not ok(11.001, 10.0) and not ok(8.999, 10.0)      # just past it
    for kind, f in libcheck.FLOORS.items():                  # an entry near zero: the floor
        assert ok(f, 0.0, kind) and ok(-f, 0.0, kind)
        assert not ok(1.001 * f, 0.0, kind) and not ok(-1.001 * f, 0.0, kind)
    assert libcheck.FLOORS == {"time": 1e-3, "energy": 1e-3, "cap": 1e-4, "leak": 1e-2}


def test_a_bound_is_judged_at_its_limit_on_one_side():
    """A max_transition the pin does not reach bounds the simulation: passed by 10 % of it it
    still holds, by more it fails; any distance below holds."""
    def ok(liberty, sim):
        return libcheck.Row("c", "A->Y", "limit", 2.5, 0.3, "max_transition Y (rise_transition)", liberty, sim,
                            "time", bound=True).ok
    # passed by 10 % of the simulation: sim - bound <= 0.1 sim, i.e. sim <= bound / 0.9
    assert ok(2.5, 2.7777) and ok(10.0, 11.111) and ok(2.5, 0.01) and ok(11.0, 10.0)
    assert not ok(2.5, 2.7779) and not ok(10.0, 11.112)


def _key(p: dict) -> str:
    e = p["entry"].split()
    if e[0] == "internal_power":          # "internal_power rise_power VDDH" -> ours
        return f"internal_power {e[2]} {e[1].split('_')[0]}"
    return e[0]


@pytest.fixture(scope="module")
def case_rows():
    pts = CASE["points"] + [p for p in CASE.get("agree_within_tolerance_for_reference", [])]
    return libcheck.run(libcheck.plan(TT, points=pts))


def _find(rows, p, entry):
    hit = [r for r in rows if r.cell == p["cell"] and r.arc == p["arc"] and r.entry == entry
           and abs(r.slew - p["slew"]) < 1e-4 * p["slew"] and abs(r.load - p["load"]) <= 1e-4 * p["load"]]
    assert len(hit) == 1, (p, entry, hit)
    return hit[0]


def test_case_points_pass_now(case_rows):
    for p in CASE["points"]:
        r = _find(case_rows, p, _key(p))
        assert r.ok, r.line()
    assert all(r.ok for r in case_rows), [r.line() for r in case_rows if not r.ok]


def _changed_since_case(cell: str) -> bool:
    """The cell's sources differ from those of the commit the case names (its cells were
    extracted from that commit)."""
    import subprocess
    commit = re.search(r"main ([0-9a-f]{7,40})", CASE_FILE.read_text()).group(1)
    r = subprocess.run(["git", "diff", "--quiet", commit, "HEAD", "--", f"cells/{cell}"],
                       cwd=cells.repo_root(), capture_output=True)
    assert r.returncode in (0, 1), r.stderr.decode()
    return r.returncode == 1


def test_case_liberty_values_are_caught(case_rows):
    """Each value the case took from the old library fails against our simulation, unless the
    cell has been re-laid since the case's commit and our simulation of it now agrees with
    that value (scarp_lsbias: VDD2 rise 0.351 pJ in the case's library, 0.350 simulated here
    on the re-placed cell, 0.288 in the case's simulation of the old one): the README says so."""
    readme = (cells.repo_root() / "README.md").read_text()
    for p in CASE["points"]:
        r = _find(case_rows, p, _key(p))
        old = libcheck.Row(r.cell, r.arc, "case", r.slew, r.load, r.entry, float(p["liberty"]), r.sim, r.kind)
        if old.ok:
            assert _changed_since_case(r.cell) and f"`{r.cell}` re-placed since" in readme, old.line()
        else:
            assert not old.ok, old.line()


def test_case_reference_points_agree_with_the_case_simulation(case_rows):
    """Where the case's own simulation agreed with the library, ours agrees with its."""
    for p in CASE["agree_within_tolerance_for_reference"]:
        if "entry" in p:
            r = _find(case_rows, p, _key(p))
            assert abs(r.sim - p["independent"]) <= 0.02 * abs(p["independent"]), (r.line(), p)
        for q in ("cell_rise", "cell_fall"):
            if q in p:
                r = _find(case_rows, p, q)
                assert abs(r.sim - p[q][1]) <= 0.02 * p[q][1], (r.line(), p)
