"""Judges of the test die's gates (tests/cases/gates/die.yaml), issue 34.

Nothing here runs the die flow or ngspice. The receiver-array measurement is the project's own
(``measure.rx_fmax``: its decks, its windows, its bisection, its forward-bias figure and the
ESD_FORWARD_MAX judgement) with the simulator replaced by a planted one (:class:`PlantedRx`),
which reads each deck ``rx_deck`` wrote (the pad source's PULSE, the tran step and stop, the
wrdata vectors) and writes the waveforms the row asks for into the file the deck names. The
rings are planted ring.txt files read by ``measure.parse_ring``; the DRC a planted
*_full.lyrdb read by ``flow.read_drc``. Each measurement goes through ``measure._outcome`` as
``measure.run_all`` does, and the verdict is ``flow.ok``, the one ``scarp die`` exits with."""
from __future__ import annotations

import concurrent.futures as cf
import re
from pathlib import Path
from unittest import mock

import numpy as np

from scarpshift.die import flow, measure
from scarpshift.sim.corners import corner

HERE = Path(__file__).parent / "cases" / "gates" / "die"
#: a stand-in for the receiver's extracted netlist: its pins only (rx_deck reads them)
RX_PINS = HERE / "scarp_rxtol3_pins.spice"


def verdict(meas: dict, **over) -> bool:
    """flow.ok on a die whose DRC and core LVS pass unless `over` says otherwise."""
    r = {"drc": over.get("drc", {"errors": 0, "by_rule": {}}),
         "core_lvs": over.get("core_lvs", {"match": True, "detail": "planted", "nets": []}), "meas": meas}
    return flow.ok(r)


def _outcome(fn, *args) -> dict:
    """The measurement as run_all records it: its figures, or its error."""
    f: cf.Future = cf.Future()
    try:
        f.set_result(fn(*args))
    except Exception as e:       # handed to _outcome exactly as a worker's exception would be
        f.set_exception(e)
    return measure._outcome(f)


# ---------------------------------------------------------------- the receiver array
def _pulse(t: np.ndarray, td: float, tr: float, tf: float, pw: float, per: float) -> np.ndarray:
    """SPICE PULSE(0 1 td tr tf pw per), 0..1."""
    x = np.where(t < td, -1.0, (t - td) % per)
    return np.select([x < 0, x < tr, x < tr + pw, x < tr + pw + tf],
                     [0.0, x / tr, 1.0, 1.0 - (x - tr - pw) / tf], 0.0)


class PlantedRx:
    """Stands in for sim.ngspice.simulate in die.measure. Each call is one run of the corner's
    receiver-array deck, counted from 0 (rx_delays' slow run, then rx_pass at the lowest rate,
    then the bisection's). Waveforms: the bond node and padres follow the deck's PULSE source
    exactly (0..VDDH); DIN i follows it `delay` later between din_lo[i] and din_hi[i] (fractions
    of VDD). `spike`: (node 'bond' | 'padres', 'above' | 'below', volts, run or None for every
    run): the node goes that far above VDDH in a high half (or below 0 V in a low half)."""

    def __init__(self, cn: str, din_hi: list[float], din_lo: list[float], spike=None, delay: float = 0.3e-9):
        self.cn, self.hi, self.lo, self.spike, self.delay = cn, din_hi, din_lo, spike, delay
        self.runs = 0

    def __call__(self, deck: str, work: Path, name: str, expect: list[str], max_points=None) -> dict:
        assert name == "sq", f"unexpected deck {name}"
        m = re.search(r"^VP PADS 0 PULSE\(0 (\S+) (\S+) (\S+) (\S+) (\S+) (\S+)\)$", deck, re.M)
        vh, td, tr, tf, pw, per = map(float, m.groups())
        stop = float(re.search(r"^tran \S+ (\S+)$", deck, re.M).group(1))
        vecs = re.search(r"^wrdata sq\.txt (.*)$", deck, re.M).group(1).split()
        assert vecs[0] == "v(BOND)" and vecs[-1] == "v(STRESS)" and len(vecs) == measure.NRX + 2, vecs
        vdd = corner(self.cn).vdd
        assert vh == measure.supplies(self.cn)["VDDH"]
        t = np.arange(0.0, stop, tr / 10)
        pad = _pulse(t, td, tr, tf, pw, per)
        bond, res = pad * vh, pad * vh
        dins = []
        for i in range(measure.NRX):
            s = _pulse(t, td + self.delay, tr, tf, pw, per)
            lo, hi = self.lo[i] * vdd, self.hi[i] * vdd
            dins.append(np.where(s >= 1.0, hi, np.where(s <= 0.0, lo, lo + (hi - lo) * s)))
        if self.spike and self.spike[3] in (None, self.runs):
            node, side, dv, _ = self.spike
            x = np.where(t < td, -1.0, (t - td) % per)
            w = (x > tr + 0.3 * pw) & (x < tr + 0.4 * pw) if side == "above" else (x > per - 0.3 * pw) & (x < per - 0.2 * pw)
            w &= t < td + per            # in the run's first period only
            target = (vh + dv) if side == "above" else -dv
            if node == "bond":
                bond = np.where(w, target, bond)
            else:
                res = np.where(w, target, res)
        cols = [bond] + dins + [res]
        work.mkdir(parents=True, exist_ok=True)
        np.savetxt(work / "sq.txt", np.column_stack([c for v in cols for c in (t, v)]))
        self.runs += 1
        return {"done": 1.0}


