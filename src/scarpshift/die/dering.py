"""The rings as routed on the die: an ngspice deck from the die's final netlist and its
extracted wiring, instead of cells side by side (measure.ring_deck).

- Wiring: the routed die's SPEF (6_final.spef, written by ORFS's final report with OpenRCX
  and the platform's rcx_patterns.rules): every resistor and every capacitance of each net
  the ring touches, node by node. A coupling capacitance to a net outside the deck goes to
  ground (VSS): the neighbour is held still.
- Cells: our cells from their Magic-extracted netlists with parasitic caps
  (measure.extract_all), the kit's standard cells from the kit's netlist.
- Which instances: the ring's own (the enable nand and every pair, found by their names in
  die/scarp_die.v) and every instance with a pin on one of the ring's nets (the divider's
  first flop, any buffer the flow added). A deck input that nothing in the deck drives is
  tied: the enable gets the start pulse, any other (the reset) is held at VDD (released).
- Supplies ideal (the PDN's resistance is not in the deck).
"""
from __future__ import annotations

import re
from collections import defaultdict
from dataclasses import dataclass, field
from pathlib import Path

from .. import tech
from ..sim.corners import corner
from ..sim.ngspice import subckt_pins

SUPPLIES = ("VDD", "VSS", "VDD2", "VDDH")


class DeckError(RuntimeError):
    pass


@dataclass
class Net:
    name: str
    conn: list[tuple[str, str, str]] = field(default_factory=list)   # (inst, pin, I/O/B)
    caps: list[tuple[str, str | None, float]] = field(default_factory=list)  # node, other, F
    res: list[tuple[str, str, float]] = field(default_factory=list)


def _unescape(s: str) -> str:
    return s.replace("\\", "")


def read_spef(path: Path) -> tuple[dict[str, Net], dict[str, str]]:
    """Nets by name, and the instance name of every map index used in node names."""
    text = Path(path).read_text()
    names: dict[str, str] = {}
    m = re.search(r"^\*NAME_MAP\s*\n(.*?)(?=^\*(?:PORTS|D_NET|POWER_NETS|GROUND_NETS)\b)", text, re.M | re.S)
    if not m:
        raise DeckError(f"{path}: no *NAME_MAP; is this a SPEF from OpenROAD's write_spef?")
    for ln in m.group(1).splitlines():
        p = ln.split(None, 1)
        if len(p) == 2 and p[0].startswith("*"):
            names[p[0]] = _unescape(p[1].strip())
    cu = {"PF": 1e-12, "FF": 1e-15, "NF": 1e-9}[re.search(r"^\*C_UNIT\s+1\s+(\w+)", text, re.M).group(1).upper()]
    nets: dict[str, Net] = {}
    for blk in re.finditer(r"^\*D_NET\s+(\S+)\s+\S+\s*\n(.*?)^\*END", text, re.M | re.S):
        net = Net(names.get(blk.group(1), blk.group(1)))
        sect = None
        for ln in blk.group(2).splitlines():
            t = ln.split()
            if not t:
                continue
            if t[0] in ("*CONN", "*CAP", "*RES"):
                sect = t[0]
                continue
            if sect == "*CONN" and t[0] == "*I":
                inst, pin = t[1].rsplit(":", 1)
                net.conn.append((names.get(inst, inst), pin, t[2]))
            elif sect == "*CONN" and t[0] == "*P":
                net.conn.append(("", names.get(t[1], t[1]), t[2]))
            elif sect == "*CAP" and len(t) == 3:
                net.caps.append((t[1], None, float(t[2]) * cu))
            elif sect == "*CAP" and len(t) == 4:
                net.caps.append((t[1], t[2], float(t[3]) * cu))
            elif sect == "*RES":
                net.res.append((t[1], t[2], float(t[3])))
        nets[net.name] = net
    if not nets:
        raise DeckError(f"{path}: no *D_NET; was the die routed and extracted?")
    return nets, names


def read_instances(verilog: Path) -> dict[str, tuple[str, dict[str, str]]]:
    """Instance -> (master, {pin: net}) from a flat structural netlist (6_final.v)."""
    text = Path(verilog).read_text()
    out = {}
    for m in re.finditer(r"^\s*(\w+)\s+(\\\S+|\w+)\s*\((.*?)\);", text, re.M | re.S):
        master, inst, body = m.group(1), _unescape(m.group(2)), m.group(3)
        if master in ("module", "input", "output", "inout", "wire", "assign"):
            continue
        pins = {p: _unescape(n).strip() for p, n in re.findall(r"\.(\w+)\s*\(\s*(\\\S+\s|[^)]*?)\s*\)", body)}
        out[inst] = (master, pins)
    if not out:
        raise DeckError(f"{verilog}: no instances read")
    return out


def node(name: str) -> str:
    """A SPEF node (`*12:3`, `*203:Y`) or net name as an ngspice node name."""
    return "n_" + re.sub(r"[^A-Za-z0-9_]", "_", name)


def ring_instances(kind: str, npair: int) -> list[str]:
    if kind == "lv":
        own = ["u_lv_en"] + [f"ring[{i}].u_lv_{s}" for i in range(npair) for s in ("up", "dn")]
    else:
        own = ["u_hv_en"] + [f"ring[{i}].u_hv_{s}" for i in range(npair) for s in ("up", "dn")]
    return own


