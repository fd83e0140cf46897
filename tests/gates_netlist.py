"""Judges of the gates on a cell's extracted netlist other than the logic check
(tests/cases/gates/netlist.yaml), issue 34: the tie cells' DC levels, the three-state pad,
the stress margin and the planted-fault verdict.

Each row plants a netlist under the real cell's name and pins (scarp_tiehi: VSS VDD L_HI,
scarp_tielo: VSS VDD L_LO) and runs the flow's own test, ``sim.tie_dc.run_tie_dc``, with the
real cell's ``cell.yaml`` (its ``dc_test``: the stated offsets and load are read from there,
so a loosened cell.yaml turns a row red). The planted output is a behavioural source:

    V(out) = VDD * (rail + u + (l - u) * |I| / LOAD)

with rail 1 (tie-high) or 0 (tie-low), I the current the test draws from the pin and LOAD the
10 uA the cell.yaml states: ``u`` is the unloaded offset and ``l`` the offset at the stated load,
both signed fractions of the corner's VDD (+: above the rail, -: below it). The corner is told
by the supply the test applies (tt 1.2 V, ss 1.08 V), so one corner can be off alone. The
verdict is the flow's: every TieLevel of every corner ok (flow.run_cell: ``bad = [lv for lv in
levels if not lv.ok]``)."""
from __future__ import annotations

from pathlib import Path

from scarpshift import cells
from scarpshift.sim.tie_dc import run_tie_dc

#: the load the planted source is made for: the 10 uA both tie cells state (cell.yaml load_ua)
LOAD_UA = 10.0
CELLS = {"hi": ("scarp_tiehi", "L_HI", 1), "lo": ("scarp_tielo", "L_LO", 0)}
CORNERS = ("tt", "ss")
SPLIT_V = 1.14      # between ss's 1.08 V and tt's 1.2 V: which corner the deck is at


def _sign(side: str) -> int:
    if side not in ("above", "below"):
        raise ValueError(f"side {side!r}: above or below")
    return 1 if side == "above" else -1


def plant(kind: str, offsets: dict[str, tuple[float, float]], work: Path) -> Path:
    """The netlist of a tie cell whose output sits at the signed offsets (unloaded, loaded),
    fractions of VDD from its rail, per corner."""
    name, pin, rail = CELLS[kind]

    def at(i: int) -> str:
        tt, ss = offsets["tt"][i], offsets["ss"][i]
        return f"(v(VDD,VSS) > {SPLIT_V} ? {tt!r} : {ss!r})"

    u, l = at(0), at(1)
    net = work / f"{name}.spice"
    work.mkdir(parents=True, exist_ok=True)
    net.write_text(f"* planted {name} (tests/gates_netlist.py): output at set offsets from its rail\n"
                   f".subckt {name} VSS VDD {pin}\n"
                   f"BSRC P VSS V = v(VDD,VSS) * ({rail} + {u} + ({l} - {u}) * abs(i(VSENSE)) / {LOAD_UA * 1e-6!r})\n"
                   f"VSENSE P {pin} 0\n.ends\n")
    return net


def run(kind: str, offsets: dict[str, tuple[float, float]], work: Path) -> bool:
    name = CELLS[kind][0]
    spec = cells.load(name)
    levels = run_tie_dc(spec, plant(kind, offsets, work / "net"), work / "sim", CORNERS)
    assert [lv.corner for lv in levels] == list(CORNERS), levels
    return all(lv.ok for lv in levels)


def _offsets(row: dict, loaded: bool) -> dict[str, tuple[float, float]]:
    """Rows: side above/below and value (the offset, fraction of VDD) at every corner; a
    one_of_many / inside row names `corner` (only that one at `value`, in direction `dir`,
    the others on the rail) or leaves it out (every corner at `value`)."""
    side = row.get("dir", row["side"])
    v = _sign(side) * float(row["value"])
    out = {}
    for cn in CORNERS:
        x = v if row.get("corner", cn) == cn else 0.0
        out[cn] = (0.0, x) if loaded else (x, x)   # unloaded rows: the load moves nothing
    return out


def _judge(kind: str, loaded: bool):
    def judge(row: dict, work: Path) -> bool:
        return run(kind, _offsets(row, loaded), work)
    return judge


JUDGES = {
    "tie_level_high": _judge("hi", False),
    "tie_level_high_loaded": _judge("hi", True),
    "tie_level_low": _judge("lo", False),
    "tie_level_low_loaded": _judge("lo", True),
}


