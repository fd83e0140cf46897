"""Judges of the rate family (tests/cases/gates/rate.yaml, issue 34): the receiver bench's
half-period conditions and rate goals (char/rxbench.py: ``readings``, which the bench runs on
every simulated rate, and ``goal_lines``), the transmit toggle condition and goals
(char/txbench.py), the thick-oxide shifter's goal and the drive-series rule (char/hvbench.py)
and the thin-oxide shifter's goal (char/lsbench.py).

The receiver's and the transmitter's waveforms are synthetic and sampled on a binary time
grid: DT = 2^-44 s, H = 10000 samples per half period (a 0.88 GHz square wave), so every
window and every time sum is exact (a share of 0.2000 of the half period is 2000 samples,
not 0.2 ns plus rounding). The receiver's VDD2 and the stress limit come from the project
(scarp_rxtol3's ``overstress.supplies``, ``overstress.limits()``), as the bench takes them."""
from __future__ import annotations

from pathlib import Path
from types import SimpleNamespace

import numpy as np

from scarpshift import cells
from scarpshift.char import hvbench, lsbench, overstress, rxbench, txbench
from scarpshift.char.delay import Arc
from scarpshift.char.overstress import Dev
from scarpshift.sim.corners import corner

DT = 2.0 ** -44                 # s, exact in binary
H = 10000                       # samples per half period
PERIOD = 2 * H * DT
LAG = H // 10                   # DIN follows the pad by a tenth of a half period: the latency reading's shift
RECEIVER = "scarp_rxtol3"       # the receiver whose supplies and goals the bench uses
#: three stack devices on nodes of their own (all at 0 V unless a row stresses them)
STACK = [Dev(f"M{i}", "sg13_lv_nmos", f"M{i}D", f"M{i}G", f"M{i}S", "VSS") for i in (1, 2, 3)]


def _vdd2(cn: str) -> float:
    spec = cells.load(RECEIVER)
    return overstress._volts(spec.raw["overstress"]["supplies"]["VDD2"], corner(cn).vdd, cn)


def _share_samples(share: float) -> int:
    n = round(share * H)
    if abs(n - share * H) > 1e-6:
        raise ValueError(f"share {share}: not on the grid of {H} samples per half period (steps of {1 / H:g})")
    return n


def _terminals(dev: Dev, kind: str, volts: float) -> dict[str, float]:
    """Node voltages that put `volts` across one quantity of `dev` and half of it across the
    other two (exact in binary: V, V/2, V - V/2)."""
    half = volts / 2
    return {"vds": {dev.d: volts, dev.g: half, dev.s: 0.0},
            "vgs": {dev.g: volts, dev.d: half, dev.s: 0.0},
            "vgd": {dev.g: volts, dev.s: half, dev.d: 0.0}}[kind]


def _across(dev: Dev, kinds: frozenset, volts: float) -> dict[str, float]:
    """Node voltages that put `volts` across every quantity in `kinds` at once (one or two of
    them; the third is then 0 V or, for one, half of it): vgs+vgd is the gate against both
    ends, vgs+vds the drain and gate against the source, vgd+vds the drain against both."""
    if len(kinds) == 1:
        return _terminals(dev, next(iter(kinds)), volts)
    two = {frozenset({"vgs", "vgd"}): {dev.g: volts, dev.d: 0.0, dev.s: 0.0},
           frozenset({"vgs", "vds"}): {dev.g: volts, dev.d: volts, dev.s: 0.0},
           frozenset({"vgd", "vds"}): {dev.d: volts, dev.g: 0.0, dev.s: 0.0}}
    if kinds not in two:
        raise ValueError(f"{sorted(kinds)}: |Vgs|, |Vgd| and |Vds| cannot all be {volts} V at once")
    return two[kinds]


