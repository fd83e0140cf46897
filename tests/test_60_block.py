"""Level 6: the block. Our cells placed and routed among the kit's by OpenROAD-flow-scripts
(`scarp block`, make block); the merged GDS through the kit's DRC and LVS, OpenSTA at tt/ss."""
import os
from pathlib import Path
import pytest

from scarpshift import tech
from scarpshift.block import pnr


def test_missing_liberty_is_one_clear_error(tmp_path):
    with pytest.raises(pnr.BlockError, match=r"scarp_tt\.lib: no Liberty for corner tt"):
        pnr.lib_files(tmp_path)


def test_missing_gds_is_one_clear_error(tmp_path, monkeypatch):
    monkeypatch.setattr(pnr, "ROOT", tmp_path)
    (tmp_path / "lib").mkdir()
    (tmp_path / "lib" / "scarp_dh.lef").write_text(
        "".join(f"MACRO {c}\n" for c in pnr.row_cells()))
    monkeypatch.setenv("FLOW_HOME", os.environ.get("FLOW_HOME", "/nonexistent"))
    with pytest.raises(pnr.BlockError, match=r"(\.gds: missing; run `make gds`|FLOW_HOME)"):
        pnr.check_inputs(tmp_path)


def test_straps_tcl_is_the_strap_plan(tmp_path):
    text = pnr.write_straps_tcl(tmp_path / "s.tcl").read_text()
    for net, bands in tech.strap_plan().items():
        for y0, y1 in bands:
            assert f"{net} {y0:g} {y1:g}" in text
    assert f"scarp_dh_pitch {tech.row().dh:g}" in text


@pytest.fixture(scope="module")
def block():
    """The whole block flow (minutes), once: every row cell placed, DRC, LVS, sign-off STA."""
    if not os.environ.get("FLOW_HOME"):
        pytest.fail("FLOW_HOME is not set: the block needs OpenROAD-flow-scripts")
    lib = pnr.ROOT / "lib"
    missing = [c for c in ("tt", "ss", "ff") if not (lib / f"scarp_{c}.lib").is_file()]
    if missing:
        pytest.fail(f"{lib}: no Liberty for {', '.join(missing)}: the block needs the "
                    f"characterised library (make libchar liberty)")
    r = pnr.run_block()
    print(pnr.summary_table(r))
    return r


def test_block_routed_drc_lvs_sta(block):
    r = block
    assert r.missing == [], f"row cells not in the block: {r.missing}"
    assert r.area["dont_touch_ours"] == r.area["ours"]
    for tag, s in r.sta.items():
        assert s["wns"] is not None, f"no slack at {tag}: {s['log']}"
        assert s["worst_through"], f"no path through our cells at {tag}"
    assert r.drc["errors"] == 0, f"kit DRC: {r.drc['by_rule']} ({r.drc['report']})"
    assert r.lvs["match"], f"kit LVS: {r.lvs['detail']} ({r.lvs['db']})"
    # known-bad: the same GDS against a schematic with u_up1's A and X swapped must mismatch
    gds = pnr.orfs_dirs()["results"] / "6_final.gds"
    bad = pnr.corrupt_cdl(pnr.BUILD / f"{pnr.TOP}_lvs.cdl", "u_up1", pnr.BUILD / "known_bad.cdl")
    assert not pnr.lvs(gds, bad, pnr.BUILD / "lvs_known_bad")["match"]


def test_signoff_at_every_kit_corner(block):
    """Shared case c-signoff: at every corner of the kit's sign-off (its own and its
    alternative RC rules), with its uncertainty, derate and fanout limit applied, setup and hold
    are met, and a pin that breaks a slew, capacitance or fanout limit is there for a reason the
    STA itself shows (it goes when the three-state disable arcs are taken out) and is listed in
    the block report with it."""
    from scarpshift.block import signoff
    names = {(c.name, c.alternative) for c in signoff.corners()}
    assert {(s["corner"], s["alternative"]) for s in block.sta.values()} == names
    sdc = pnr.orfs_dirs()["results"] / "6_final.sdc"
    assert signoff.compare(signoff.kit(), signoff.parse_written(sdc.read_text())) == [], sdc
    report = (pnr.ROOT / "reports" / "block.md").read_text()
    for tag, s in block.sta.items():
        unexplained = [v for v in s["violators"] if v[:2] not in s["reasons"]]
        assert unexplained == [], f"{tag}: {unexplained} ({s['log']})"
        assert s["wns"] >= 0 and s["wns_hold"] >= 0, f"{tag}: setup {s['wns']} hold {s['wns_hold']} ({s['log']})"
        for chk, pin, lim, val in s["violators"]:
            assert f"- {tag}: max {chk} at {pin}: {val:g} against the limit {lim:g}: {pnr.RELEASED}" in report
    assert pnr.ok(block)


