"""Level 3: the thick-oxide shifter generator refuses bad parameters with a clear error."""
import pytest

from scarpshift import cells
from scarpshift.layout.draw import new_layout


@pytest.mark.parametrize("key,value", [("wn", 5.0), ("wp", 0.1), ("wno", "big"), ("fingers", 2)])
def test_lsup_hv_rejects_bad_params(tmp_path, key, value):
    spec = cells.load("scarp_lsup_hv_1")
    spec.params = {**spec.params, key: value}
    with pytest.raises(cells.CellError, match=r"cell\.yaml: params\." + key):
        spec.generate(new_layout())


def test_lsup_hv_has_no_vdd_well_and_a_metal5_vddh_pin():
    import klayout.db as kdb
    from scarpshift import tech
    ly = new_layout()
    c = cells.load("scarp_lsup_hv_1").generate(ly)
    nw = kdb.Region(c.begin_shapes_rec(ly.layer(*tech.layer("NWell"))))
    assert nw.count() == 1                      # only the VDDH well
    texts = [s.text.string for s in c.shapes(ly.layer(*tech.layer("Metal5.text"))).each() if s.is_text()]
    assert texts == ["VDDH", "VDDH"]           # both bands of the strap plan
