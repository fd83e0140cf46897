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


# ---------------------------------------------------------------- bond pad
from scarpshift import tech  # noqa: E402
from scarpshift.die import bondpad, dering  # noqa: E402


def test_bondpad_geometry_from_kit_rules():
    g = bondpad.geometry()
    x0, y0, x1, y1 = g["dfpad"]
    assert bondpad.SIZE - y1 == pytest.approx(tech.rule("Pad_fR"))       # metal exit inside the cell
    px0, py0, px1, py1 = g["Passiv"]
    assert px0 - x0 == pytest.approx(tech.rule("Pas_c")) and y1 - py1 == pytest.approx(tech.rule("Pas_c"))
    assert bondpad.check_io_clearance() >= tech.rule("Pad_d1R")


def test_bondpad_too_close_to_io_activ_fails():
    # an io cell whose Activ came to its pad edge: the opening would break Pad.d1R
    with pytest.raises(bondpad.PadError, match="Pad.d1R"):
        bondpad.check_io_clearance(depth=0.0)


def test_bondpad_files(tmp_path):
    gds, lef = bondpad.build(tmp_path)
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(str(gds))
    c = ly.cell(bondpad.NAME)
    assert c.dbbox().width() == pytest.approx(bondpad.SIZE)
    for name in ("TopVia2", "TopMetal1", "Metal2"):       # TopMetal2 only: no via under the opening (Pad.kR)
        assert c.bbox_per_layer(ly.layer(*tech.layer(name))).empty()
    assert not c.bbox_per_layer(ly.layer(*tech.layer("TopMetal2"))).empty()
    assert f"MACRO {bondpad.NAME}" in lef.read_text() and "LAYER TopMetal2" in lef.read_text()


# ---------------------------------------------------------------- ring deck from the die
CASES = Path(__file__).parent / "cases"


def _stub_netlists(tmp_path):
    out = {}
    for cell, pins in (("scarp_lsup3_lv", "VSS VDD A X VDD2 VDDH"), ("scarp_rxtol3", "VSS VDD PAD DIN VDD2")):
        p = tmp_path / f"{cell}.spice"
        p.write_text(f".subckt {cell} {pins}\n.ends\n")
        out[cell] = p
    return out


#: a hand-written SPEF of one ring pair (test input; SPEF files are kept out of git as
#: extraction output, so this one is written to tmp_path by the test)
SMALL_SPEF = r"""*SPEF "ieee 1481-1999"
*DESIGN "scarp_die"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER []
*T_UNIT 1 NS
*C_UNIT 1 PF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*NAME_MAP
*1 dl\[0\]
*2 lv\[1\]
*3 lvh\[0\]
*4 enlv
*5 other
*10 u_lv_en
*11 ring\[0\]\.u_lv_up
*12 ring\[0\]\.u_lv_dn
*13 div\[0\]\.u_dl
*14 sg13g2_IOPad_enlv

*D_NET *1 0.004
*CONN
*I *10:Y O *D sg13g2_nand2_1
*I *11:A I *D scarp_lsup3_lv
*I *13:CLK I *D sg13g2_dfrbp_1
*CAP
1 *1:1 0.002
2 *11:A 0.001
3 *1:1 *5:1 0.0005
4 *1:1 *2:1 0.0005
*RES
1 *10:Y *1:1 10
2 *1:1 *11:A 5
3 *1:1 *13:CLK 7
*END

*D_NET *2 0.0015
*CONN
*I *12:DIN O *D scarp_rxtol3
*I *10:B I *D sg13g2_nand2_1
*CAP
1 *2:1 0.001
2 *2:1 *1:1 0.0005
*RES
1 *12:DIN *2:1 3
2 *2:1 *10:B 4
*END

*D_NET *3 0.001
*CONN
*I *11:X O *D scarp_lsup3_lv
*I *12:PAD I *D scarp_rxtol3
*CAP
1 *3:1 0.001
*RES
1 *11:X *3:1 2
2 *3:1 *12:PAD 2
*END

*D_NET *4 0.003
*CONN
*I *14:p2c O *D sg13g2_IOPadIn
*I *10:A I *D sg13g2_nand2_1
*CAP
1 *4:1 0.003
*RES
1 *14:p2c *4:1 20
2 *4:1 *10:A 20
*END
"""


