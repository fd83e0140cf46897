"""Level 5: the transceiver's stress margin and drive, and the receiver's margin, on their
Magic-extracted netlists (the build `make all` made)."""
import pytest

from scarpshift import cells
from scarpshift.char import margin, txbench
from scarpshift.flow import BUILD, paths
from scarpshift.sim.corners import corner

MARGIN_CELLS = [c.name for c in cells.discover() if c.name in ("scarp_rxtol3", "scarp_trxtol3")]


@pytest.mark.parametrize("name", MARGIN_CELLS)
def test_pad_high_level_margin(results, name):
    """Every device within 1.2 V at DC at the corner's own pad swing (tt, ss); at ff within
    that corner's VDD. The sweep's answer is in reports/stress_margin.md."""
    assert results[name].ok, results[name].error or results[name].lvs
    res = {m.corner: m for m in margin.run(cells.load(name), paths(name)["pex"], BUILD / "test_margin" / name)}
    for cn in ("tt", "ss"):
        m = res[cn]
        assert m.vmax is not None and m.vmax >= m.pad_swing, m
    assert res["ff"].vmax_vdd is not None and res["ff"].vmax_vdd >= res["ff"].pad_swing, res["ff"]


def test_transceiver_drives_4ma_at_tt(results):
    name = "scarp_trxtol3"
    assert results[name].ok, results[name].error or results[name].lvs
    c = corner("tt")
    sink, source = txbench.drive(cells.load(name), paths(name)["pex"], BUILD / "test_drive" / name, c, 2 * c.vdd)
    assert sink >= 4e-3 and source >= 4e-3, (sink, source)
