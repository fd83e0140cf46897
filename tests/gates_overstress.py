"""Judges of the overstress gates (issue 34; table ``cases/gates/overstress.yaml``).

origin: written for scarp-shift (issue 34).

Each judge plants a cell: a copy of ``cases/gates/overstress/scarp_gate`` (its cell.yaml states
the limits as every library cell does: max_static_ua 1.0, level_tolerance 0.1, within_ns 2),
given the row's supplies and modes and a hand-written netlist in Magic's extracted style, and
runs the project's own checker on it, ``scarpshift.char.overstress.run`` (every mode at every
corner: transient, its DC operating point and the quasi-static sweep), as ``scarp overstress``
does. The verdict is read from the checker's failures of the gate's own kind:

- ``overstress: ...``                    dc_overstress, dc_overstress_hv (the transient's DC)
- ``quasi-static: overstress: ...``      qs_overstress, qs_overstress_hv (each held state)
- ``static current: S draws ... at DC``  static_current
- ``static current: ... into the hold``  static_current_hold
- ``quasi-static: static current: ...``  qs_static_current
- ``settle: N at DC ...``                settle_level
- ``settle: N not at ... within ...``    settle_within
- ``quasi-static: settle: ...``          qs_settle
- the refusal of an edge not shorter than its step (CellError): edge_step

What is planted is what the checker measures: a device's terminals on supplies at the row's
levels (its |Vgs|, |Vgd| or |Vds| is the supply's level), current sources between supplies
(a supply's static current is the planted source), and behavioural sources on the expected
nodes (a level off its target by a stated share of the core supply, or arriving a stated time
after the last edge). A planted case that fails for another reason than the one it plants (a
failure of another kind, or naming an item the row does not plant past its limit) is an error
of the case, raised, never read as a verdict.
"""
from __future__ import annotations

import re
import shutil
from pathlib import Path

import yaml

from scarpshift import cells
from scarpshift.char import overstress

HERE = Path(__file__).parent
TEMPLATE = HERE / "cases" / "gates" / "overstress" / "scarp_gate"
NAME = "scarp_gate"
#: the plant's timing (its cell.yaml): the one input edge at step_ns 5 ends at 5.1 ns (edge_ps 100)
LAST_EDGE_NS = 5.1

KINDS = {
    # model names and sizes; VM: the middle level the other terminal sits at, VW: the pMOS bulk
    "lv": {"n": "sg13_lv_nmos", "p": "sg13_lv_pmos", "size": "w=0.15u l=0.13u", "VM": 0.6, "VW": 1.25},
    "hv": {"n": "sg13_hv_nmos", "p": "sg13_hv_pmos", "size": "w=0.3u l=0.45u", "VM": 1.65, "VW": 3.35},
}
#: (quantity, polarity) -> drain, gate, source, type: the quantity is VX (the row's level) to
#: VSS, the other two are at most VX - VL or VX - VM; the device is off (a pMOS with its gate
#: on the highest terminal, an nMOS with its gate at or near the lowest)
PLANT = {
    ("vgs", "pos"): ("VM", "VX", "VSS", "p"), ("vgs", "neg"): ("VM", "VSS", "VX", "n"),
    ("vgd", "pos"): ("VSS", "VX", "VM", "p"), ("vgd", "neg"): ("VX", "VSS", "VM", "n"),
    ("vds", "pos"): ("VX", "VL", "VSS", "n"), ("vds", "neg"): ("VSS", "VL", "VX", "n"),
}
OWN = {
    "dc": r"^overstress: ",
    "qs": r"^quasi-static: overstress: ",
    "i_dc": r"^static current: \S+ draws .* at DC > ",
    "i_hold": r"^static current: \S+ draws .* into the hold > ",
    "i_qs": r"^quasi-static: static current: ",
    "lvl_dc": r"^settle: \S+ at DC is ",
    "lvl_within": r"^settle: \S+ not at .* within ",
    "lvl_qs": r"^quasi-static: settle: ",
}
FAMILY = {"dc": ("dc", "qs"), "i": ("i_dc", "i_hold", "i_qs"), "lvl": ("lvl_dc", "lvl_within", "lvl_qs")}


def _plant(work: Path, row: dict, pins: list[str], body: list[str], oc: dict):
    """The template cell with the row's overstress block and netlist, loaded as the flow loads it."""
    root = work / "cells"
    shutil.copytree(TEMPLATE, root / NAME)
    y = root / NAME / "cell.yaml"
    c = yaml.safe_load(y.read_text())
    if row.get("limits") == "default":     # the checker's own defaults, no limit stated
        for k in ("max_static_ua", "level_tolerance", "within_ns"):
            c["overstress"].pop(k)
    c["overstress"].update(oc)
    y.write_text(yaml.safe_dump(c, sort_keys=False))
    net = root / NAME / f"{NAME}.spice"
    net.write_text(f"* planted for the overstress gate row {row}\n.subckt {NAME} {' '.join(pins)}\n"
                   + "\n".join(body) + "\n.ends\n")
    return cells.load(NAME, root), net