def test_violators_of_the_routed_block_are_read(block, tmp_path):
    """Known-bad: the routed block's final SDC with a slew, capacitance and fanout limit under
    what the block has must give violators of each kind, as many as OpenSTA counts."""
    from scarpshift.block import signoff
    d = pnr.orfs_dirs()
    c = next(c for c in signoff.corners() if not c.alternative and c.ours == "tt")
    sdc = tmp_path / "tight.sdc"
    sdc.write_text((d["results"] / "6_final.sdc").read_text()
                   + "\nset_max_transition 0.05 [current_design]\nset_max_capacitance 0.002 [current_design]\n"
                   "set_max_fanout 1 [current_design]\n")
    spef = pnr.BUILD / "rcx" / f"{c.rules.stem}.spef"
    s = pnr.sta(d, c, spef, block.libs, "known_bad", sdc=sdc)
    assert {v[0] for v in s["violators"]} == {"slew", "capacitance", "fanout"}, s["violators"]
    # and those limits broken on nets no pad drives have no reason: the block would fail
    assert any(v[0] == "fanout" and v[:2] not in s["reasons"] for v in s["violators"])
    assert any(v[0] == "slew" and not v[1].startswith(("u_trx/", "pad_io")) and v[:2] not in s["reasons"]
               for v in s["violators"])
    assert not pnr.ok(pnr.BlockResult(missing=[], drc={"errors": 0}, lvs={"match": True}, sta={"known_bad": s}))


def _covered_pins(lef: str) -> list[str]:
    """Pins whose every shape lies inside an OBS rectangle of the same layer (no router access)."""
    import re
    bad = []
    for m in re.finditer(r"^MACRO (\S+)\n(.*?)^END \1", lef, re.S | re.M):
        body = m.group(2)
        obs = {}
        o = re.search(r"^  OBS\n(.*?)^  END", body, re.S | re.M)
        layer = None
        for ln in (o.group(1).splitlines() if o else []):
            ln = ln.split()
            if ln[:1] == ["LAYER"]:
                layer = ln[1]
            elif ln[:1] == ["RECT"]:
                obs.setdefault(layer, []).append(tuple(map(float, ln[1:5])))
        for p in re.finditer(r"^  PIN (\S+)\n(.*?)^  END \1", body, re.S | re.M):
            shapes, layer = [], None
            for ln in p.group(2).splitlines():
                ln = ln.split()
                if ln[:1] == ["LAYER"]:
                    layer = ln[1]
                elif ln[:1] == ["RECT"]:
                    shapes.append((layer, tuple(map(float, ln[1:5]))))
            def inside(layer, r):
                return any(a[0] <= r[0] and a[1] <= r[1] and a[2] >= r[2] and a[3] >= r[3]
                           for a in obs.get(layer, []))
            if shapes and all(inside(ly, r) for ly, r in shapes):
                bad.append(f"{m.group(1)}/{p.group(1)}")
    return bad


def test_lef_no_pin_buried_under_obs():
    root = Path(__file__).resolve().parents[1]
    assert _covered_pins((root / "lib" / "scarp_dh.lef").read_text()) == []


def test_buried_pin_is_caught():
    bad = ("MACRO x\n  PIN A\n    PORT\n      LAYER Metal1 ;\n        RECT 0.6 1.2 0.8 1.8 ;\n"
           "    END\n  END A\n  OBS\n    LAYER Metal1 ;\n      RECT 0.2 0.6 1.5 2.9 ;\n  END\nEND x\n")
    assert _covered_pins(bad) == ["x/A"]