def _small_deck(tmp_path, npair=1):
    spef = tmp_path / "die_ring_small.spef"
    spef.write_text(SMALL_SPEF)
    return dering.build_deck("lv", "tt", spef, CASES / "die_ring_small.v",
                             _stub_netlists(tmp_path), tech.kit_file(measure.KIT_STD), ["* head"],
                             npair, 1e-9, measure.en_source("tt"))


def test_ring_deck_from_die(tmp_path):
    deck, info = _small_deck(tmp_path)
    assert info["instances"] == ["u_lv_en", "ring[0].u_lv_up", "ring[0].u_lv_dn", "div[0].u_dl"]
    assert "sg13g2_IOPadIn" not in deck                     # the enable pad is replaced by the pulse
    assert info["tied_high"] == []                          # rst is not routed in the case: left as is
    lines = deck.splitlines()
    cc = [ln for ln in lines if ln.startswith("C") and "VSS" not in ln]
    assert len(cc) == 1 and "n__1_1" in cc[0] and "n__2_1" in cc[0]   # in-deck coupling once
    assert any(ln.startswith("C") and "n__1_1 VSS 5e-16" in ln for ln in lines)  # to `other`: ground
    assert any(ln.startswith("Re") and ln.split()[1] == "n__10_A" for ln in lines)
    assert "wrdata ring.txt v(n__10_Y) v(n__10_B)" in deck
    assert measure.en_source("tt") in lines                 # the enable rises after the supply ramp
    assert info["wire_cap_ff"]["dl[0]"] == pytest.approx(4.0)


def test_ring_deck_missing_instance_fails(tmp_path):
    with pytest.raises(dering.DeckError, match="no instance ring"):
        _small_deck(tmp_path, npair=2)


def test_read_spef_rejects_other_files(tmp_path):
    p = tmp_path / "x.spef"
    p.write_text("not a spef\n")
    with pytest.raises(dering.DeckError, match="NAME_MAP"):
        dering.read_spef(p)


def test_core_cdl_drops_the_pad_ring(tmp_path):
    src = tmp_path / "die.cdl"
    src.write_text(".SUBCKT sg13g2_IOPadIn vss vdd iovss iovdd pad p2c\n.ENDS\n"
                   ".SUBCKT scarp_die pad_clk IOVDD\n+ IOVSS VDD VSS\n"
                   "Xsg13g2_IOPad_clk VSS VDD IOVSS IOVDD pad_clk clk sg13g2_IOPadIn\n"
                   "XIO_FILL_1 IOVDD IOVSS VDD VSS sg13g2_Filler200\n"
                   "Xbp pad_clk scarp_bondpad\n"
                   "Xu clk n1 VDD VSS sg13g2_inv_1\n.ENDS\n")
    out = flow.core_cdl(src, tmp_path / "core.cdl").read_text()
    assert ".SUBCKT scarp_die VDD VSS" in out
    assert "sg13g2_Filler200" not in out and "scarp_bondpad" not in out and "Xsg13g2_IOPad_clk" not in out
    assert "Xu clk n1 VDD VSS sg13g2_inv_1" in out
    assert ".SUBCKT sg13g2_IOPadIn" in out          # definitions stay


def test_core_cdl_without_top_fails(tmp_path):
    src = tmp_path / "x.cdl"
    src.write_text(".SUBCKT other a\n.ENDS\n")
    with pytest.raises(pnr.BlockError, match="no .SUBCKT scarp_die"):
        flow.core_cdl(src, tmp_path / "o.cdl")


def test_ring_decks_power_up_before_the_enable(tmp_path):
    """The rings start as a die does: supplies ramped from 0 V (uic), the enable after them."""
    head = measure._head("tt", {}, measure.RAMP)
    ramps = [ln for ln in head if ln.startswith(("VVDD ", "VVDD2 ", "VVDDH "))]
    assert len(ramps) == 3 and all(f"PWL(0 0 {measure.RAMP:.3e}" in ln for ln in ramps)
    assert measure.T_EN > measure.RAMP
    en = measure.en_source("ss").split()
    assert en[:3] == ["VEN", "EN", "0"] and float(en[5]) == pytest.approx(measure.T_EN)
    assert not any("PWL" in ln for ln in measure._head("tt", {}))   # DC supplies without a ramp


