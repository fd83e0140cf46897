"""Judges of the block's gates (tests/cases/gates/block.yaml), issue 34.

Nothing here runs ORFS or the block flow. The sign-off settings are planted into OpenSTA's
own write_sdc output of block/scarp_block.sdc (tests/cases/gates/block/written.sdc) and judged
by ``signoff.parse_written`` + ``signoff.compare`` against the kit's files (``signoff.kit``);
the STA results are planted as the log that ``pnr.sta``'s script prints (its SCARP_ lines and
OpenSTA's report_check_types text) and read by ``pnr.read_sta``, one log per sign-off corner of
the kit (``signoff.corners``: 3 of its own, 9 alternative); the verdict is ``pnr.ok``, the one
``scarp block`` exits with."""
from __future__ import annotations

import re
from pathlib import Path

from scarpshift.block import pnr, signoff

HERE = Path(__file__).parent / "cases" / "gates" / "block"
WRITTEN = HERE / "written.sdc"


# ---------------------------------------------------------------- sign-off settings (signoff.py)
def _num(v: float) -> str:
    return repr(round(float(v), 9))


def plant_sdc(row: dict) -> str:
    """written.sdc with the row's settings: `uncertainty` {setup, hold} (ns), `derate`
    {early, late}, `max_fanout`, `load` {port: pF} or all: pF, `io_delay` {port: % of the
    period} or all: %, `driving_cell` {port: cell/pin} or all: cell/pin. Anything not named
    stays as write_sdc wrote it (the kit's values)."""
    text = WRITTEN.read_text()
    period = float(re.search(r"^create_clock -name clk -period ([\d.]+)", text, re.M).group(1))
    u = row.get("uncertainty")
    if u is not None:
        lines = (f"set_clock_uncertainty {_num(u['setup'])} clk\n" if u["setup"] == u["hold"] else
                 f"set_clock_uncertainty -setup {_num(u['setup'])} clk\nset_clock_uncertainty -hold {_num(u['hold'])} clk\n")
        text, n = re.subn(r"^set_clock_uncertainty .*\n", lines, text, flags=re.M)
        assert n == 1
    for edge, v in (row.get("derate") or {}).items():
        text, n = re.subn(rf"^set_timing_derate -{edge} .*$", f"set_timing_derate -{edge} {_num(v)}", text, flags=re.M)
        assert n == 1
    if "max_fanout" in row:
        text, n = re.subn(r"^set_max_fanout \S+", f"set_max_fanout {_num(row['max_fanout'])}", text, flags=re.M)
        assert n == 1

    def per_port(key: str, pattern: str, fmt) -> None:
        nonlocal text
        want = row.get(key)
        if want is None:
            return
        hit = set()

        def sub(m):
            port = m.group("port")
            v = want.get(port, want.get("all")) if isinstance(want, dict) else want
            if v is None:
                return m.group(0)
            hit.add(port)
            return fmt(m, v)
        text = re.sub(pattern, sub, text, flags=re.M)
        named = set(want) - {"all"} if isinstance(want, dict) else set()
        assert hit and named <= hit, f"{key}: ports {sorted(named - hit)} not in {WRITTEN}"

    per_port("load", r"^set_load -pin_load (?P<v>\S+) \[get_ports \{(?P<port>[^}]+)\}\]$",
             lambda m, v: m.group(0).replace(m.group("v"), _num(v), 1))
    per_port("io_delay", r"^set_(?:input|output)_delay (?P<v>\S+) -clock .*\[get_ports \{(?P<port>[^}]+)\}\]$",
             lambda m, v: m.group(0).replace(m.group("v"), _num(float(v) / 100 * period), 1))
    per_port("driving_cell", r"^set_driving_cell -lib_cell (?P<v>\S+) -pin \{(?P<pin>\w+)\} .*\[get_ports \{(?P<port>[^}]+)\}\]$",
             lambda m, v: m.group(0).replace(f"-lib_cell {m.group('v')} -pin {{{m.group('pin')}}}",
                                             "-lib_cell {} -pin {{{}}}".format(*v.split("/")), 1))
    return text


