"""Issue 33, shared case c-tap: a tie cut from its rail is a fault the cell's LVS step names.

The tie check (scarpshift.verify.netcheck.tie_faults) judges each tie through its own
contacts; run_lvs runs it for every cell, with the net check (no devices) or the kit's LVS.
Each case starts from a freshly generated GDS of the library cell, damages one tie and runs
the cell's LVS step as `make all` does (lvs.run_cell_lvs)."""
from __future__ import annotations

import re
from pathlib import Path

import klayout.db as kdb
import pytest
import yaml

from scarpshift import cells, tech
from scarpshift.layout.gds import save_top, write_gds
from scarpshift.verify import damage, lvs, netcheck
from scarpshift.verify.netlist import top_subckt

SHARED = cells.repo_root().parent / "shared" / "cases" / "c-tap" / "tap.yaml"
FIXTURE = Path(__file__).parent / "fixtures" / "c-tap" / "tap.yaml"
CASE = yaml.safe_load((SHARED if SHARED.is_file() else FIXTURE).read_text())
DEVICELESS = [s.name for s in cells.discover() if not top_subckt(s.cdl, s.name).devices]


def _built(name, tmp_path):
    spec = cells.load(name)
    return spec, write_gds(spec, tmp_path / f"{name}.gds")


def _edit(gds, name, out, fn):
    """A copy of the cell with fn(layout, flat top cell) applied."""
    ly, c = damage._load(gds, name)
    fn(ly, c)
    return save_top(ly, c, out)


def test_the_case_names_the_untied_nwell(tmp_path):
    """The case: every contact of the tie under the VDD rail (y named in the case) erased,
    Activ, implants, NWell and Metal1 kept: the cell's LVS step fails naming the well tie
    and the NWell, not joined to VDD."""
    name = CASE["cell"]
    y = float(re.search(r"y = ([0-9.]+) um", CASE["damage"]).group(1))
    spec, gds = _built(name, tmp_path)
    ties = damage.damage_ties(gds, name, tmp_path / "d")
    at = [t for t in ties if t[1].bbox().bottom * tech.DBU <= y <= t[1].bbox().top * tech.DBU]
    assert len(at) == 1 and at[0][0] == "well", (y, ties)
    _, _, bad, what = at[0]
    assert bad is not None, what
    r = lvs.run_cell_lvs(spec, bad, tmp_path / "lvs")
    assert not r.match, r.detail
    assert "well tie at" in r.detail and "joins no power pin (VDD)" in r.detail, r.detail
    assert "NWell at" in r.detail and "tied to no power pin" in r.detail, r.detail


@pytest.mark.parametrize("name", DEVICELESS)
def test_every_tie_of_a_deviceless_cell_cut_alone_is_named(name, tmp_path):
    """Each tie in turn (one substrate tie with the other rail's intact, too) loses its
    contacts: mismatch, naming that tie. The undamaged cell matches."""
    spec, gds = _built(name, tmp_path)
    assert lvs.run_cell_lvs(spec, gds, tmp_path / "ok").match
    ties = damage.damage_ties(gds, name, tmp_path / "d")
    if spec.raw.get("family") == "tap":
        assert sorted(t[0] for t in ties) == ["substrate", "substrate", "well"], ties
    for i, (kind, p, bad, what) in enumerate(ties):
        r = lvs.run_cell_lvs(spec, bad, tmp_path / str(i) / "lvs")
        b = p.bbox()
        assert not r.match and f"{kind} tie at ({b.left * tech.DBU:g}, {b.bottom * tech.DBU:g})" in r.detail, \
            (what, r.detail)
        assert r.detail.count(" tie at ") == 1, r.detail      # the other ties of the copy are intact


def test_one_contact_left_is_tied_none_is_not(tmp_path):
    """At the limit: a tie keeps one contact of its row: joined, the cell passes. Past it:
    that one removed too, it fails."""
    name = CASE["cell"]
    spec, gds = _built(name, tmp_path)
    for i, (kind, p, _, _) in enumerate(damage.damage_ties(gds, name, tmp_path / "d")):
        def keep(ly, c, n):
            li = ly.layer(*tech.layer("Cont"))
            hit = damage.tie_contacts(c, li, p)
            assert len(hit) >= 2, f"{kind} tie {i}: {len(hit)} contact(s)"
            for s in hit[n:]:
                c.shapes(li).erase(s)
        one = _edit(gds, name, tmp_path / f"one{i}" / f"{name}.gds", lambda ly, c: keep(ly, c, 1))
        none = _edit(gds, name, tmp_path / f"none{i}" / f"{name}.gds", lambda ly, c: keep(ly, c, 0))
        assert lvs.run_cell_lvs(spec, one, tmp_path / f"one{i}" / "lvs").match, kind
        assert not lvs.run_cell_lvs(spec, none, tmp_path / f"none{i}" / "lvs").match, kind


@pytest.mark.parametrize("layer, said", [("Activ", "NWell at"), ("NWell", "is no tie")])
def test_a_tap_without_its_well_tie_or_its_well_fails(layer, said, tmp_path):
    """The well tie's diffusion gone (nothing left to lose contacts), or the NWell gone
    (the N+ diffusion then ties no well): the well-tap rule names it."""
    name = CASE["cell"]
    spec, gds = _built(name, tmp_path)
    well = [t[1] for t in damage.damage_ties(gds, name, tmp_path / "w") if t[0] == "well"]

    def cut(ly, c):
        li = ly.layer(*tech.layer(layer))
        keep = kdb.Region(c.shapes(li)) - (kdb.Region(well) if layer == "Activ" else kdb.Region(c.shapes(li)))
        c.shapes(li).clear()
        c.shapes(li).insert(keep)
    bad = _edit(gds, name, tmp_path / "d" / f"{name}.gds", cut)
    r = lvs.run_cell_lvs(spec, bad, tmp_path / "lvs")
    assert not r.match and said in r.detail, r.detail


def test_a_fill_cell_needs_no_tie_but_a_tap_cell_does(tmp_path):
    """Fill (SPACER) is tapless by design: its NWell and substrate need no tie of its own. The
    same layout judged as a well tap fails on every region."""
    spec, gds = _built("scarp_fill_2", tmp_path)
    assert lvs.run_cell_lvs(spec, gds, tmp_path / "fill").match
    faults = netcheck.tie_faults(gds, spec.name, ["VDD", "VSS"], devices=False, welltap=True)
    assert sum("NWell at" in f for f in faults) == 1, faults
    assert sum("substrate region at" in f for f in faults) == 2, faults


def test_a_cell_with_devices_fails_lvs_on_one_cut_substrate_tie(tmp_path):
    """scarp_tiehi has a substrate tie under each VSS rail: with one tie's contacts gone the
    kit's LVS still matches (one substrate), the tie check does not."""
    spec, gds = _built("scarp_tiehi", tmp_path)
    ties = damage.damage_ties(gds, spec.name, tmp_path / "d")
    _, _, bad, what = next(t for t in ties if t[0] == "substrate" and t[1].bbox().bottom > 0)
    r = lvs.run_cell_lvs(spec, bad, tmp_path / "lvs")
    assert not r.match and r.method == "kit LVS", r
    assert "substrate tie at" in r.detail and "joins no ground pin (VSS)" in r.detail, r.detail