def test_antenna_scope_pins_are_core_domain_only():
    """die/antenna_scope.tcl lets the kit's antenna diodes onto 1.2 V nets only: the list holds
    no pad, VDD2 or VDDH pin of our cells."""
    from scarpshift.block import pnr
    pins = set(pnr.vdd_pins())
    assert {"scarp_rxtol3/DIN", "scarp_lsup3_lv/A", "scarp_lsdn_hv_1/X", "scarp_lsup_hv_1/A"} <= pins
    for bad in ("scarp_rxtol3/PAD", "scarp_lsup3_lv/X", "scarp_lsdn_hv_1/A", "scarp_lsup_hv_1/X",
                "scarp_lsbias/Z", "scarp_lsen_hv_1/EN", "scarp_trxtol3/PAD"):
        assert bad not in pins
    assert not any(p.endswith(("/VDD", "/VSS", "/VDD2", "/VDDH")) for p in pins)
    tcl = (pnr.ROOT / "die" / "antenna_scope.tcl").read_text()
    assert "SCARP_VDD_PINS_TCL" in tcl and "rename repair_antennas" in tcl
    cfg = (pnr.ROOT / "die" / "config.mk").read_text()
    assert "PRE_GLOBAL_ROUTE_TCL = $(SCARP_ROOT)/die/antenna_scope.tcl" in cfg
    assert "PRE_DETAIL_ROUTE_TCL = $(SCARP_ROOT)/die/pre_detail_route.tcl" in cfg
    assert "antenna_scope.tcl" in (pnr.ROOT / "die" / "pre_detail_route.tcl").read_text()


def _fake_result(**over):
    ring = {"freq_mhz": 100.0, "pair_ps": 1500.0, "cycles": 6, "period_ns": 10.0}
    r = {"times": {"ORFS route": 80.0}, "die_um": (1040.0, 1040.0),
         "area": {"core_w": 320.0, "core_h": 314.0, "ours": 53, "dont_touch_ours": 53},
         "census": {"scarp_rxtol3": 19, "sg13g2_IOPadIn": 5},
         "drc": {"errors": 0, "by_rule": {}}, "drc_density": {"errors": 1, "by_rule": {"GFil.g": 1}},
         "lvs": {"match": False, "detail": "scarp_die/SCARP_DIE:Skipped"},
         "core_lvs": {"match": True, "detail": "14 circuit(s) match", "nets": []},
         "kit_io_lvs": {"sg13g2_IOPadIn": {"match": False, "detail": "sg13g2_DCNDiode/SG13G2_DCNDIODE:NoMatch"}},
         "meas": {(k, c): dict(ring) for k in ("lv", "hv") for c in ("tt", "ss", "ff")}}
    r.update(over)
    return r


def test_die_report_and_verdict(tmp_path):
    from scarpshift.die import flow
    r = _fake_result()
    assert flow.ok(r)
    md = flow.write_report(r, tmp_path / "die.md").read_text()
    assert "| sg13g2_IOPadIn | MISMATCH | sg13g2_DCNDiode/SG13G2_DCNDIODE:NoMatch |" in md
    assert "1 of 1 fail alone." in md
    assert "| tt | 1.2 / 2.4 / 3.3 | 100 | 1500 (6 cycles) | 100 | 1500 (6 cycles) | 1.00 |" in md
    assert "pad-limited: 17 pads" in md
    # a ring that gave no figure is named in the report and fails the die
    bad = _fake_result()
    bad["meas"][("lv", "ss")] = {"error": "ring at ss completed no full cycle in 40 ns"}
    assert not flow.ok(bad)
    assert "**ring at ss completed no full cycle in 40 ns**" in flow.write_report(bad, tmp_path / "b.md").read_text()
    assert not flow.ok(_fake_result(drc={"errors": 1, "by_rule": {"M1.b": 1}}))
    assert not flow.ok(_fake_result(core_lvs={"match": False, "detail": "x", "nets": ["a / b"]}))


def test_a_failed_measurement_is_recorded_not_raised():
    import concurrent.futures as cf
    f = cf.Future()
    f.set_exception(RuntimeError("w: ring at tt completed no full cycle in 40 ns\nmore"))
    assert measure._outcome(f) == {"error": "w: ring at tt completed no full cycle in 40 ns"}
    g = cf.Future()
    g.set_exception(KeyError("x"))          # a programming error is not a measurement
    with pytest.raises(KeyError):
        measure._outcome(g)