def rx(row: dict, work: Path) -> bool:
    """The receiver array at tt and ss (measure.run_rx's corners) with the row's planted
    waveforms; the verdict is flow.ok on what run_all would record. Row keys: din_hi / din_lo
    (every receiver, fraction of VDD) or with `receiver`, that one only; spike {node, side,
    value, run}; `corner`: only that corner planted so (the other nominal)."""
    meas = {}
    for cn in ("tt", "ss"):
        hi, lo, spike = [1.0] * measure.NRX, [0.0] * measure.NRX, None
        if row.get("corner", cn) == cn:
            for key, lst in (("din_hi", hi), ("din_lo", lo)):
                if key in row:
                    for i in ([row["receiver"]] if "receiver" in row else range(measure.NRX)):
                        lst[i] = float(row[key])
            if "spike" in row:
                s = row["spike"]
                spike = (s["node"], s["side"], float(s["value"]), s.get("run"))
        sim = PlantedRx(cn, hi, lo, spike)
        with mock.patch.object(measure, "simulate", sim):
            meas[("rx", cn)] = _outcome(measure.rx_or_stall, cn, {"scarp_rxtol3": RX_PINS}, work)
        assert sim.runs >= 2, f"{cn}: {sim.runs} runs"   # the slow run and the lowest rate at least
    return verdict(meas)


def _rx_judge(kind: str):
    def judge(row: dict, work: Path) -> bool:
        r = dict(row)
        if kind == "esd":
            r["spike"] = {"node": row.get("node", "bond"), "side": row.get("dir", row["side"]),
                          "value": row["value"], "run": row.get("run")}
        else:
            r[kind] = row["value"]
        return rx(r, work)
    return judge


# ---------------------------------------------------------------- the rings
def ring_file(w: Path, edges: int, before: int = 0, t_stop: float = 40e-9) -> None:
    """ring.txt as ring_deck's wrdata writes it (t, v(n0), t, v(nNPAIR)): n0 high from the start
    (the nand's output while EN is low), `before` edges before the enable's first edge is counted
    (measure.parse_ring's t_en) and `edges` after it, 1 ns apart; the last node follows 0.3 ns
    later."""
    t_en = measure.T_EN + 50e-12
    t = np.arange(0.0, t_stop, 1e-12)
    times = [t_en - 0.2e-9 * (before - k) for k in range(before)] + [t_en + 0.5e-9 + 1e-9 * k for k in range(edges)]
    vdd = corner(w.name.split("_")[-1]).vdd

    def wave(shift: float) -> np.ndarray:
        n = np.zeros_like(t, dtype=int)
        for x in times:
            n += t >= x + shift
        return np.where(n % 2 == 0, vdd, 0.0)
    w.mkdir(parents=True, exist_ok=True)
    np.savetxt(w / "ring.txt", np.column_stack([t, wave(0.0), t, wave(0.3e-9)]), fmt="%.6e")


def rings(row: dict, work: Path) -> bool:
    """value: n0's edges after the enable in every ring (lv, hv at tt, ss, ff), or with `ring`
    [kind, corner] in that one only (the others 6 edges); `before`: edges before the enable."""
    meas = {}
    for kind in ("lv", "hv"):
        for cn in ("tt", "ss", "ff"):
            mine = row.get("ring") in (None, [kind, cn])
            w = work / f"diering_{kind}_{cn}"
            ring_file(w, int(row["value"]) if mine else 6, int(row.get("before", 0)) if mine else 0)
            meas[(kind, cn)] = _outcome(measure.parse_ring, w, cn, 40e-9)
    return verdict(meas)


# ---------------------------------------------------------------- DRC and LVS
def plant_lyrdb(path: Path, markers: dict[str, int]) -> Path:
    """A kit-DRC style report: one category per rule, `n` markers in each."""
    import klayout.db as kdb
    import klayout.rdb as rdb
    db = rdb.ReportDatabase("planted")
    db.top_cell_name = "scarp_die"
    cell = db.create_cell("scarp_die")
    for rule, n in markers.items():
        cat = db.create_category(rule)
        for k in range(n):
            db.create_item(cell.rdb_id(), cat.rdb_id()).add_value(kdb.DBox(k, 0, k + 0.1, 0.1))
    path.parent.mkdir(parents=True, exist_ok=True)
    db.save(str(path))
    return path


RULES = ("M1.b", "M2.b", "Act.b", "Gat.a")


def drc(row: dict, work: Path) -> bool:
    """value: markers in the report, one in each of the first `value` rules (the other rules
    present with none), or all `value` in `rule`."""
    n = int(row["value"])
    markers = {r: 0 for r in RULES}
    if "rule" in row:
        markers[row["rule"]] = n
    else:
        for r in RULES[:n]:
            markers[r] = 1
    rd = work / "drc"
    plant_lyrdb(rd / "scarp_die_scarp_die_full.lyrdb", markers)
    rings_ok = {(k, c): {"freq_mhz": 100.0} for k in ("lv", "hv") for c in ("tt", "ss", "ff")}
    return verdict(rings_ok, drc=flow.read_drc(rd))


def core_lvs(row: dict, work: Path) -> bool:
    return verdict({}, core_lvs={"match": row["value"] == "match", "detail": "planted", "nets": []})


JUDGES = {
    "die_esd_forward": _rx_judge("esd"),
    "die_rx_swing_high": _rx_judge("din_hi"),
    "die_rx_swing_low": _rx_judge("din_lo"),
    "die_ring_cycles": rings,
    "die_drc_errors": drc,
    "die_core_lvs": core_lvs,
}
