"""Issue 30, shared case c-slowedge: the pad cells' receive-high with a slow pad edge, run
through the overstress checker on the Magic-extracted cells, must end with G2 at VDD2, every
thin-oxide device at or below 1.2 V and no static current above the cells' own limit: at
the case's 100 ns edge, at every rise time it also names (0.1 ns to 1 us), and with the pad
pulled up through 10 kOhm onto 10 pF (an open-drain line)."""
import copy
import re
from pathlib import Path

import pytest
import yaml

from scarpshift import cells
from scarpshift.char import overstress
from scarpshift.sim.corners import corner

from scarpshift.flow import BUILD, paths, workers

SHARED = cells.repo_root().parent / "shared" / "cases" / "c-slowedge" / "case.yaml"
FIXTURE = Path(__file__).parent / "fixtures" / "c-slowedge" / "case.yaml"
CASE_FILE = SHARED if SHARED.is_file() else FIXTURE
CASE = yaml.safe_load(CASE_FILE.read_text())


def _rises() -> list[float]:
    extra = [float(x) * (1e3 if u == "us" else 1) for x, u in
             re.findall(r"([\d.]+)\s*(ns|us)", CASE["also_must_pass"].replace(" and ", ", "))]
    return [float(CASE["stimulus"]["pad_rise_ns"])] + extra


def _expect() -> dict:
    return dict(CASE["expect"]["levels"])


def _cfg(name: str, edge_ns: float, open_drain: bool = False) -> dict:
    spec = cells.load(name)
    cfg = copy.deepcopy(overstress._cfg(spec))
    # the case's limits are the cells' own (not set here, checked)
    assert float(cfg["max_static_ua"]) == CASE["expect"]["static_current_max_uA"]
    assert overstress.limits()["lv"] == CASE["expect"]["every_lv_device_max_V"]
    loads = {pin: float(re.match(r"([\d.]+)", v).group(1)) for pin, v in CASE["stimulus"]["loads"].items()}
    hold_ns = float(CASE["stimulus"]["hold_after_edge_us"]) * 1e3
    held = {p: [int(v)] for p, v in (CASE["cells"][name] or {}).get("hold_inputs", {}).items()}
    if open_drain:   # the pad pulled up through 10 kOhm onto 10 pF: the RC makes the edge
        cfg["source_ohm"] = 10000.0
        loads["PAD"] = 10000.0
        # the pad's own edge is the RC (100 ns): the levels are judged ten time constants on
        # (and at DC, as always), not 5 ns after the source's 100 ps step
        cfg["within_ns"] = 10 * cfg["source_ohm"] * loads["PAD"] * 1e-15 * 1e9
        mode = {"PAD": [0, 1], **held, "edge_ps": 100, "step_ns": 1, "hold_ns": hold_ns, "expect": _expect()}
    else:            # 0 V until the step, then a linear ramp through 50 ohm
        assert float(cfg["source_ohm"]) == 50.0
        mode = {"PAD": [0, 1], **held, "edge_ps": edge_ns * 1e3, "step_ns": edge_ns + 1, "hold_ns": hold_ns,
                "expect": _expect()}
    cfg["loads_ff"] = loads
    cfg["modes"] = {"slow_edge": mode}
    return cfg


JOBS = [(n, cn, r) for n in CASE["cells"] for cn in CASE["corners"] for r in _rises()]
OPEN_DRAIN = [(n, c) for n in CASE["cells"] for c in CASE["corners"]]


@pytest.fixture(scope="module")
def runs(results):
    """Every rise time and the open-drain pull-up, per cell and corner, side by side (one
    ngspice per job, as many as this process has cores)."""
    from concurrent.futures import ThreadPoolExecutor
    for n in CASE["cells"]:
        assert results[n].ok, f"{n}: not built clean"

    def one(job):
        name, cn, rise, od = job
        tag = f"{cn}_od" if od else f"{cn}_{rise:g}"
        return job, overstress.run_mode(cells.load(name), paths(name)["pex"], BUILD / "test_slow_edge" / name / tag,
                                        "slow_edge", corner(cn), _cfg(name, rise, open_drain=od))
    jobs = [(n, c, r, False) for n, c, r in JOBS] + [(n, c, 0.1, True) for n, c in OPEN_DRAIN]
    with ThreadPoolExecutor(max_workers=workers()) as ex:
        return dict(ex.map(one, jobs))


def test_the_case_is_read_as_written():
    assert CASE["stimulus"]["pad_rise_ns"] == 100 and 100.0 in _rises() and 1000.0 in _rises()
    assert sorted(_rises()) == [0.1, 1.0, 10.0, 30.0, 100.0, 1000.0]
    assert CASE["expect"]["verdict"] == "PASS" and CASE["open_drain"]["expect"]["verdict"] == "PASS"


@pytest.mark.parametrize("name, cn, rise", JOBS, ids=[f"{n}-{c}-{r:g}ns" for n, c, r in JOBS])
def test_slow_pad_edge(runs, name, cn, rise):
    r = runs[(name, cn, rise, False)]
    assert r.ok, r.failures[:6]


@pytest.mark.parametrize("name, cn", OPEN_DRAIN)
def test_open_drain_pull_up(runs, name, cn):
    r = runs[(name, cn, 0.1, True)]
    assert r.ok, r.failures[:6]


def test_the_receiver_with_mna_back_fails(results, tmp_path):
    """The damaged copy: the weak MNA (G2 to VDD, gate G2B) the receivers had before issue 30,
    put back into the extracted receiver, must fail the case's 100 ns edge at tt (the second
    DC state with the pad high), while the same run without it passes (test_slow_pad_edge)."""
    name = "scarp_rxtol3"
    assert results[name].ok
    text = paths(name)["pex"].read_text()
    i = text.lower().rindex(".ends")
    net = tmp_path / f"{name}.spice"
    net.write_text(text[:i] + "XMNA G2 G2B VDD VSS sg13_lv_nmos w=0.5u l=1u\n" + text[i:])
    r = overstress.run_mode(cells.load(name), net, tmp_path / "w", "slow_edge", corner("tt"), _cfg(name, 100.0))
    assert not r.ok
    assert any("G2" in f and "V > 1.2 V" in f for f in r.failures), r.failures[:6]
    assert any(f.startswith("static current: VDD2") for f in r.failures), r.failures[:6]
