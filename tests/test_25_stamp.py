"""Reuse of built results: only when the source stamp is current and the files are the
recorded ones (a stale or edited build file is never trusted)."""
from pathlib import Path

import pytest

from scarpshift import flow, stamp


@pytest.fixture
def fake_build(tmp_path, monkeypatch):
    monkeypatch.setattr(flow, "STAMPS", tmp_path / "stamps")
    gds, pex = tmp_path / "c.gds", tmp_path / "c.spice"
    monkeypatch.setattr(flow, "paths", lambda n: {"gds": gds, "pex": pex})
    gds.write_bytes(b"gds bytes")
    pex.write_text("* pex\n")
    r = flow.CellResult("scarp_fill_1", drc_errors=0, lvs="MATCH (netcheck)",
                        stamp=stamp.cell_stamp("scarp_fill_1"), gds_sha=stamp.file_hash(gds),
                        pex_sha=stamp.file_hash(pex))
    flow.record(r)
    return gds, pex


def test_current_result_is_reused(fake_build):
    r = flow.reusable("scarp_fill_1")
    assert r is not None and r.lvs == "MATCH (netcheck)"


def test_an_edited_gds_is_not_reused(fake_build):
    gds, _ = fake_build
    gds.write_bytes(b"other bytes")
    assert flow.reusable("scarp_fill_1") is None


def test_a_missing_netlist_is_not_reused(fake_build):
    fake_build[1].unlink()
    assert flow.reusable("scarp_fill_1") is None


def test_a_changed_source_is_not_reused(fake_build, monkeypatch):
    monkeypatch.setattr(stamp, "cell_stamp", lambda n: "0" * 32)
    assert flow.reusable("scarp_fill_1") is None


def test_stamp_covers_the_cell_folder_and_the_package(tmp_path, monkeypatch):
    from scarpshift import cells
    before = stamp.cell_stamp("scarp_fill_1")
    assert before != stamp.cell_stamp("scarp_fill_2")
    # a cell folder with one byte changed gives another stamp
    import shutil
    root = tmp_path / "cells"
    shutil.copytree(cells.cells_dir() / "scarp_fill_1", root / "scarp_fill_1")
    monkeypatch.setattr(cells, "cells_dir", lambda: root)
    assert stamp.cell_stamp("scarp_fill_1") == before
    y = root / "scarp_fill_1" / "cell.yaml"
    y.write_text(y.read_text() + "\n")
    assert stamp.cell_stamp("scarp_fill_1") != before
