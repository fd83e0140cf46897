"""From the decks' RESULT values to Liberty quantities (ns, pF, pJ, pW), as plain dicts
(written to build/char/<corner>/<cell>.json)."""
from __future__ import annotations

from .corners import LibCorner
from .model import Arc, LibCell
from .stimuli import Point


def arc_tables(cell: LibCell, arc: Arc, c: LibCorner, pts: list[Point], res: dict[str, float]) -> dict:
    """cell_rise/fall, rise/fall_transition (ns), rise/fall energy per rail (pJ, the load's
    C*V*dV taken out of the output's rail on its rising edge), input charge (pC)."""
    if arc.ttype == "tristate":
        return _tristate_tables(cell, arc, c, pts, res)
    pos = arc.sense == "positive_unate"
    out_rail = cell.domain[arc.out]
    lo, hi = c.volts(cell.low_domain.get(arc.out, "VSS")), c.volts(out_rail)
    t = {"cell_rise": [], "cell_fall": [], "rise_transition": [], "fall_transition": [],
         "rise_power": {r: [] for r in cell.powers}, "fall_power": {r: [] for r in cell.powers},
         "qin_rise": [], "qin_fall": []}
    for p in pts:
        k = p.k
        rise_e, fall_e = (1, 2) if pos else (2, 1)
        t["cell_rise"].append(res[f"d{rise_e}_{k}"] * 1e9)
        t["cell_fall"].append(res[f"d{fall_e}_{k}"] * 1e9)
        t["rise_transition"].append(res[f"t{rise_e}_{k}"] * 1e9)
        t["fall_transition"].append(res[f"t{fall_e}_{k}"] * 1e9)
        for r in cell.powers:
            v = c.volts(r)
            for e, key in ((rise_e, "rise_power"), (fall_e, "fall_power")):
                q = res[f"q{r}{e}_{k}"] - res[f"i{r}{e}_{k}"] * p.period
                energy = -v * q
                if key == "rise_power" and r == out_rail:
                    energy -= p.load * (hi - lo) * hi
                t[key][r].append(energy * 1e12)
        # input charge: the input rises on edge 1, falls on edge 2
        t["qin_rise"].append(-res[f"qin1_{k}"] * 1e12)
        t["qin_fall"].append(res[f"qin2_{k}"] * 1e12)
    return t


def leakage(cell: LibCell, c: LibCorner, vectors: list[tuple], res: dict[str, float]) -> list[dict]:
    """Per input vector: power drawn from every rail and input (pW)."""
    out = []
    for v, vec in enumerate(vectors):
        pw = sum(c.volts(r) * res[f"i{r}_{v}"] for r in cell.powers)
        pw += sum(c.volts(cell.in_dom(q)) * b * res[f"iin{q}_{v}"] for q, b in zip(cell.when_pins, vec)
                  if f"iin{q}_{v}" in res)
        out.append({"vector": list(vec), "power_pw": pw * 1e12})
    return out


def _tristate_tables(cell: LibCell, arc: Arc, c: LibCorner, pts: list[Point], res: dict[str, float]) -> dict:
    """One driven level of a three-state arc: the enable edge (input rising: delay, transition,
    energy per rail as a combinational edge) and the disable edge (input falling: delay to the
    pad leaving its level, its transition through the pull resistor)."""
    lo, hi = c.volts(cell.low_domain.get(arc.out, "VSS")), c.volts(cell.domain[arc.out])
    t = {"enable": [], "enable_transition": [], "disable": [], "disable_transition": [],
         "enable_power": {r: [] for r in cell.powers}, "qin_rise": [], "qin_fall": []}
    for p in pts:
        k = p.k
        t["enable"].append(res[f"d1_{k}"] * 1e9)
        t["enable_transition"].append(res[f"t1_{k}"] * 1e9)
        t["disable"].append(res[f"d2_{k}"] * 1e9)
        t["disable_transition"].append(res[f"t2_{k}"] * 1e9)
        for r in cell.powers:
            energy = -c.volts(r) * (res[f"q{r}1_{k}"] - res[f"i{r}1_{k}"] * p.period)
            if arc.level and r == cell.domain[arc.out]:
                energy -= p.load * (hi - lo) * hi
            t["enable_power"][r].append(energy * 1e12)
        t["qin_rise"].append(-res[f"qin1_{k}"] * 1e12)
        t["qin_fall"].append(res[f"qin2_{k}"] * 1e12)
    return t
