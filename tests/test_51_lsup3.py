"""Level 5: the thin-oxide up-shifter scarp_lsup3_lv: its supplies follow the library's Metal5
strap plan (checked geometrically, with known-bad layouts), and overstress reports name
extracted devices by their schematic names. DRC/LVS/netgen/logic run with every cell
(test_30), overstress in both output states and with ramped supplies in test_50."""
import klayout.db as kdb

from scarpshift import cells, tech
from scarpshift.char.devnames import schematic_names
from scarpshift.char.overstress import Dev
from scarpshift.layout.draw import new_layout
from scarpshift.verify import straps

NAME = "scarp_lsup3_lv"


def _cell():
    ly = new_layout()
    return ly, cells.load(NAME).generate(ly)


def test_both_strap_nets_on_the_plan_and_joined():
    ly, c = _cell()
    assert straps.check(ly, c) == []
    texts = sorted(s.text.string for s in c.shapes(ly.layer(*tech.layer("Metal5.text"))).each() if s.is_text())
    assert texts == ["VDD2", "VDD2", "VDDH", "VDDH"]


def test_strap_check_catches_an_unjoined_band():
    ly, c = _cell()
    band = tech.strap_plan()["VDDH"][1]
    li = ly.layer(*tech.layer("Via4"))
    cut = kdb.Region(kdb.Box(-10**7, round(band[0] / ly.dbu), 10**7, round(band[1] / ly.dbu)))
    keep = kdb.Region(c.shapes(li)) - cut
    c.shapes(li).clear()
    c.shapes(li).insert(keep)
    assert any("VDDH bands are not joined" in p for p in straps.check(ly, c))


def test_strap_check_catches_a_short_band_and_a_foreign_strap():
    ly, c = _cell()
    band = tech.strap_plan()["VDD2"][0]
    for lname in ("Metal5", "Metal5.pin"):
        li = ly.layer(*tech.layer(lname))
        r = kdb.Region(c.shapes(li)) - kdb.Region(kdb.Box(0, round(band[0] / ly.dbu), round(1.0 / ly.dbu),
                                                             round(band[1] / ly.dbu)))
        c.shapes(li).clear()
        c.shapes(li).insert(r)
    assert any("not covered by Metal5 pin" in p for p in straps.check(ly, c))
    # a cell without VDDH must keep the VDDH bands free: drop its labels, keep the metal
    ly, c = _cell()
    lt = ly.layer(*tech.layer("Metal5.text"))
    for s in list(c.shapes(lt).each()):
        if s.is_text() and s.text.string == "VDDH":
            c.shapes(lt).erase(s)
    assert any("does not use VDDH" in p for p in straps.check(ly, c))


def test_extracted_devices_get_schematic_names():
    spec = cells.load(NAME)
    devs = [Dev("X7", "sg13_lv_nmos", "X", "G3", "N2", "VSS"),        # MN3, source/drain either way
            Dev("X8", "sg13_lv_nmos", "N2", "G3", "X", "VSS"),
            Dev("X9", "sg13_lv_pmos", "X", "G3", "N2", "VDD"),        # no such pMOS: unnamed
            Dev("X10", "sg13_lv_nmos", "X", "VDD", "N2", "VSS")]      # wrong gate: unnamed
    names = schematic_names(spec.cdl, NAME, devs)
    assert names == {"X7": "MN3", "X8": "MN3", "X9": None, "X10": None}
