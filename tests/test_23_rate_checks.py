"""The receiver's at-speed checks, proven on synthetic waveforms (no simulator): the
stress-time measure and each of the benchmark's three half-period conditions must fail
on a known-bad input and pass on a good one."""
import numpy as np

from scarpshift.char import overstress, rxbench
from scarpshift.char.overstress import Dev

T = 2e-9          # period
VDD, VDD2, LIM = 1.2, 2.4, 1.2


def _waves(n=7, din_ok=True, g2_ok=True, stress_ps=0.0):
    """PAD rises at (k + 1/2) T. DIN follows 50 ps later, G2 follows the pad, node N2
    sits 1.2 V below the pad, and optionally MN2's Vds is 1.5 V for stress_ps after each edge."""
    t = np.arange(0, (n + 0.5) * T, 1e-12)
    ph = ((t - T / 2) % T) < T / 2
    ph[t < T / 2] = False
    pad = np.where(ph, 3.3, 0.0)
    din = np.where(((t - T / 2 - 50e-12) % T) < T / 2, VDD, 0.0) if din_ok else np.full_like(t, 0.6)
    g2 = np.where(ph, VDD2 if g2_ok else 1.8, VDD)
    n2 = np.where(ph, 2.1, 0.0)
    since = (t - T / 2) % (T / 2)
    n2 = np.where(ph & (since < stress_ps * 1e-12), 1.8, n2)   # pad 3.3 - 1.8 = 1.5 V across MN2
    return t, {"PAD": pad, "DIN": din, "G2": g2, "N2": n2}


MN2 = [Dev("MN2", "sg13_lv_nmos", "PAD", "G2", "N2", "VSS")]


def _judge(t, v, k=4, high=True):
    return rxbench.half_period_ok(t, v, MN2, k, high, T, VDD, VDD2, 60e-12, LIM)


def test_a_good_half_period_passes():
    t, v = _waves()
    assert _judge(t, v, high=True) == ""
    assert _judge(t, v, high=False) == ""


def test_din_that_never_swings_fails():
    t, v = _waves(din_ok=False)
    assert _judge(t, v) == "DIN swing"


def test_g2_off_its_target_fails():
    t, v = _waves(g2_ok=False)
    assert _judge(t, v) == "G2 target"


def test_stack_stress_over_a_fifth_of_the_half_period_fails():
    t, v = _waves(stress_ps=300)       # 30 % of the 1 ns half period
    assert _judge(t, v).startswith("stress MN2(PAD,G2,N2) vds 30.0 %")
    t, v = _waves(stress_ps=100)       # 10 %: allowed
    assert _judge(t, v) == ""


def test_stress_time_measures_the_time_above_the_limit_after_each_edge():
    t = np.arange(0, 10e-9, 1e-12)
    v = np.full_like(t, 1.0)
    v[(t >= 2e-9) & (t < 2.3e-9)] = 1.5      # 300 ps after the edge at 2 ns
    v[(t >= 6e-9) & (t < 6.1e-9)] = 1.5      # 100 ps after the edge at 6 ns
    st = overstress.stress_times(t, v, LIM, [0.0, 2e-9, 6e-9], 10e-9)
    assert abs(st - 300e-12) < 2e-12
    assert overstress.stress_times(t, np.full_like(t, 1.2004), LIM, [0.0], 10e-9) == 0.0   # 1.200 at 1 mV
    assert overstress.stress_times(t, np.full_like(t, 1.2006), LIM, [0.0], 10e-9) > 9.9e-9


def test_fmax_bisection_finds_the_threshold():
    f, why = rxbench.fmax(lambda f: "" if f <= 1.3e9 else "DIN swing", steps=12)
    assert 1.25e9 < f <= 1.3e9 and why == "DIN swing"
    f, why = rxbench.fmax(lambda f: "G2 target")
    assert f == 0.0 and why == "G2 target"
