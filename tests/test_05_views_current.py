"""Committed library views name the content hash of the sources they are generated from.

This test only recomputes those hashes (no GDS, no tools), so a source change that was
committed without `make views` fails here within a second, not after the full build."""
import re

import pytest

from scarpshift.cells import repo_root
from scarpshift.views import cdl, header, lef, verilog

VIEWS = [("lib/scarp_dh.lef", lef.SOURCES), ("lib/scarp.v", verilog.SOURCES), ("lib/scarp.cdl", cdl.SOURCES)]


@pytest.mark.parametrize("path,patterns", VIEWS, ids=[v[0] for v in VIEWS])
def test_committed_view_names_current_sources(path, patterns):
    text = (repo_root() / path).read_text()
    m = re.search(r"Sources: (sha256:[0-9a-f]{12})", text)
    assert m, f"{path}: no 'Sources: sha256:' header line"
    assert m.group(1) == header.sources_hash(patterns), f"{path} is stale: run `make views` and commit it"


def test_hash_changes_with_a_source(tmp_path, monkeypatch):
    """The check can fail: a changed byte in one source gives another hash."""
    a = tmp_path / "cells" / "x" / "cell.yaml"
    a.parent.mkdir(parents=True)
    a.write_text("name: x\n")
    monkeypatch.setattr(header.cells, "repo_root", lambda: tmp_path)
    h1 = header.sources_hash(["cells/*/cell.yaml"])
    a.write_text("name: y\n")
    assert header.sources_hash(["cells/*/cell.yaml"]) != h1