def _verdict(res, own: str, allowed: tuple[str, ...], only=None, check=None) -> bool:
    """True if no failure of the gate's own kind. Failures of other kinds than ``allowed`` (the
    gate's own and its twins: the same planted excess read by the transient's DC, its hold and
    the quasi-static sweep) mean the planted case is wrong; so does a failure of the gate's own
    kind naming an item outside ``only`` (the items the row plants past the limit)."""
    mine = []
    for r in res:
        for f in r.failures:
            if not any(re.search(OWN[k], f) for k in allowed):
                raise AssertionError(f"planted case broken: {r.mode}@{r.corner}: unexpected failure: {f}")
            tag = f" {r.mode}@{r.corner} {f}"
            if check:
                check(tag)
            if re.search(OWN[own], f):
                mine.append(tag)
    if only is not None:
        for tag in mine:
            if not any(re.search(rf"(?<![\w@]){re.escape(o)}(?![\w@])", tag) for o in only):
                raise AssertionError(f"planted case broken: {tag.strip()} is not one of {only}")
    return not mine


# ---- DC |Vgs|, |Vgd|, |Vds|: the transient's DC and every held state of the quasi-static sweep

def _dc_gate(row: dict, work: Path, kind: str, own: str) -> bool:
    k = KINDS[kind]
    which = row.get("plant", "all")
    pairs = list(PLANT) if which == "all" else [tuple(which.split("-"))]
    body = ["XA A A A A sg13_lv_nmos w=0.15u l=0.13u"]       # the input's node (no current)
    for q, pol in pairs:
        d, g, s, t = PLANT[(q, pol)]
        body.append(f"X{q}_{pol} {d} {g} {s} {'VW' if t == 'p' else 'VSS'} {k[t]} {k['size']}")
    sup = {"VDD": "core", "VX": row["value"], "VM": k["VM"], "VL": 0.1, "VW": k["VW"]}
    if "vx" in row:          # modes of several levels: {mode: VX level (V, or an expression of core)}
        modes = {m: {"A": [0, 1], "supplies": {"VX": v}, **({"ramp": True} if m.startswith("ramp") else {})}
                 for m, v in row["vx"].items()}
    elif "steps" in row:     # VX stepped (a list of 0/1) in one mode: each held state judged
        modes = {"m": {"A": [0] + [1] * (len(row["steps"]) - 1), "VX": row["steps"]}}
    else:
        modes = {"m": {"A": [0, 1]}}
    spec, net = _plant(work, row, ["A", "VDD", "VX", "VM", "VL", "VW", "VSS"], body,
                       {"supplies": sup, "drive": {"A": "core"}, "modes": modes})
    res = overstress.run(spec, net, work / "w", corners=tuple(row.get("corners", ["tt"])))

    def named(tag: str) -> None:    # an excess is on a planted device, in the quantity it plants
        m = re.search(r"overstress: X(v\w\w)_(pos|neg)\(\S*\) DC (v\w\w)=", tag)
        if re.search(r"overstress: ", tag) and not (m and m.group(1) == m.group(3)
                                                    and (m.group(1), m.group(2)) in pairs):
            raise AssertionError(f"planted case broken: {tag.strip()} names no planted device and quantity")
    return _verdict(res, own, FAMILY["dc"], row.get("only"), named)


# ---- static current: per supply (VSS too) and per driven input

SUPPLIES = {"VDD": "core", "VDDA": "core", "VDDB": "2*core"}


def _current_gate(row: dict, work: Path, own: str) -> bool:
    # `sources`: [from, to, uA] as stated; else `split`: [from, to, share] of the row's value
    # (the item under test draws the value, e.g. [[A, VDD, 0.5], [A, VSS, 0.5]]: the input A)
    srcs = row.get("sources") or [[a, b, row["value"] * share]
                                  for a, b, share in row.get("split", [["VDD", "VSS", 1]])]
    body = ["XA A A A A sg13_lv_nmos w=0.15u l=0.13u"]
    body += [f"I{n} {a} {b} {ua:.12g}u" for n, (a, b, ua) in enumerate(srcs)]
    spec, net = _plant(work, row, ["A", *SUPPLIES, "VSS"], body,
                       {"supplies": dict(SUPPLIES), "drive": {"A": "core"}, "modes": {"m": {"A": [0, 1]}}})
    res = overstress.run(spec, net, work / "w", corners=tuple(row.get("corners", ["tt"])))
    planted = {x for a, b, _ in srcs for x in (a, b)}

    def named(tag: str) -> None:   # a supply with no planted source draws only the gate leakage
        m = re.search(r"static current: (\S+) draws", tag)
        if m and m.group(1) not in planted:
            raise AssertionError(f"planted case broken: {tag.strip()}: {m.group(1)} has no planted source")
    return _verdict(res, own, FAMILY["i"], row.get("only"), named)


