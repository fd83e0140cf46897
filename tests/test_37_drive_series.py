"""Level 3: the drive series scarp_lsup_hv_1/_2/_4 (issue 12): each member at its load
(n x 10 fF) is no slower than scarp_lsup_hv_1 at 10 fF, both edges, tt and ss_cold, on the
extracted netlists (only the six runs the rule needs); and the rule itself fails a slower arc."""
import pytest

from scarpshift.char import hvbench
from scarpshift.char.delay import Arc


def test_series_is_there_and_loaded_by_drive():
    s = hvbench.series_cells()
    assert [n for n, _ in s][:1] == [1] and {2, 4} <= {n for n, _ in s}


def test_series_rule_holds(results, tmp_path):
    for _, name in hvbench.series_cells():
        assert results[name].ok, results[name].error or results[name].lvs
    ref, arcs, verdicts, loads = hvbench.run_series(tmp_path)
    assert loads == {name: n * 10.0 for n, name in hvbench.series_cells()}
    assert len(verdicts) == 2 * 2 * (len(loads) - 1)          # both edges, both corners
    bad = [f"{n} {c} {e}: {v * 1e9:.3f} ns > {r * 1e9:.3f} ns" for n, c, e, v, r, ok in verdicts if not ok]
    assert not bad, bad


def _arc(rise, fall):
    return Arc("tt", rise, fall, 0, 0, 0, 0)


def test_series_rule_fails_a_slower_arc():
    ref = {"tt": _arc(0.30e-9, 0.30e-9)}
    v = hvbench.series_verdicts(ref, {("x_2", "tt"): _arc(0.29e-9, 0.31e-9)})
    assert [(e, ok) for _, _, e, _, _, ok in v] == [("rise", True), ("fall", False)]
    v = hvbench.series_verdicts(ref, {("x_2", "tt"): _arc(0.30e-9, 0.30e-9)})   # equal is no slower
    assert all(ok for *_, ok in v)