def settings(row: dict, work: Path) -> bool:
    text = plant_sdc(row)
    (work / "planted.sdc").write_text(text)
    return signoff.compare(signoff.kit(), signoff.parse_written(text)) == []


def _setting(key: str, sub: str | None = None):
    """value: the setting (all ports / both edges); a one_of_many row names `item` (a port,
    or setup / hold, early / late) and `value` goes there only."""
    def judge(row: dict, work: Path) -> bool:
        v = row["value"]
        item = row.get("item")
        if key == "uncertainty":
            u = {"setup": 0.25, "hold": 0.25} if item else {"setup": v, "hold": v}
            if item:
                u[item] = v
            return settings({"uncertainty": u}, work)
        if key == "derate":
            return settings({"derate": {sub: v}}, work)
        if key == "max_fanout":
            return settings({"max_fanout": v}, work)
        return settings({key: {item: v} if item else {"all": v}}, work)
    return judge


# ---------------------------------------------------------------- the STA at every corner (pnr.py)
def corner_tags() -> dict[str, signoff.Corner]:
    """Every sign-off corner of the kit by the tag pnr.signoff_sta gives its run."""
    return {f"{c.name}{'_alt' if c.alternative else ''}": c for c in signoff.corners()}


def sta_log(setup: float | str, hold: float | str, violators: list[tuple[str, str, float, float, bool]]) -> str:
    """The log of pnr.sta's script: SCARP_ lines around OpenSTA's own report text. violators:
    (check, pin, limit, value, explained): an explained one is listed by the first
    report_check_types only (it goes once the three-state disable arcs are out), an unexplained
    one by both."""
    def table(vs):
        out = []
        for title, kind, col in (("max slew", "slew", "Slew"), ("max capacitance", "capacitance", "Cap"),
                                 ("max fanout", "fanout", "Fanout")):
            rows = [v for v in vs if v[0] == kind]
            if not rows:
                continue
            out += [title, "", f"{'Pin':<43}{'Limit':>5}{col:>12}{'Slack':>12}", "-" * 72]
            out += [f"{pin:<42}{lim:>6.3f}{val:>12.3f}{lim - val:>12.3f} (VIOLATED)" for _, pin, lim, val, _ in rows]
            out.append("")
        return "\n".join(out)

    n = {k: sum(1 for v in violators if v[0] == k) for k in ("slew", "capacitance")}
    left = [v for v in violators if not v[4]]
    return "\n".join([
        "Startpoint: t[1]$_DFF_PN0_ (rising edge-triggered flip-flop clocked by clk)",
        f"SCARP_WNS {setup}", f"SCARP_WNS_HOLD {hold}", f"SCARP_COUNTS {n['slew']} {n['capacitance']}",
        "SCARP_CHECKS_BEGIN", table(violators), "SCARP_CHECKS_END",
        "SCARP_THROUGH_BEGIN", "SCARP_PIN u_up3/X 1.4210000038146973", "SCARP_THROUGH_END",
        "SCARP_WORST_THROUGH u_up3/X 1.4210000038146973",
        "Startpoint: t[1]$_DFF_PN0_ (rising edge-triggered flip-flop clocked by clk)",
        "                              1.421   slack (MET)",
        "SCARP_RELEASE_ARCS 2", "SCARP_RELEASE_BEGIN", table(left), "SCARP_RELEASE_END", "SCARP_END", ""])


#: what every corner shows unless a row says otherwise: slack met, the block's one violator
#: (pad_io's slew, the released pad's, explained)
BASE_SETUP, BASE_HOLD = 0.5, 0.2
PAD_SLEW = ("slew", "pad_io", 2.507, 6.052, True)


