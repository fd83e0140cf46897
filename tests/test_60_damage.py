"""CI proves what it catches: every damage class on every applicable built cell."""
import pytest

from scarpshift import cells
from scarpshift.flow import BUILD
from scarpshift.verify import damage

NAMES = [c.name for c in cells.discover()]


@pytest.fixture(scope="module")
def outcomes(results):
    # results: the cells are built and current (stamp) before they are damaged
    return damage.run_all(NAMES, BUILD / "gds", BUILD / "damage", BUILD / "reports" / "damage.md")


def test_every_applicable_damage_is_caught(outcomes):
    missed = [f"{o.cell}/{o.cls}: {o.detail}" for o in outcomes if o.status == "MISSED"]
    assert not missed, "\n".join(missed)


def test_every_cell_is_damaged_by_every_class(outcomes):
    for n in NAMES:
        got = {o.cls for o in outcomes if o.cell == n}
        assert set(damage.CLASSES) <= got, f"{n}: classes {set(damage.CLASSES) - got} not tried"


def test_not_applicable_has_a_reason_and_pending_is_never_caught(outcomes):
    for o in outcomes:
        if o.status in ("n/a", "pending"):
            assert o.detail, o
    md = (BUILD / "reports" / "damage.md").read_text()
    for cls in ("lef_pin", "lib_delay"):
        rows = [o for o in outcomes if o.cls == cls]
        if all(o.status == "pending" for o in rows):
            assert f"| {cls} | 0 | 0 | 0 | {len(rows)} |" in md


@pytest.mark.parametrize("cls", list(damage.CLASSES))
def test_each_layout_class_applies_somewhere(outcomes, cls):
    assert any(o.cls == cls and o.status == "caught" for o in outcomes), f"class {cls} caught nothing"


def test_symmetric_inputs_are_not_applicable(tmp_path):
    """Two parallel nMOS from A and B: swapping A and B is no damage (n/a), decided on the
    schematic; the asymmetric nand2 is applicable."""
    folder = tmp_path / "scarp_sym"
    folder.mkdir()
    (folder / "cell.yaml").write_text("family: tiles\npin_direction: {A: INPUT, B: INPUT, Y: OUTPUT}\n")
    (folder / "scarp_sym.cdl").write_text(
        ".SUBCKT scarp_sym A B Y VSS\nMN0 Y A VSS VSS sg13_lv_nmos w=1u l=0.13u\n"
        "MN1 Y B VSS VSS sg13_lv_nmos w=1u l=0.13u\n.ENDS\n")
    assert damage.asymmetric_pair(cells.load("scarp_sym", tmp_path)) is None
    assert damage.asymmetric_pair(cells.load("scarp_nand2_1")) == ("A", "B")


def test_a_deviceless_cells_ties_are_caught_by_its_lvs_step(outcomes):
    """Issue 33: the tap's ties, each cut alone, fail its LVS step (net check + tie check),
    the verdict `make all` reports; in cells with devices the tie check names each."""
    taps = [c.name for c in cells.discover() if c.raw.get("family") == "tap"]
    assert taps
    for n in taps:
        rows = [o for o in outcomes if o.cell == n and o.cls == "ties"]
        assert rows and all(o.status == "caught" and ": LVS " in o.detail for o in rows), rows
    dev = [o for o in outcomes if o.cls == "ties" and o.cell not in taps and o.status == "caught"]
    assert dev and all("tie check: " in o.detail for o in dev)