# ---- expected levels: at DC, within the stated time after the last edge, quasi-static

def _target(want) -> str:
    """The planted node's target as a behavioural expression (the core supply's domain)."""
    if isinstance(want, str):
        return f"v({want})"
    return f"{float(want)}*v(VDD)"


def _level_gate(row: dict, work: Path, own: str) -> bool:
    if row["side"] in ("above", "below"):     # the table's value is the one planted node's excess
        (n,) = row["nodes"].values()
        assert abs(n.get("by", n.get("arrive_ns", 0))) == row["value"], f"row {row}: value is not what is planted"
    body = ["XA A A A A sg13_lv_nmos w=0.15u l=0.13u"]
    expect, pins = {}, []
    for node, n in row["nodes"].items():
        want = n["want"]
        expect[node] = want
        pins.append(node)
        body.append(f"X{node} {node} {node} {node} {node} sg13_lv_nmos w=0.15u l=0.13u")   # the node, probed
        if "at_v" in n:           # a fixed level, whatever the corner
            body.append(f"B{node} {node} VSS V={float(n['at_v'])}")
        elif "arrive_ns" in n:    # the target, reached this long after the last edge (1 ps step)
            t = (LAST_EDGE_NS + float(n["arrive_ns"])) * 1e-9
            # LATE is 1 until then and 0 from then on (0 at DC): the node starts a full swing off
            start = "v(VDD)" if want == 0 else "0"
            body += [f"VLATE_{node} LATE_{node} VSS DC 0 PWL(0 1 {t - 1e-12:.6e} 1 {t:.6e} 0)",
                     f"B{node} {node} VSS V={_target(want)}*(1-v(LATE_{node})) + {start}*v(LATE_{node})"]
        else:                     # off its target by a share of the corner's core supply
            body.append(f"B{node} {node} VSS V={_target(want)} + ({float(n['by'])})*v(VDD)")
    sup = {"VDD": "core", "VDDH": "2*core"}
    spec, net = _plant(work, row, ["A", *pins, *sup, "VSS"], body,
                       {"supplies": sup, "drive": {"A": "core"},
                        "modes": {"m": {"A": [0, 1], "expect": expect}}})
    res = overstress.run(spec, net, work / "w", corners=tuple(row.get("corners", ["tt"])))
    return _verdict(res, own, FAMILY["lvl"], row.get("only"))


# ---- an edge not shorter than its step is refused

def edge_step(row: dict, work: Path) -> bool:
    body = ["XA A A A A sg13_lv_nmos w=0.15u l=0.13u"]
    spec, net = _plant(work, row, ["A", "VDD", "VSS"], body,
                       {"supplies": {"VDD": "core"}, "drive": {"A": "core"},
                        "modes": {"m": {"A": [0, 1], "edge_ps": row["value"], "step_ns": row["step_ns"]}}})
    try:
        res = overstress.run(spec, net, work / "w", corners=("tt",))
    except cells.CellError as e:
        if "not shorter than the step" not in str(e):
            raise
        return False
    _verdict(res, "dc", ())     # the plant itself passes every other check
    return True


JUDGES = {
    "dc_overstress": lambda row, work: _dc_gate(row, work, "lv", "dc"),
    "dc_overstress_hv": lambda row, work: _dc_gate(row, work, "hv", "dc"),
    "qs_overstress": lambda row, work: _dc_gate(row, work, "lv", "qs"),
    "qs_overstress_hv": lambda row, work: _dc_gate(row, work, "hv", "qs"),
    "static_current": lambda row, work: _current_gate(row, work, "i_dc"),
    "static_current_hold": lambda row, work: _current_gate(row, work, "i_hold"),
    "qs_static_current": lambda row, work: _current_gate(row, work, "i_qs"),
    "settle_level": lambda row, work: _level_gate(row, work, "lvl_dc"),
    "settle_within": lambda row, work: _level_gate(row, work, "lvl_within"),
    "qs_settle": lambda row, work: _level_gate(row, work, "lvl_qs"),
    "edge_step": edge_step,
}
