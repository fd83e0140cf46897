"""The test die's own code (no ORFS run here: `make die` is not part of make test, see
reports/die.md for its run time)."""
from pathlib import Path

import numpy as np
import pytest

from scarpshift.block import pnr
from scarpshift.die import flow, measure


def test_die_size_from_config():
    w, h = flow.die_size()
    assert w > 0 and h > 0


def test_die_size_missing_is_an_error(tmp_path, monkeypatch):
    (tmp_path / "config.mk").write_text("export PLATFORM = ihp-sg13g2\n")
    monkeypatch.setattr(flow, "SRC", tmp_path)
    with pytest.raises(pnr.BlockError, match="no `export DIE_AREA`"):
        flow.die_size()


def test_io_cdl_rewrites_every_resistor_model(tmp_path):
    out = flow.io_cdl(tmp_path / "io.cdl")
    text = out.read_text()
    assert "$[res_rppd]" not in text
    assert text.count("$[rppd]") > 0
    assert ".SUBCKT sg13g2_IOPadAnalog" in text


def _ring_file(w: Path, period: float, delay: float, flat: bool = False) -> None:
    t = np.arange(0, 12e-9, 1e-12)
    v0 = np.where(((t - 1e-9) % period) < period / 2, 1.2, 0.0) * (t > 1e-9)
    vn = np.where(((t - 1e-9 - delay) % period) < period / 2, 1.2, 0.0) * (t > 1e-9 + delay)
    if flat:
        v0 = np.zeros_like(t)
    w.mkdir(parents=True, exist_ok=True)
    np.savetxt(w / "ring.txt", np.column_stack([t, v0, t, vn]))


def test_parse_ring_known_wave(tmp_path):
    _ring_file(tmp_path, 2e-9, 0.6e-9)
    r = measure.parse_ring(tmp_path, "tt", 12e-9)
    assert r["period_ns"] == pytest.approx(2.0, rel=1e-2)
    assert r["pair_ps"] == pytest.approx(600 / measure.NPAIR, rel=2e-2)


def test_parse_ring_flat_fails(tmp_path):
    _ring_file(tmp_path, 2e-9, 0.6e-9, flat=True)
    with pytest.raises(RuntimeError, match="no full cycle"):
        measure.parse_ring(tmp_path, "tt", 12e-9)
