"""Bad inputs to `scarp`: each is one line naming the cause and the fix, a non-zero exit,
and no partial output left that a later step could take for a good one."""
import os
import stat
from pathlib import Path

import klayout.db as kdb
import pytest

from scarpshift import cells, flow
from scarpshift.cli import main
from scarpshift.verify import drc, lvs, magic
from scarpshift.verify.tools import ToolError


def _one_line(capsys) -> str:
    err = [l for l in capsys.readouterr().err.splitlines() if l.strip()]
    assert len(err) == 1, err
    return err[0]


@pytest.fixture
def sandbox(tmp_path, monkeypatch):
    """A build folder of its own, so that nothing here touches build/."""
    b = tmp_path / "build"
    monkeypatch.setattr(flow, "BUILD", b)
    monkeypatch.setattr(flow, "STAMPS", b / "stamps")
    real = flow.paths
    monkeypatch.setattr(flow, "paths", lambda n: {k: b / v.relative_to(real(n)["gds"].parents[1])
                                                  for k, v in real(n).items()})
    return b


@pytest.fixture
def bad_cells(tmp_path, monkeypatch):
    root = tmp_path / "cells"
    (root / "scarp_badyaml").mkdir(parents=True)
    (root / "scarp_badyaml" / "cell.yaml").write_text("family: tie\nparams: [unclosed\n")
    (root / "scarp_badcdl").mkdir()
    src = cells.load("scarp_tiehi")
    (root / "scarp_badcdl" / "cell.yaml").write_text(
        (src.folder / "cell.yaml").read_text().replace("scarp_tiehi", "scarp_badcdl"))
    (root / "scarp_badcdl" / "scarp_badcdl.cdl").write_text(
        ".SUBCKT scarp_badcdl L_HI VDD VSS\nMP1 L_HI A VDD sg13_lv_pmos w=1u l=0.13u\n.ENDS\n")
    monkeypatch.setattr(cells, "cells_dir", lambda: root)
    return root


def _script(tmp_path, body: str) -> str:
    p = tmp_path / "tool.sh"
    p.write_text("#!/bin/sh\n" + body + "\n")
    p.chmod(p.stat().st_mode | stat.S_IEXEC)
    return str(p)


def _gds_with_top(tmp_path, top: str) -> Path:
    ly = kdb.Layout()
    ly.create_cell(top)
    p = tmp_path / "other.gds"
    ly.write(str(p))
    return p


def test_unknown_cell(capsys):
    assert main(["gds", "scarp_no_such_cell"]) == 2
    assert "no such cell 'scarp_no_such_cell'" in _one_line(capsys)


def test_kit_not_found(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    assert main(["run", "scarp_tiehi"]) == 2
    line = _one_line(capsys)
    assert "kit not found" in line and "set PDK_ROOT" in line


def test_malformed_cell_yaml(bad_cells, capsys):
    assert main(["run", "scarp_badyaml"]) == 2
    line = _one_line(capsys)
    assert "scarp_badyaml/cell.yaml:3: not valid YAML" in line and "fix the file" in line


def test_malformed_schematic(bad_cells, capsys):
    assert main(["run", "scarp_badcdl"]) == 2
    line = _one_line(capsys)
    assert "scarp_badcdl.cdl:2: MOS MP1 needs 4 nodes" in line


def test_gds_without_the_top_cell(tmp_path):
    gds = _gds_with_top(tmp_path, "somebody_else")
    for fn in (lambda: drc.run_drc(gds, "scarp_tiehi", tmp_path / "d"),
               lambda: lvs.run_lvs(gds, cells.load("scarp_tiehi").cdl, "scarp_tiehi", tmp_path / "l"),
               lambda: magic.extract(gds, "scarp_tiehi", tmp_path / "m")):
        with pytest.raises(ToolError, match=r"no cell 'scarp_tiehi' \(top cells: somebody_else\); rebuild it"):
            fn()


def test_a_crashing_tool_is_named_and_leaves_no_stale_output(sandbox, tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SCARP_KIT_PYTHON", _script(tmp_path, "kill -SEGV $$"))
    p = flow.paths("scarp_tiehi")
    # stale results of an earlier build that a later step could take for good
    for k in ("gds", "pex"):
        p[k].parent.mkdir(parents=True, exist_ok=True)
        p[k].write_text("stale")
    (sandbox / "stamps").mkdir(parents=True)
    (sandbox / "stamps" / "scarp_tiehi.json").write_text("{}")
    assert main(["run", "scarp_tiehi"]) == 1
    line = _one_line(capsys)
    assert "scarp_tiehi" in line and "crashed (signal 11)" in line
    assert not p["gds"].exists() and not p["pex"].exists()
    assert not (sandbox / "stamps" / "scarp_tiehi.json").exists()
    assert flow.reusable("scarp_tiehi") is None


def test_no_tool_run_has_a_limit_in_seconds():
    """Limits are by count, never by seconds: the tool runner takes no time limit and no
    source asks Python for one (subprocess/wait/communicate timeouts, RLIMIT_CPU, alarms)."""
    import inspect
    import re
    from scarpshift.verify.tools import run
    assert set(inspect.signature(run).parameters) == {"cmd", "log", "cwd", "env"}
    src = Path(cells.repo_root()) / "src" / "scarpshift"
    pat = re.compile(r"\btimeout\s*=|RLIMIT_CPU|signal\.alarm|setitimer")
    hits = [f"{f.relative_to(src)}:{i}" for f in sorted(src.rglob("*.py"))
            for i, ln in enumerate(f.read_text().splitlines(), 1) if pat.search(ln)]
    assert not hits, hits
