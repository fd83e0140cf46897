"""The extracted-vs-model logic check, proven on a known-good and a known-bad model."""
import shutil
from pathlib import Path

import pytest

from scarpshift import cells
from scarpshift.sim.logic import check_logic
from scarpshift.verify.tools import ToolError

CASE = Path(__file__).parent / "cases" / "logic"


def test_inverter_matches_its_model(tmp_path):
    s = cells.load("scarp_tinv", CASE)
    res = check_logic(s, s.folder / "scarp_tinv.spice", tmp_path)
    assert [r.corner for r in res] == ["tt", "ss_cold"]
    assert all(r.ok and r.vectors == 4 for r in res), [r.note for r in res]


def test_wrong_model_is_caught(tmp_path):
    root = tmp_path / "cells"
    shutil.copytree(CASE / "scarp_tinv", root / "scarp_tinv")
    v = root / "scarp_tinv" / "scarp_tinv.v"
    v.write_text(v.read_text().replace("assign Y = ~A;", "assign Y = A;"))
    s = cells.load("scarp_tinv", root)
    res = check_logic(s, s.folder / "scarp_tinv.spice", tmp_path / "w")
    assert all(not r.ok and len(r.mismatches) == 4 for r in res)


def test_model_that_does_not_compile_is_an_error(tmp_path):
    root = tmp_path / "cells"
    shutil.copytree(CASE / "scarp_tinv", root / "scarp_tinv")
    (root / "scarp_tinv" / "scarp_tinv.v").write_text("module scarp_tinv (input A, output Y)\n")
    s = cells.load("scarp_tinv", root)
    with pytest.raises(ToolError, match="does not compile"):
        check_logic(s, s.folder / "scarp_tinv.spice", tmp_path / "w")
