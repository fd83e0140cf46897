"""Issue 35, shared case c-rate: the receiver bench judges a device's time above its limit
as the time any of its |Vgs|, |Vgd|, |Vds| is above it (char/rxbench.py ``stress_fault``),
not each voltage alone: a pMOS whose source and drain swap with the current has its gate
stress at one end, then at the other, and the oxide sees both.

The case's planted waveform (node voltages over one half period, described in words) is
read, sampled and judged with the bench's own ``half_period_ok``, as a high and as a low half
period (DIN and G2 at their targets, so only the protection condition can fail); then the
built receiver is benched at the rate the case measured (``measured_at_*``), which the
README once reported and which the union rule fails. The gate's limits (20 % exactly,
overlaps counted once, each pair and all three quantities) are the rows of
``tests/cases/gates/rate.yaml`` ``rx_stress_union``."""
from __future__ import annotations

import re
from pathlib import Path

import numpy as np
import pytest
import yaml

from scarpshift import cells
from scarpshift.char import overstress, rxbench
from scarpshift.char.overstress import Dev
from scarpshift.flow import BUILD, paths

SHARED = cells.repo_root().parent / "shared" / "cases" / "c-rate" / "rate.yaml"
FIXTURE = Path(__file__).parent / "fixtures" / "c-rate" / "rate.yaml"
CASE = yaml.safe_load((SHARED if SHARED.is_file() else FIXTURE).read_text())
STEP = 1e-13          # s: 0.1 ps samples (5000 per 0.5 ns half period)

_NUM = r"(-?[\d.]+)"
_SEG = [(re.compile(rf"{_NUM} V throughout$"), "all"),
        (re.compile(rf"{_NUM} V from {_NUM} to {_NUM} ns$"), "span"),
        (re.compile(rf"{_NUM} V until {_NUM} ns$"), "until"),
        (re.compile(rf"{_NUM} V after$"), "after")]


def levels(text: str, t: np.ndarray) -> np.ndarray:
    """A node's voltage at times ``t`` (ns from the start of the half period) from its words:
    comma-separated pieces "X V throughout", "X V until a ns", "X V from a to b ns", "X V after"
    (after the previous piece), in time order, leaving no gap."""
    out = np.full(t.shape, np.nan)
    end = 0.0
    for piece in (p.strip() for p in text.split(",")):
        for rx, kind in _SEG:
            m = rx.match(piece)
            if m:
                break
        else:
            raise ValueError(f"{FIXTURE.name}: node level {piece!r}: use 'X V throughout', 'X V until a ns', "
                             "'X V from a to b ns' or 'X V after'")
        x = [float(g) for g in m.groups()]
        a, b = {"all": (0.0, np.inf), "after": (end, np.inf), "until": (end, x[-1]), "span": tuple(x[1:])}[kind]
        if abs(a - end) > 1e-12:
            raise ValueError(f"{FIXTURE.name}: node level {text!r}: a gap before {piece!r}")
        out[(t >= a - 1e-12) & (t < b - 1e-12)] = x[0]
        end = b
    if np.isnan(out).any():
        raise ValueError(f"{FIXTURE.name}: node level {text!r} leaves part of the half period undefined")
    return out


def _planted(high: bool):
    """(t, v, stack, period, vdd, vdd2) with the case's half period as judged half period 0 (high
    or low) of a run: its nodes as written, DIN and G2 at their targets for that half."""
    pw = CASE["planted_waveform"]
    half = pw["half_period_ns"] * 1e-9
    period = 2 * half
    vdd, vdd2 = 1.2, 2.4
    t0 = 0.5 * period + (0 if high else half)
    n = round(half / STEP)
    t = t0 + np.arange(n + 1) * STEP
    local_ns = (t - t0) * 1e9
    v = {node: levels(str(text), local_ns) for node, text in pw["nodes"].items()}
    v["DIN"] = np.full(t.shape, vdd if high else 0.0)
    v["G2"] = np.full(t.shape, vdd2 if high else vdd)
    d = pw["device"]   # its model does not enter the judgement (the limit is passed in)
    dev = Dev(d["name"], "sg13_lv_pmos", d["d"], d["g"], d["s"], d["s"])
    return t, v, [dev], period, vdd, vdd2


@pytest.mark.parametrize("high", [True, False], ids=["high_half", "low_half"])
def test_the_case_waveform_fails_the_bench(high):
    """|Vgd| 1.3 V for 12 % and |Vgs| 1.3 V for 12 % of the half period at different times
    (|Vds| is 1.3 V in both turns): the device is above 1.2 V for 24 %: the half period
    fails, naming each quantity's share and the union's."""
    t, v, stack, period, vdd, vdd2 = _planted(high)
    why = rxbench.half_period_ok(t, v, stack, 0, high, period, vdd, vdd2, 0.0, overstress.limits()["lv"])
    want = CASE["planted_waveform"]["expect"]
    assert (why == "") == (want == "pass"), why
    d = stack[0]
    assert why == f"stress {d.name}({d.d},{d.g},{d.s}) vgs 12.0 %, vgd 12.0 %, vds 24.0 %: any 24.0 %", why


def test_each_voltage_alone_of_the_case_passes():
    """The case's two turns one at a time (the other end held at the gate's 1.2 V): 12 % each,
    under the 20 %: the fault is the sum, not either turn."""
    pw = CASE["planted_waveform"]
    for keep in ("A", "B"):
        t, v, stack, period, vdd, vdd2 = _planted(True)
        other = next(n for n in ("A", "B") if n != keep)
        v[other] = v[pw["device"]["g"]].copy()
        assert rxbench.half_period_ok(t, v, stack, 0, True, period, vdd, vdd2, 0.0,
                                      overstress.limits()["lv"]) == ""


def test_the_level_words_are_read_or_refused():
    t = np.arange(0, 0.5, 0.001)
    x = levels("1 V until 0.1 ns, 2 V from 0.1 to 0.2 ns, 3 V after", t)
    assert x[50] == 1 and x[150] == 2 and x[450] == 3
    assert (levels("1.2 V throughout", t) == 1.2).all()
    with pytest.raises(ValueError, match="a gap"):
        levels("1 V until 0.1 ns, 2 V from 0.2 to 0.3 ns, 3 V after", t)
    with pytest.raises(ValueError, match="undefined"):
        levels("2 V from 0.0 to 0.2 ns", t)
    with pytest.raises(ValueError, match="use 'X V throughout'"):
        levels("about 2 V", t)


def test_the_built_receiver_fails_at_the_rate_the_case_measured(results):
    """The case's cell at its corner, benched by `scarp bench`'s own deck at the rate the README
    reported before (1.05 GHz tt): a device of the blocking stack is above the limit for more
    than 20 % of a half period (fixed-latency reading, as `expect: rate` faults are judged)."""
    m = next(v for k, v in CASE.items() if k.startswith("measured_at"))
    name, cn = m["cell"], m["corner"]
    assert results[name].ok, results[name].error or results[name].lvs
    rate = max(float(k.split()[0]) for k in m["shares_low_half"])
    why = rxbench.verdict_at(cells.load(name), paths(name)["pex"], BUILD / "test_rate_union" / name, cn, rate * 1e9)
    assert why.startswith("stress ") and " any " in why, why