def _rx_plant(cn="tt", only=None, din_high=None, din_low=None, din_late=None, g2_high=None, g2_low=None,
              stress=()):
    """(t, v, vdd, vdd2) of a receiver run of rxbench.N_PERIODS + 1/2 periods: the pad rises at
    (k + 1/2) T; DIN follows it LAG samples later at VDD / 0; G2 sits at VDD2 while the pad is
    high and at VDD while it is low. A change applies to the halves of period ``only`` (k, as
    the bench counts, judged 3..5) or of every period. din_late: DIN reaches only that level
    in the second half of the pad's high half and VDD just after it (in time for the
    fixed-latency reading, too late for the same-half reading). stress: (device, kind, volts,
    share[, start]) held from `start` (a share of the half period, default 0) of each half;
    quantities of one device whose spans overlap are above the limit together there."""
    c = corner(cn)
    vdd, vdd2 = c.vdd, _vdd2(cn)
    nh = 2 * rxbench.N_PERIODS + 1
    t = np.arange(nh * H) * DT
    high = [j % 2 == 1 for j in range(nh)]

    def hit(j):
        return j >= 1 and (only is None or (j - 1) // 2 == only)

    din_lv = [(din_high if din_high is not None and hit(j) else vdd) if high[j] else
              (din_low if din_low is not None and hit(j) else 0.0) for j in range(nh)]
    g2_lv = [(g2_high if g2_high is not None and hit(j) else vdd2) if high[j] else
             (g2_low if g2_low is not None and hit(j) else vdd) for j in range(nh)]
    lev = np.repeat(np.array(din_lv), H)
    din = np.concatenate([np.full(LAG, lev[0]), lev[:-LAG]])
    if din_late is not None:
        for j in range(nh):
            if high[j] and hit(j):
                a = j * H
                din[a:a + H // 2] = 0.0
                din[a + H // 2:a + H] = din_late
                din[a + H:a + H + LAG] = vdd
    v = {"PAD": np.repeat(np.array([3.3 if h else 0.0 for h in high]), H), "DIN": din,
         "G2": np.repeat(np.array(g2_lv), H)}
    for d in STACK:
        for n in (d.d, d.g, d.s):
            v[n] = np.zeros_like(t)
    for dev in STACK:
        mine = [s for s in stress if s[0] == dev.name]
        if not mine:
            continue
        on = {}       # kind -> samples of a half period where it is stressed
        volts = {}
        for _, kind, vv, share, *start in mine:
            a = _share_samples(start[0] if start else 0.0)
            on.setdefault(kind, np.zeros(H, bool))[a:a + _share_samples(share)] = True
            volts[kind] = vv
        if len(set(volts.values())) > 1 and sum(on.values()).max() > 1:
            raise ValueError(f"{dev.name}: overlapping quantities need one voltage, not {volts}")
        names = list(on)
        code = sum(on[k].astype(int) << i for i, k in enumerate(names))   # which kinds, per sample
        for c in np.unique(code[code > 0]):
            kinds = frozenset(k for i, k in enumerate(names) if c >> i & 1)
            idx = np.nonzero(code == c)[0]
            for node, x in _across(dev, kinds, volts[next(iter(kinds))]).items():
                for j in range(nh):
                    if hit(j):
                        v[node][j * H + idx] = x
    return t, v, vdd, vdd2


def _rx_verdict(plant: tuple, reason: str) -> bool:
    """The bench's verdict on every judged half period, both readings (the rate goals need
    both): True when both pass. A reading that fails must fail for `reason` (else the planted
    case is wrong, not the gate)."""
    t, v, vdd, vdd2 = plant
    res = rxbench.readings(t, v, STACK, PERIOD, vdd, vdd2, LAG * DT, overstress.limits()["lv"])
    for why in res:
        assert not why or why.startswith(reason), f"the planted case failed for another reason: {res}"
    return all(why == "" for why in res)


def _din_high(row, work: Path) -> bool:
    """DIN reaches `value` V in the high halves (all judged periods, or period `only`); with
    `late`, DIN reaches `value` only late in the same half period and VDD after it."""
    kw = {"din_late": row["value"]} if row.get("late") else {"din_high": row["value"]}
    return _rx_verdict(_rx_plant(row.get("corner", "tt"), row.get("only"), **kw), "DIN swing")


def _din_low(row, work: Path) -> bool:
    """DIN falls to `value` V in the low halves."""
    return _rx_verdict(_rx_plant(row.get("corner", "tt"), row.get("only"), din_low=row["value"]), "DIN swing")


def _g2_high(row, work: Path) -> bool:
    """G2 ends the high halves at `value` V (target VDD2)."""
    return _rx_verdict(_rx_plant(row.get("corner", "tt"), row.get("only"), g2_high=row["value"]), "G2 target")


def _g2_low(row, work: Path) -> bool:
    """G2 ends the low halves at `value` V (target VDD)."""
    return _rx_verdict(_rx_plant(row.get("corner", "tt"), row.get("only"), g2_low=row["value"]), "G2 target")


def _stress(row, volts: float, share: float, others: tuple | None) -> bool:
    dev, kind = row.get("device", "M1"), row.get("kind", "vds")
    stress = [(dev, kind, volts, share)]
    if others is not None:   # the other devices: (volts, share)
        stress += [(d.name, kind, others[0], others[1]) for d in STACK if d.name != dev]
    t, v, vdd, vdd2 = _rx_plant(row.get("corner", "tt"), row.get("only"), stress=stress)
    d = next(x for x in STACK if x.name == dev)
    return _rx_verdict((t, v, vdd, vdd2), f"stress {dev}({d.d},{d.g},{d.s}) {kind}")


def _stress_voltage(row, work: Path) -> bool:
    """One quantity (`kind`) of device `device` at `value` V for `share` of each half period
    (default 0.5, well past the time limit); `others`: the other devices at that voltage."""
    share = row.get("share", 0.5)
    return _stress(row, row["value"], share, (row["others"], share) if "others" in row else None)


def _stress_share(row, work: Path) -> bool:
    """One quantity of a device at `volts` (default 1.5 V, well past the voltage limit) for
    `value` of each half period; `others`: the other devices for that share."""
    volts = row.get("volts", 1.5)
    return _stress(row, volts, row["value"], (volts, row["others"]) if "others" in row else None)


def _stress_union(row, work: Path) -> bool:
    """Device `device` (M1) stressed in `turns`, [kind, start, share] of each half period
    (at `volts`, default 1.5 V, well past the voltage limit): its time above the limit is the
    union of the turns, which must be the row's `value` (else the table is wrong); `others`:
    the same kind of turns for the other devices."""
    dev = row.get("device", "M1")
    volts = row.get("volts", 1.5)
    stress = [(dev, k, volts, share, start) for k, start, share in row["turns"]]
    spans = np.zeros(H, bool)
    for _, _, _, share, start in stress:
        spans[_share_samples(start):_share_samples(start) + _share_samples(share)] = True
    if int(spans.sum()) != _share_samples(row["value"]):
        raise ValueError(f"{row['id']}: the turns are above the limit for {spans.sum() / H} of the half "
                         f"period, not the value {row['value']}")
    for d in STACK:
        if d.name != dev:
            stress += [(d.name, k, volts, share, start) for k, start, share in row.get("others") or []]
    t, v, vdd, vdd2 = _rx_plant(row.get("corner", "tt"), row.get("only"), stress=stress)
    d = next(x for x in STACK if x.name == dev)
    return _rx_verdict((t, v, vdd, vdd2), f"stress {dev}({d.d},{d.g},{d.s})")


def _goal(row, cn: str) -> bool:
    """The benched rates (GHz, no pad cap) of tt and ss: `value` at corner `cn` on both
    readings, or on `reading` only (the other at 2.5, the bisection's top); `rates` overrides
    {corner: GHz}. Goals: cell `cell`'s bench.goal_ghz, or the bench's own default (a cell
    without a bench block). Passes when no goal line says NOT met."""
    rates = {"tt": 2.5, "ss": 2.5, **(row.get("rates") or {})}
    if "value" in row and not isinstance(row["value"], (dict, list)):
        rates[cn] = row["value"]
    rows = []
    for c, f in rates.items():
        lat = same = f
        if c == cn and row.get("reading") == "latency":
            same = 2.5
        elif c == cn and row.get("reading") == "same":
            lat = 2.5
        rows.append(rxbench.RxBench(c, 0.0, lat, same, 0.1, 0.1, "", ""))
    spec = cells.load(row["cell"]) if row.get("cell") else SimpleNamespace(name="planted", raw={})
    goals = rxbench.goals_of(spec)
    lines = rxbench.goal_lines(rows, goals)
    assert len(lines) == len(goals), lines
    return not any("NOT met" in ln for ln in lines)


def _tx_plant(cn="tt", only=None, high_lv=None, low_lv=None, n=8):
    """(t, PAD, VDD) of a transmit run of n + 1/2 periods at corner `cn`: A rises at (k + 1/2) T
    and PAD is high in that half; the high / low level changed in period `only` or in every period."""
    nh = 2 * n + 1
    vdd = corner(cn).vdd
    lv = []
    for j in range(nh):
        hit = j >= 1 and (only is None or (j - 1) // 2 == only)
        if j % 2 == 1:
            lv.append(high_lv if high_lv is not None and hit else vdd)
        else:
            lv.append(low_lv if low_lv is not None and hit else 0.0)
    return np.arange(nh * H) * DT, np.repeat(np.array(lv), H), vdd


def _tx_high(row, work: Path) -> bool:
    t, vp, vdd = _tx_plant(row.get("corner", "tt"), row.get("only"), high_lv=row["value"])
    return txbench.toggle_ok(t, vp, PERIOD, vdd)


def _tx_low(row, work: Path) -> bool:
    t, vp, vdd = _tx_plant(row.get("corner", "tt"), row.get("only"), low_lv=row["value"])
    return txbench.toggle_ok(t, vp, PERIOD, vdd)


def _tx_rate_goal(row, work: Path) -> bool:
    return txbench.rate_goal_met(row["value"] * 1e6)


def _tx_drive_goal(row, work: Path) -> bool:
    """`value` mA on `edge` (sink / source; both when not given), 6 mA on the other."""
    e = row.get("edge")
    sink = row["value"] if e in (None, "sink") else 6.0
    source = row["value"] if e in (None, "source") else 6.0
    return txbench.drive_goal_met(sink * 1e-3, source * 1e-3)


def _arc(cn: str, rise_ns: float, fall_ns: float) -> Arc:
    return Arc(cn, rise_ns * 1e-9, fall_ns * 1e-9, 0.1e-9, 0.1e-9, 1e-9, 1e-9)


def _edges(row, other: float) -> tuple[float, float]:
    e = row.get("edge")
    return (row["value"] if e in (None, "rise") else other, row["value"] if e in (None, "fall") else other)


def _hv_goal_delay(row, work: Path) -> bool:
    """scarp_lsup_hv_1 at tt: `value` ns on `edge` (both when not given), 0.30 ns on the other;
    area 60 um^2."""
    return hvbench.goal_met(_arc("tt", *_edges(row, 0.30)), row.get("area", 60.0))


def _hv_goal_area(row, work: Path) -> bool:
    return hvbench.goal_met(_arc("tt", 0.30, 0.30), row["value"])


def _hv_series(row, work: Path) -> bool:
    """Drive 1 at the base load: 0.30 ns both edges at tt, 0.50 ns at ss_cold. Members
    scarp_lsup_hv_2 and _4 at 0.29 / 0.49 ns, except `value` ns on `cell`, `corner`, `edge`
    (default scarp_lsup_hv_2, tt, rise). Judged by the report's series line."""
    ref_ns = {"tt": 0.30, "ss_cold": 0.50}
    ref = {cn: _arc(cn, x, x) for cn, x in ref_ns.items()}
    cell, cn, edge = row.get("cell", "scarp_lsup_hv_2"), row.get("corner", "tt"), row.get("edge", "rise")
    arcs = {}
    for name in ("scarp_lsup_hv_2", "scarp_lsup_hv_4"):
        for c, x in ref_ns.items():
            r = f = round(x - 0.01, 6)
            if (name, c) == (cell, cn):
                r, f = (row["value"], f) if edge == "rise" else (r, row["value"])
            arcs[(name, c)] = _arc(c, r, f)
    verdicts = hvbench.series_verdicts(ref, arcs)
    text = "\n".join(hvbench.series_table(ref, arcs, verdicts, {"scarp_lsup_hv_2": 20.0, "scarp_lsup_hv_4": 40.0}))
    met, not_met = "Series rule: met (" in text, "Series rule: NOT met (" in text
    assert met != not_met, text
    return met


def _ls_goal_delay(row, work: Path) -> bool:
    """scarp_lsup3_lv at tt: `value` ns on `edge` (both when not given), 0.40 ns on the other."""
    return lsbench.goal_met(_arc("tt", *_edges(row, 0.40)))


JUDGES = {
    "rx_din_swing_high": _din_high,
    "rx_din_swing_low": _din_low,
    "rx_g2_high_over": _g2_high,
    "rx_g2_high_under": _g2_high,
    "rx_g2_low_over": _g2_low,
    "rx_g2_low_under": _g2_low,
    "rx_stress_voltage": _stress_voltage,
    "rx_stress_voltage_negative": _stress_voltage,
    "rx_stress_share": _stress_share,
    "rx_stress_union": _stress_union,
    "rx_goal_tt": lambda row, work: _goal(row, "tt"),
    "rx_goal_ss": lambda row, work: _goal(row, "ss"),
    "tx_toggle_high": _tx_high,
    "tx_toggle_low": _tx_low,
    "tx_rate_goal": _tx_rate_goal,
    "tx_drive_goal": _tx_drive_goal,
    "hv_goal_delay": _hv_goal_delay,
    "hv_goal_area": _hv_goal_area,
    "hv_series": _hv_series,
    "ls_goal_delay": _ls_goal_delay,
}