# ---------------------------------------------------------------- sim/tristate.py
from scarpshift.sim.tristate import check_tristate  # noqa: E402

CASES = Path(__file__).parent / "cases" / "gates" / "netlist"
#: what the planted three-state pad does when nothing is past a limit: driven to VDD / 0,
#: released to the keeper's level, DIN at VDD / 0 (fractions of the supply each is judged on)
TRI_NOMINAL = {"dh": 1.0, "dl": 0.0, "rh": 1.0, "rl": 0.0, "oh": 1.0, "ol": 0.0}


def tri_netlist(levels: dict[str, dict[str, float]], rk: float, out: Path) -> Path:
    """scarp_gtri (tests/cases/gates/netlist/scarp_gtri) as a behavioural netlist. levels[corner]:
    dh / dl: the driven pad's level for a 1 / 0, fraction of VDD (pulled there by 1e6 S while OE
    is high); rh / rl: the released pad's level with the keeper high / low, fraction of VIO (a leak
    against the keeper's rk ohm, cell.yaml keeper_ohm: to VSS sized so that the pad stops at rh of VIO, from
    VIO so that it stops at rl); oh / ol: DIN's level for a 1 / 0, fraction of VDD (DIN is the pad's
    value at half its supply: VDD while driven, VIO while released). The corner is told by VDD
    (tt 1.2 V, ss 1.08 V)."""
    def p(k: str) -> str:
        tt, ss = levels["tt"][k], levels["ss"][k]
        return f"(v(VDD,VSS) > {SPLIT_V} ? {tt!r} : {ss!r})"

    on = "v(OE,VSS) > 0.5*v(VDD,VSS)"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(
        "* planted three-state pad (tests/gates_netlist.py)\n"
        ".subckt scarp_gtri OE A PAD DIN VDD VSS VIO\n"
        f"BDRV VSS PAD I = {on} ? ((v(A,VSS) > 0.5*v(VDD,VSS) ? {p('dh')} : {p('dl')}) * v(VDD,VSS) - v(PAD,VSS)) * 1e6 : 0\n"
        f"BLKH PAD VSS I = {on} ? 0 : v(PAD,VSS) * (1 - {p('rh')}) / ({rk!r} * {p('rh')})\n"
        f"BLKL VSS PAD I = {on} ? 0 : (v(VIO,VSS) - v(PAD,VSS)) * {p('rl')} / ({rk!r} * (1 - {p('rl')}))\n"
        f"BDIN DIN VSS V = (v(PAD,VSS) > 0.5 * ({on} ? v(VDD,VSS) : v(VIO,VSS)) ? {p('oh')} : {p('ol')}) * v(VDD,VSS)\n"
        ".ends\n")
    return out


def _tri_judge(key: str):
    """A row's value is the level `key` at every corner (or, with `corner`, at that corner only;
    the rest nominal); the verdict is the one the flow takes from check_tristate's results
    (flow.logic_step): every corner matched."""
    def judge(row: dict, work: Path) -> bool:
        levels = {cn: dict(TRI_NOMINAL) for cn in CORNERS}
        for cn in CORNERS:
            if row.get("corner", cn) == cn:
                levels[cn][key] = float(row["value"])
        spec = cells.load("scarp_gtri", CASES)
        net = tri_netlist(levels, float(spec.raw["logic"]["keeper_ohm"]), work / "scarp_gtri.spice")
        res = check_tristate(spec, net, work / "sim")
        assert [r.corner for r in res] == list(CORNERS) and all(r.vectors == 16 and r.released == 8 for r in res), res
        return all(r.ok for r in res)
    return judge


JUDGES.update({
    "tristate_driven_high": _tri_judge("dh"),
    "tristate_driven_low": _tri_judge("dl"),
    "tristate_released_high": _tri_judge("rh"),
    "tristate_released_low": _tri_judge("rl"),
    "tristate_output_high": _tri_judge("oh"),
    "tristate_output_low": _tri_judge("ol"),
})


# ---------------------------------------------------------------- char/margin.py
from scarpshift.char import faults, margin, overstress  # noqa: E402

MARGIN_CORNERS = ("tt", "ss", "ff")


def _by_corner(values: dict[str, float]) -> str:
    """A behavioural expression that is values[corner] at the corner the deck runs (told by
    VDD: ff 1.32 V, tt 1.2 V, ss 1.08 V)."""
    return f"(v(VDD,VSS) > 1.26 ? {values['ff']!r} : (v(VDD,VSS) > {SPLIT_V} ? {values['tt']!r} : {values['ss']!r}))"