def test_gatpoly_bands_by_region(tmp_path, monkeypatch):
    """The filled die's GatPoly density per region, drawn and fill shapes merged."""
    import klayout.db as kdb
    from scarpshift.die import flow
    monkeypatch.setattr(flow, "die_size", lambda: (100.0, 100.0))
    monkeypatch.setattr(flow, "core_box", lambda: (40.0, 40.0, 60.0, 60.0))
    ly = kdb.Layout()
    ly.dbu = 0.001
    top = ly.create_cell(flow.TOP)
    io = ly.create_cell("sg13g2_IOPadIn")
    gp, gf = ly.layer(*tech.layer("GatPoly")), ly.layer(*tech.layer("GatPoly.filler"))
    io.shapes(ly.layer(*tech.layer("Metal1"))).insert(kdb.Box(0, 0, 10000, 100000))     # 10 x 100 um
    io.shapes(gp).insert(kdb.Box(0, 0, 1000, 10000))                                 # 10 um^2
    top.insert(kdb.CellInstArray(io.cell_index(), kdb.Trans()))
    top.shapes(gp).insert(kdb.Box(40000, 40000, 50000, 60000))                       # half the core
    top.shapes(gf).insert(kdb.Box(45000, 40000, 55000, 60000))                       # overlaps: merged
    g = tmp_path / "d.gds"
    ly.write(str(g))
    rows = {n: (a, d) for n, a, d in flow.gatpoly_bands(g)}
    assert rows["core area"] == (pytest.approx(400.0), pytest.approx(75.0))
    assert rows["kit io cells"] == (pytest.approx(1000.0), pytest.approx(1.0))
    assert rows["rest (pad ring to core, seal ring)"][0] == pytest.approx(10000 - 1000 - 400)
    assert rows["die"][1] == pytest.approx((300 + 10) / 100.0)
# ---------------------------------------------------------------- receiver array on the pad
from scarpshift.verify.tools import ToolError  # noqa: E402


def test_rx_deck_keeps_the_kit_pad_and_its_esd(tmp_path):
    """The receivers hang on padres of the kit's own IOPadAnalog netlist (clamps, DC diodes,
    secondary protection), with the kit's diode and resistor corners: no copy, no removal."""
    deck = measure.rx_deck("tt", _stub_netlists(tmp_path), 4e-9, 2)
    lines = deck.splitlines()
    assert f".include {tech.kit_file(measure.KIT_IO)}" in lines
    assert "Xpad VSS VDD VSS VDDH BOND STRESS sg13g2_IOPadAnalog" in lines
    assert ".lib cornerDIO.lib dio_tt" in deck and ".lib cornerRES.lib res_typ" in deck
    rx = [ln for ln in lines if ln.startswith("Xrx")]
    pad = ["VSS", "VDD", "PAD", "DIN", "VDD2"].index("PAD") + 1          # the stub's pin order
    assert len(rx) == measure.NRX and all(ln.split()[pad] == "STRESS" for ln in rx)
    assert "RS PADS BOND 50" in lines
    assert not any("dantenna" in ln or "SecondaryProtection" in ln for ln in lines)   # only via the kit file


@pytest.mark.parametrize("cn, lo, hi, amps", [("tt", 0.07, 0.085, 1e-11), ("ss", 0.095, 0.11, 1e-10)])
def test_esd_step_of_the_kit_dantenna(tmp_path, cn, lo, hi, amps):
    """ngspice's current of the kit's secondary-protection dantenna steps at 3 n Vt reverse
    bias (its darea card's breakdown branch starts there, see measure.esd_step)."""
    s = measure.esd_step(cn, tmp_path)
    assert lo < s["v"] < hi
    assert s["step_a"] > amps and s["below_a"] < 1e-12


def test_esd_step_is_zero_with_nbv_1(tmp_path):
    """The same darea card with nbv=1 (ngspice's BV' then positive): no step, so the step is
    the card's nbv=48.9 and not the sweep."""
    card = next(ln for ln in (tech.kit_file("libs.tech/ngspice/models/diodes.lib")).read_text().splitlines()
                if ln.startswith(".MODEL darea"))
    assert "nbv = 48.9" in card
    s = measure.esd_step("tt", tmp_path, device="D1 0 K dnbv1 area=1.984",
                         models=card.replace(".MODEL darea", ".MODEL dnbv1").replace("nbv = 48.9", "nbv=1"))
    assert s["step_a"] < 1e-13