def block(per_corner: dict[str, dict], work: Path, drop: tuple = (), extra: tuple = (), **over) -> bool:
    """pnr.ok on a BlockResult whose STA at each kit corner is read (pnr.read_sta) from a planted
    log; per_corner[tag] overrides setup / hold / violators of that corner; drop: corners with
    no STA run; extra: corners run a second time."""
    sta = {}
    tags = corner_tags()
    for tag, c in list(tags.items()) + [(f"{t}_again", tags[t]) for t in extra]:
        if tag in drop:
            continue
        o = per_corner.get(tag.removesuffix("_again"), {})
        log = work / f"sta_{tag}.log"
        log.write_text(sta_log(o.get("setup", BASE_SETUP), o.get("hold", BASE_HOLD), o.get("violators", [PAD_SLEW])))
        s = {"log": log, "corner": c.name, "alternative": c.alternative, "ours": c.ours, "rules": c.rules.name,
             "kit_libs": [p.name for p in c.kit_libs], "our_lib": f"scarp_{c.ours}.lib"}
        s.update(pnr.read_sta(log.read_text(), log))
        sta[tag] = s
    r = pnr.BlockResult(missing=over.get("missing", []), drc={"errors": over.get("drc_errors", 0)},
                        lvs={"match": over.get("lvs_match", True)}, sta=sta)
    return pnr.ok(r)


def _slack(key: str):
    """value: the slack (ns) at every corner, or with `corner`, at that one only."""
    def judge(row: dict, work: Path) -> bool:
        tags = [row["corner"]] if row.get("corner") else list(corner_tags())
        return block({t: {key: row["value"]} for t in tags}, work)
    return judge


def violators(row: dict, work: Path) -> bool:
    """value: how many violators of kind `check` at every corner (or at `corner` only) have
    no reason (they stay with the three-state disable arcs out); `explained` more that do."""
    kind = row["check"]
    lim, val = {"slew": (2.507, 2.6), "capacitance": (0.3, 0.33), "fanout": (10.0, 11.0)}[kind]
    vs = [PAD_SLEW] + [(kind, f"_{k}_/X", lim, val, False) for k in range(int(row["value"]))]
    vs += [(kind, f"u_trx{k}/PAD", lim, val, True) for k in range(int(row.get("explained", 0)))]
    tags = [row["corner"]] if row.get("corner") else list(corner_tags())
    return block({t: {"violators": vs} for t in tags}, work)


def corners(row: dict, work: Path) -> bool:
    """value: how many STA runs there are, one per kit corner, less the corners in `drop`,
    plus a second run of those in `extra`."""
    drop, extra = tuple(row.get("drop", [])), tuple(row.get("extra", []))
    assert len(corner_tags()) - len(drop) + len(extra) == row["value"], row
    return block({}, work, drop, extra)


def _count(key: str):
    def judge(row: dict, work: Path) -> bool:
        v = row["value"]
        if key == "missing":
            return block({}, work, missing=[f"scarp_missing_{k}" for k in range(int(v))])
        if key == "lvs_match":
            return block({}, work, lvs_match=v == "match")
        return block({}, work, **{key: v})
    return judge


JUDGES = {
    "signoff_clock_uncertainty": _setting("uncertainty"),
    "signoff_derate_early": _setting("derate", "early"),
    "signoff_derate_late": _setting("derate", "late"),
    "signoff_max_fanout": _setting("max_fanout"),
    "signoff_output_load": _setting("load"),
    "signoff_io_delay": _setting("io_delay"),
    "signoff_driving_cell": _setting("driving_cell"),
    "signoff_setup_slack": _slack("setup"),
    "signoff_hold_slack": _slack("hold"),
    "signoff_corners": corners,
    "pnr_violators": violators,
    "block_row_cells": _count("missing"),
    "block_drc_errors": _count("drc_errors"),
    "block_lvs": _count("lvs_match"),
}