def margin_netlist(stress: dict[str, float], out: Path) -> Path:
    """scarp_gmargin: the device's |Vds| at the corner's pad swing (the kit's I/O supply,
    overstress.io_supply) is stress[corner]: G is held at swing - stress."""
    g = {cn: overstress.io_supply(cn) - stress[cn] for cn in MARGIN_CORNERS}
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("* planted (tests/gates_netlist.py): |Vds| = |Vgd| = PAD - G\n"
                   ".subckt scarp_gmargin PAD VDD VSS\n"
                   "X0 PAD G G VSS sg13_lv_nmos w=1u l=0.13u\n"
                   f"BG G VSS V = {_by_corner(g)}\n.ends\n")
    return out


def _margin_judge(column: str, only: tuple[str, ...] = MARGIN_CORNERS, rest: float = 1.0):
    """value: the limiting device's stress (V) at the pad swing at every corner in `only`, or
    with `corner` at that one alone (the rest `rest`). The gate passes when, at every corner
    run, the margin reported (to 10 mV, as reports/stress_margin.md prints it) reaches the pad
    swing: the swing itself holds every device within the column's limit (vmax: the thin-oxide
    limit; vmax_vdd: the corner's own VDD, if higher)."""
    def judge(row: dict, work: Path) -> bool:
        stress = {cn: (float(row["value"]) if row.get("corner", cn) == cn else rest) for cn in MARGIN_CORNERS}
        spec = cells.load("scarp_gmargin", CASES)
        net = margin_netlist(stress, work / "scarp_gmargin.spice")
        ok = True
        for cn in only:          # one corner at a time: one ngspice at a time
            (m,) = margin.run(spec, net, work / "margin", (cn,))
            v = getattr(m, column)
            ok &= v is not None and round(v, 2) >= round(m.pad_swing, 2)
        return ok
    return judge


# ---------------------------------------------------------------- char/faults.py
def fault_netlist(vd: dict[str, float], i_ua: dict[str, float], out: Path) -> Path:
    """scarp_gfault, "damaged": X0's drain held at vd[corner] V (its DC |Vds| and |Vgd|), i_ua
    [corner] uA drawn from VDD."""
    out.parent.mkdir(parents=True, exist_ok=True)
    i = {cn: v * 1e-6 for cn, v in i_ua.items()}
    out.write_text("* planted (tests/gates_netlist.py): a damaged cell\n"
                   ".subckt scarp_gfault A VDD VSS\n"
                   "X0 D VSS VSS VSS sg13_lv_nmos w=1u l=0.13u\n"
                   f"BD D VSS V = {_by_corner({**vd, 'ff': vd['tt']})}\n"
                   f"BI VDD VSS I = {_by_corner({**i, 'ff': i['tt']})}\n"
                   "RA A VDD 1e9\n.ends\n")
    return out


def _fault_judge(expect: str, key: str):
    """The fault of scarp_gfault's cell.yaml that expects `expect`, judged (faults.verdict) on a
    damaged netlist at tt and ss. value: the planted quantity `key` (drain V, or supply uA) at
    every corner, or with `corner` at that one alone; the other quantity inside its limit
    unless the row sets `other`. The gate's verdict is the check's on the damaged cell: pass =
    it passes the cell as far as the stated reason goes, i.e. the fault is NOT caught; fail =
    caught."""
    def judge(row: dict, work: Path) -> bool:
        spec = cells.load("scarp_gfault", CASES)
        fault = next(f for f in spec.raw["faults"] if f["expect"] == expect)
        base = {"vd": 0.5, "i": 0.0}
        if "other" in row:
            base["i" if key == "vd" else "vd"] = float(row["other"])
        vals = {k: {cn: base[k] for cn in CORNERS} for k in base}
        for cn in CORNERS:
            if row.get("corner", cn) == cn:
                vals[key][cn] = float(row["value"])
        net = fault_netlist(vals["vd"], vals["i"], work / "scarp_gfault.spice")
        r = faults.verdict(spec, fault, net, work / "fault", CORNERS)
        return not r.caught
    return judge


JUDGES.update({
    "margin_thin_oxide": _margin_judge("vmax"),
    "margin_corner_vdd": _margin_judge("vmax_vdd", ("ff",)),
    "faults_overstress": _fault_judge("overstress", "vd"),
    "faults_static_current": _fault_judge("static current", "i"),
})
