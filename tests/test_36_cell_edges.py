"""Layers whose spacing rule reaches across a cell edge keep half of it inside every edge,
so that any two cells abutted or mirrored about a shared rail keep the full rule.

ThickGateOx (TGO.e): the test die found two `scarp_lsup_hv_1` mirrored about a shared VSS
rail with 0.84 um between their ThickGateOx (rule 0.86); every cell is checked here."""
import klayout.db as kdb
import pytest

from scarpshift import flow, tech
from scarpshift.tech import rule

HALF_RULES = {"ThickGateOx": "TGO_e"}


def too_close(layout: kdb.Layout, cell: kdb.Cell, layer: str, rule_name: str) -> list[str]:
    """Edges of the cell's boundary that the layer comes nearer than half the rule."""
    li = layout.find_layer(*tech.layer(layer))
    if li is None:
        return []
    reg = kdb.Region(cell.begin_shapes_rec(li)).merged()
    if reg.is_empty():
        return []
    bnd = kdb.Region(cell.begin_shapes_rec(layout.find_layer(*tech.layer("prBoundary.boundary")))).bbox()
    half = int(round(rule(rule_name) / 2 / layout.dbu))
    b = reg.bbox()
    gaps = {"left": b.left - bnd.left, "bottom": b.bottom - bnd.bottom,
            "right": bnd.right - b.right, "top": bnd.top - b.top}
    return [f"{layer} {g * layout.dbu:g} um from the {side} edge (half of {rule_name}: "
            f"{half * layout.dbu:g})" for side, g in gaps.items() if g < half]


def built(results):
    """(name, layout, top cell) of every cell, each built clean."""
    for name, r in results.items():
        assert r.ok, f"{name}: not built clean ({r.error or r.drc_rules})"
        ly = kdb.Layout()
        ly.read(str(flow.paths(name)["gds"]))
        yield name, ly, ly.cell(name)


def test_every_cell_keeps_half_the_cross_edge_rules(results):
    bad = [f"{name}: {m}" for name, ly, c in built(results)
           for layer, rn in HALF_RULES.items() for m in too_close(ly, c, layer, rn)]
    assert not bad, "\n".join(bad)


def test_a_cell_too_close_to_its_edge_is_caught():
    ly = kdb.Layout()
    ly.dbu = tech.DBU
    c = ly.create_cell("x")
    c.shapes(ly.layer(*tech.layer("prBoundary.boundary"))).insert(kdb.DBox(0, 0, 5, 7.56))
    c.shapes(ly.layer(*tech.layer("ThickGateOx"))).insert(kdb.DBox(1, 0.42, 4, 7.0))
    assert too_close(ly, c, "ThickGateOx", "TGO_e") == \
        ["ThickGateOx 0.42 um from the bottom edge (half of TGO_e: 0.43)"]


# Wiring beyond a side edge: the LEF's OBS are clipped to the cell, so a router sees nothing
# there and may short to it. scarp_lsbias had an X2 Metal2 wire 0.29 um beyond its left edge
# (an unused column of its several-well rows); in the block the route to its pin A ran over it
# (block LVS: X2 shorted to A). Metal1 rails and the Metal5 strap bands run across the edges
# by design; every other routing layer stays inside.
SIDE_LAYERS = ("Metal2.drawing", "Metal3.drawing", "Metal4.drawing", "Via1.drawing", "Via2.drawing",
               "Via3.drawing")


def beyond_side_edges(layout: kdb.Layout, cell: kdb.Cell) -> list[str]:
    bnd = kdb.Region(cell.begin_shapes_rec(layout.find_layer(*tech.layer("prBoundary.boundary")))).bbox()
    out = []
    for layer in SIDE_LAYERS:
        li = layout.find_layer(*tech.layer(layer))
        if li is None:
            continue
        reg = kdb.Region(cell.begin_shapes_rec(li)).merged()
        if reg.is_empty():
            continue
        b = reg.bbox()
        for side, g in (("left", b.left - bnd.left), ("right", bnd.right - b.right)):
            if g < 0:
                out.append(f"{layer.split('.')[0]} {-g * layout.dbu:g} um beyond the {side} edge")
    return out


def test_no_wiring_beyond_a_side_edge(results):
    bad = [f"{name}: {m}" for name, ly, c in built(results) for m in beyond_side_edges(ly, c)]
    assert not bad, "\n".join(bad)


@pytest.mark.parametrize("x0, caught", [(-0.29, True), (-0.005, True), (0.0, False)])
def test_wiring_beyond_a_side_edge_is_caught(x0, caught):
    ly = kdb.Layout()
    ly.dbu = tech.DBU
    c = ly.create_cell("x")
    c.shapes(ly.layer(*tech.layer("prBoundary.boundary"))).insert(kdb.DBox(0, 0, 5, 7.56))
    c.shapes(ly.layer(*tech.layer("Metal2.drawing"))).insert(kdb.DBox(x0, 0.6, x0 + 0.26, 4.6))
    got = beyond_side_edges(ly, c)
    assert got == ([f"Metal2 {-x0:g} um beyond the left edge"] if caught else []), got