def build_deck(kind: str, cn: str, spef: Path, verilog: Path, netlists: dict[str, Path],
               kit_std: Path, head: list[str], npair: int, t_stop: float,
               en: str) -> tuple[str, dict]:
    """The deck and what it holds ({"instances", "nets", "probe"})."""
    nets, idx = read_spef(spef)
    inv = {v: k for k, v in idx.items()}
    insts = read_instances(verilog)
    own = ring_instances(kind, npair)
    for n in own:
        if n not in insts:
            raise DeckError(f"{verilog}: no instance {n}; was die/scarp_die.v changed?")
    ring_nets = {net for n in own for p, net in insts[n][1].items() if net not in SUPPLIES}
    # the enable's input pad is not in the deck: the pulse source stands in for it
    keep = list(own) + sorted({i for i, (m, pins) in insts.items() if i not in own
                               and not m.startswith("sg13g2_IOPad")
                               and any(net in ring_nets for net in pins.values())})
    deck_nets = {net for i in keep for net in insts[i][1].values()} - set(SUPPLIES)
    pad_pins = {(i, p) for i, (m, pins) in insts.items() if m.startswith("sg13g2_IOPad")
                for p in pins}
    # the node of an instance pin in the SPEF ("*<idx>:<pin>"), else the net's own node
    def pin_node(inst: str, pin: str, net: str) -> str:
        if net in nets and inst in inv:
            return node(f"{inv[inst]}:{pin}")
        return node(net)
    lines = list(head)
    en_net = {"lv": "enlv", "hv": "enhv"}[kind]
    driven = set()
    for net in deck_nets:
        if net in nets and any(d == "O" and i in keep for i, _, d in nets[net].conn):
            driven.add(net)
    if en_net not in deck_nets:
        raise DeckError(f"{verilog}: the ring's enable net {en_net} is not on its nand")
    nres = ncap = 0
    for net in sorted(deck_nets):
        if net not in nets:
            continue          # a net with no wiring (a pin tied inside the cell row)
        n = nets[net]
        for a, b, r in n.res:
            lines.append(f"R{nres} {node(a)} {node(b)} {max(r, 1e-3):.6g}")
            nres += 1
        for a, b, cf in n.caps:
            if cf <= 0:
                continue
            other = _net_of(b, idx, nets) if b is not None else None
            if other is None or other not in deck_nets:
                lines.append(f"C{ncap} {node(a)} VSS {cf:.6g}")   # to ground (see above)
            elif other > net:
                lines.append(f"C{ncap} {node(a)} {node(b)} {cf:.6g}")
            else:
                continue      # the same coupling, listed again under the other net

            ncap += 1
        # every instance pin node joined to the net's routed nodes by the SPEF's resistors;
        # a net without resistors: pins and the net node are one node
        if not n.res:
            for i, p, _ in n.conn:
                if i in keep:
                    lines.append(f"Rj{nres} {node(f'{inv[i]}:{p}')} {node(net)} 1e-3")
                    nres += 1
    for i in keep:
        master, pins = insts[i]
        src = netlists.get(master, kit_std)
        order = subckt_pins(src, master)
        conn = []
        for p in order:
            if p in SUPPLIES:
                conn.append(p)
            elif p in pins:
                conn.append(pin_node(i, p, pins[p]))
            else:
                raise DeckError(f"{verilog}: pin {p} of {i} ({master}) not connected")
        lines.append(f"X{re.sub(r'[^A-Za-z0-9_]', '_', i)} {' '.join(conn)} {master}")
    # deck inputs no instance of the deck drives
    # (a net the SPEF does not hold has one pin: an output nothing reads, left as it is)
    ties = {net: "VDD" for net in sorted(deck_nets - driven) if net != en_net and net in nets}
    for i in keep:
        for p, net in insts[i][1].items():
            if net in ties:
                lines.append(f"Rt{nres} {pin_node(i, p, net)} VDD 1e-3")
                nres += 1
            if net == en_net:
                lines.append(f"Re{nres} {pin_node(i, p, net)} EN 1e-3")
                nres += 1
    lines.append(en)   # the enable source (measure.en_source)
    # probes: the nand's output pin (the ring's first 1.2 V node) and its ring input
    nand = own[0]
    _, np_ = insts[nand]
    other = [p for p, net in np_.items() if p != "Y" and net != en_net]
    if len(other) != 1:
        raise DeckError(f"{verilog}: {nand} should have one ring input besides {en_net}")
    p0, p1 = pin_node(nand, "Y", np_["Y"]), pin_node(nand, other[0], np_[other[0]])
    lines += [".control", "set noaskquit", "option method=gear",
              f"tran 5p {t_stop:.3e} uic", f"wrdata ring.txt v({p0}) v({p1})", "echo RESULT done 1",
              ".endc", ".end", ""]
    info = {"instances": keep, "nets": sorted(deck_nets), "tied_high": sorted(ties),
            "resistors": nres, "capacitors": ncap,
            "wire_cap_ff": {net: sum(cf for _, _, cf in nets[net].caps) * 1e15
                            for net in sorted(ring_nets) if net in nets}}
    return "\n".join(lines), info


def _net_of(nd: str, idx: dict[str, str], nets: dict[str, Net]) -> str | None:
    """The net a SPEF node belongs to: `*<net>:<k>` names the net, `*<inst>:<pin>` an
    instance pin (looked up in the nets' connections)."""
    base, _, tail = nd.partition(":")
    name = idx.get(base, base)
    if name in nets:
        return name
    for n in nets.values():
        if any(i == name and p == tail for i, p, _ in n.conn):
            return n.name
    return None