@pytest.mark.parametrize("msg", ["sq.log: ngspice stopped at its limit of 100000 time points",
                                 "sq.log: ngspice error: doAnalyses: TRAN:  Timestep too small; time = 4.7e-09"])
def test_rx_run_stall_is_reported_with_the_esd_step(tmp_path, monkeypatch, msg):
    real = measure.simulate

    def fake(deck, work, name, expect, max_points=None):
        if name == "sq":
            # the limit is a count: RX_POINTS_PER_STEP points per 2 ps step over 10 ns
            assert max_points == measure.rx_points(4e-9, 2) == 20 * 5000
            raise ToolError(msg)
        return real(deck, work, name, expect, max_points)

    monkeypatch.setattr(measure, "simulate", fake)
    with pytest.raises(measure.RxStall, match=r"steps from .* A at 7\d mV reverse bias"):
        measure._rx_run("tt", _stub_netlists(tmp_path), tmp_path / "w", 4e-9, 2)
    r = measure.rx_or_stall("tt", _stub_netlists(tmp_path), tmp_path / "w2")
    assert list(r) == ["stall"] and "did not finish" in r["stall"]


def test_rx_run_other_errors_are_not_stalls(tmp_path, monkeypatch):
    def fake(deck, work, name, expect, max_points=None):
        raise ToolError("sq.log: ngspice error: unknown subckt")

    monkeypatch.setattr(measure, "simulate", fake)
    with pytest.raises(ToolError, match="unknown subckt"):
        measure._rx_run("tt", _stub_netlists(tmp_path), tmp_path, 4e-9, 2)


def test_die_report_shows_a_stalled_corner(tmp_path):
    meas = {("rx", "tt"): {"stall": "ngspice did not finish (tt)"},
            ("rx", "ss"): {"fmax_ghz": [0.22] * measure.NRX, "delay_ns": [(0.67, 1.94)] * measure.NRX,
                           "bracket_ghz": [(0.22, 0.27)] * measure.NRX}}
    r = {"die_um": (1040, 1040), "area": {"core_w": 1.0, "core_h": 1.0, "ours": 0, "dont_touch_ours": 0},
         "census": {}, "meas": meas, "times": {}}
    md = flow.write_report(r, tmp_path / "die.md").read_text()
    assert "| tt | all | **not measured**: ngspice did not finish (tt) | |" in md
    assert "| ss | 7 | 0.22 (next step 0.27 fails) | 0.670 / 1.940 |" in md


def test_esd_lib_sets_tt_0_on_two_cards_only(tmp_path):
    """The receiver-array deck's diode cards: the kit's, but tt=0 on darea and dperim."""
    lib = measure.esd_lib(tmp_path)
    kit = tech.kit_file(measure.MODELS)
    ours = (lib.parent / "diodes.lib").read_text().splitlines()
    theirs = (kit / "diodes.lib").read_text().splitlines()
    assert len(ours) == len(theirs)
    changed = [(a, b) for a, b in zip(theirs, ours) if a != b]
    assert len(changed) == 2
    for a, b in changed:
        assert b.split()[1] in measure.TT0_CARDS and "tt=0)" in b.replace(" ", "")
        assert b == a.replace(a[a.index("tt="):].split(")")[0], "tt=0")
    text = lib.read_text()
    assert f'.include "{lib.parent / "diodes.lib"}"' in text
    assert f'.include "{kit / "sg13g2_esd.lib"}"' in text and '.include "diodes.lib"' not in text


def test_rx_figure_needs_reverse_biased_diodes(tmp_path, monkeypatch):
    """A run whose pad went above VDDH by more than ESD_FORWARD_MAX gives no figure."""
    vh = measure.supplies("tt")["VDDH"]
    def run(cn, nets, work, period, n, fwd=None):
        t = np.linspace(0, n * period, 200)
        if fwd is not None:
            fwd.append(0.5)
        return t, np.full_like(t, vh + 0.5), [np.zeros_like(t)] * measure.NRX
    monkeypatch.setattr(measure, "_rx_run", run)
    monkeypatch.setattr(measure, "rx_pass", lambda *a, **k: [True] * measure.NRX)
    monkeypatch.setattr(measure, "rx_delays", lambda cn, nets, w, fwd=None: (fwd.append(0.5), [(0.1e-9, 0.1e-9)] * measure.NRX)[1])
    with pytest.raises(RuntimeError, match="forward-biased by 0.500 V"):
        measure.rx_fmax("tt", {}, tmp_path)
