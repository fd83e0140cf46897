"""Judges of the layout gates (tests/cases/gates/layout.yaml): each plants the row's input and
runs the project's own check on it, returning that check's verdict (True: the gate passed).

- DRC: a planted ``*_full.lyrdb`` read as a finished kit DRC run (drc.read_run; `via: flow`:
  its count in the cell's record, flow.CellResult.ok); the retry loop of drc.run_drc with the
  tool's runs replaced by small processes that crash (a signal, through verify.tools.run),
  leave no report, or leave a clean one; and the kit's own DRC (run_drc.py) on a tiny
  klayout.db layout with gaps at and under the kit's rules.
- LVS: the kit LVS on a copy of a built cell with contacts taken away (lvs.run_cell_lvs); a
  real lvsdb of scarp_inv_1 (build/lvs, from make all's kit LVS run) with its circuit
  status or one pin pair edited (lvs.read_lvsdb), and with the kit's match / mismatch log
  (lvs.read_run, the lvsdb and log agreement).
- netgen: the real netgen (netgen.compare) on a small layout netlist against the inverter's
  schematic (cases/gates/layout/netgen).
- Net check, tie check: small klayout.db layouts (netcheck.check) and copies of the built
  tap and tie cells (build/gds, never modified) with contacts, implant, poly or wells edited,
  through the cell's LVS step (lvs.run_cell_lvs: net check or kit LVS, and
  netcheck.tie_faults).
- LEF: a small cell in GDS and a LEF text written from it, edited (lefcheck.check).
- kitxor: kit cells copied into a layout, with a square added on one layer (kitxor.compare).
- abutment: an abutment plan of kit cells built (abutment.build); the gate passes when every
  kit cell the plan names is in the array.
"""
from __future__ import annotations

import re
import shutil
import sys
from collections import Counter
from pathlib import Path

import klayout.db as kdb
import yaml

from scarpshift import cells, flow, tech
from scarpshift.block import abutment
from scarpshift.layout.gds import save_top
from scarpshift.verify import damage, drc, kitxor, lvs, netcheck, netgen, tools
from scarpshift.verify.netlist import top_subckt
from scarpshift.verify.tools import ToolError
from scarpshift.views import lefcheck

CASE = Path(__file__).parent / "cases" / "gates" / "layout"


def um(v: float) -> int:
    return int(round(v / tech.DBU))


def _layout(top: str) -> tuple[kdb.Layout, kdb.Cell]:
    ly = kdb.Layout()
    ly.dbu = tech.DBU
    return ly, ly.create_cell(top)


def _li(ly: kdb.Layout, name: str) -> int:
    return ly.layer(*tech.layer(name))


def _built(name: str) -> Path:
    gds = flow.BUILD / "gds" / f"{name}.gds"
    assert gds.is_file(), f"{gds}: not built (make all); the gate needs the built cell"
    return gds


# ---- DRC ----------------------------------------------------------------------------------

def _lyrdb(path: Path, top: str, per_rule: dict) -> Path:
    """A report database as the kit DRC writes it: one category per rule, n markers each."""
    import klayout.rdb as rdb
    db = rdb.ReportDatabase("planted")
    db.top_cell_name = top
    cell = db.create_cell(top)
    for k, (name, n) in enumerate(per_rule.items()):
        cat = db.create_category(name)
        for i in range(n):
            it = db.create_item(cell.rdb_id(), cat.rdb_id())
            it.add_value(kdb.DBox(i, k, i + 0.1, k + 0.1))
    path.parent.mkdir(parents=True, exist_ok=True)
    db.save(str(path))
    return path


def _drc_count(row, work: Path) -> bool:
    run_dir = work / "drc"
    _lyrdb(run_dir / "planted_full.lyrdb", "planted", row["per_rule"])
    (run_dir / "run.log").write_text("planted\n")
    r = drc.read_run("planted", run_dir)
    assert r.errors == row["value"], (r, row)
    if row.get("via") == "flow":   # the cell's record as flow.run_cell fills it, all else clean
        return flow.CellResult("planted", drc_errors=r.errors, drc_rules=r.by_rule,
                               lvs="MATCH (kit LVS)", netgen="MATCH").ok
    return r.clean


def _gaps_gds(work: Path, gaps: dict, top: str = "gaps") -> Path:
    """Two 0.2 um wide, 1 um long shapes per layer, facing across the gap (um), 5 um apart."""
    ly, c = _layout(top)
    x = 0.0
    for layer, gap in gaps.items():
        li = _li(ly, layer)
        c.shapes(li).insert(kdb.Box(um(x), 0, um(x + 0.2), um(1.0)))
        c.shapes(li).insert(kdb.Box(um(x + 0.2 + gap), 0, um(x + 0.4 + gap), um(1.0)))
        x += 5.0
    return save_top(ly, c, work / f"{top}.gds")


def _drc_attempts(row, work: Path) -> bool:
    """run_drc with its kit runs replaced: the runs before the `value`-th crash (killed by a
    signal) or leave no report; that one leaves a clean *_full.lyrdb."""
    top = "gaps"
    gds = _gaps_gds(work, {"Metal1": 0.18}, top)
    clean = _lyrdb(work / "clean.lyrdb", top, {"M1.b": 0})
    calls = []
    real = drc.run

    def fake(cmd, log, *a, **k):
        calls.append(cmd)
        run_dir = Path(next(x for x in cmd if x.startswith("--run_dir=")).split("=", 1)[1])
        if len(calls) < row["value"]:
            code = ("import os, signal; os.kill(os.getpid(), signal.SIGKILL)" if row["before"] == "crash"
                    else "pass")
        else:
            code = f"import shutil; shutil.copy({str(clean)!r}, {str(run_dir / (top + '_full.lyrdb'))!r})"
        return tools.run([sys.executable, "-c", code], log)

    drc.run = fake
    try:
        r = drc.run_drc(gds, top, work / "run")
    except ToolError:
        return False
    finally:
        drc.run = real
    assert len(calls) == row["value"], calls
    return r.clean


def _drc_spacing(row, work: Path) -> bool:
    """The kit's DRC on Metal1 at `value` and the other layers at their `gaps`."""
    gds = _gaps_gds(work, {"Metal1": row["value"], **row["gaps"]})
    r = drc.run_drc(gds, "gaps", work / "drc")
    return r.clean


# ---- LVS ----------------------------------------------------------------------------------

def _lvs_contacts(row, work: Path) -> bool:
    """A copy of the built cell whose source/drain piece `piece` keeps `value` contacts."""
    name = row["cell"]
    ly, c = damage._load(_built(name), name)
    li = _li(ly, "Cont")
    p = damage._sd_pieces(ly, c)[row["piece"]]
    pr = kdb.Region(p)
    hit = sorted((s for s in c.shapes(li).each() if (kdb.Region(s.polygon) - pr).is_empty()),
                 key=lambda s: (s.bbox().left, s.bbox().bottom))
    assert len(hit) >= 2, f"{name} piece {row['piece']}: {len(hit)} contact(s); the gate needs 2 or more"
    for s in hit[row["value"]:]:
        c.shapes(li).erase(s)
    gds = save_top(ly, c, work / "cell" / f"{name}.gds")
    return lvs.run_cell_lvs(cells.load(name), gds, work / "lvs").match


#: the kit LVS's database of scarp_inv_1 as `make all` leaves it (a tool's output: never
#: committed); run here when the build has none
BUILT_LVSDB = cells.repo_root() / "build" / "lvs" / "scarp_inv_1" / "scarp_inv_1.lvsdb"
_LVSDB: list[Path] = []
XREF_TOP = "X(scarp_inv_1 SCARP_INV_1 1"


def _lvsdb() -> Path:
    if not _LVSDB:
        if BUILT_LVSDB.is_file():
            _LVSDB.append(BUILT_LVSDB)
        else:
            import tempfile
            from scarpshift.layout.gds import write_gds
            work = Path(tempfile.mkdtemp(prefix="gates_lvsdb_"))
            spec = cells.load("scarp_inv_1")
            write_gds(spec, work / "scarp_inv_1.gds")
            lvs.run_cell_lvs(spec, work / "scarp_inv_1.gds", work / "lvs")
            _LVSDB.append(next((work / "lvs").glob("*.lvsdb")))
    return _LVSDB[0]


def _lvsdb_text(status: str = "match") -> str:
    LVSDB = _lvsdb()
    text = LVSDB.read_text()
    assert text.count(XREF_TOP) == 1, f"{LVSDB}: no top circuit pair {XREF_TOP!r}"
    return text.replace(XREF_TOP, f"X(scarp_inv_1 SCARP_INV_1 {status}")


def _lvs_status(row, work: Path) -> bool:
    """The top circuit pair's status set to `value`; `none`: the cross-reference left empty."""
    f = work / "scarp_inv_1.lvsdb"
    if row["value"] == "none":
        LVSDB = _lvsdb()
        text = LVSDB.read_text()
        assert text.count("\nZ(") == 1, f"{LVSDB}: no cross-reference section"
        f.write_text(text.split("\nZ(")[0] + "\nZ(\n)\n")
    else:
        f.write_text(_lvsdb_text(row["value"]))
    return lvs.read_lvsdb(f)[0]


def _lvs_pins(row, work: Path) -> bool:
    """One layout pin of the top circuit renamed (`layout_name`), or its pair in the
    cross-reference left without a layout pin (`drop`)."""
    text = _lvsdb_text()
    LVSDB = _lvsdb()
    lay, rest = text.split("\nH(", 1)          # the layout netlist, then schematic and xref
    pin = row["pin"]
    m = re.search(rf"\n  P\((\d+) I\({re.escape(pin)}\)\)", lay)
    assert m, f"{LVSDB}: no layout pin {pin}"
    pid = int(m.group(1))
    if "layout_name" in row:
        lay = lay.replace(m.group(0), f"\n  P({pid} I({row['layout_name']}))")
    if row.get("drop"):
        sch, xref = rest.split("\nZ(", 1)
        pair = re.search(rf"\n   P\({pid - 1} (\d+) (\w+)\)", xref)
        assert pair, f"{LVSDB}: no pin pair of layout pin {pin}"
        xref = xref.replace(pair.group(0), f"\n   P(() {pair.group(1)} {pair.group(2)})")
        rest = sch + "\nZ(" + xref
    f = work / "scarp_inv_1.lvsdb"
    f.write_text(lay + "\nH(" + rest)
    return lvs.read_lvsdb(f)[0]


def _lvs_log(row, work: Path) -> bool:
    """A finished kit LVS run: the lvsdb (top pair match or mismatch) and its run.log."""
    run_dir = work / "lvs"
    run_dir.mkdir(parents=True)
    (run_dir / "scarp_inv_1.lvsdb").write_text(_lvsdb_text(row["lvsdb"]))
    log = run_dir / "run.log"
    if row["log"]:
        shutil.copy(CASE / "lvs" / row["log"], log)
    else:
        log.write_text("run_lvs.py started\n")
    try:
        return lvs.read_run(run_dir)[0]
    except ToolError:
        return False


# ---- netgen -------------------------------------------------------------------------------

def _netgen(row, work: Path) -> bool:
    """The inverter as Magic extracts it, W of the nmos `value` (um, netgen_w_*) or 0.74,
    of the pmos `wp` or 1.12; `drop` a device, `rewire` its terminals, `ports` its pins;
    `layout`: a planted netlist of cell `top` (cases/gates/layout/netgen) instead."""
    if row.get("layout"):   # a planted netlist of two levels against its schematic
        top = row["top"]
        return netgen.compare(CASE / "netgen" / row["layout"], CASE / "netgen" / f"{top}.cdl", top,
                              work / "netgen").match
    wn = row["value"] if isinstance(row.get("value"), float) else 0.74
    dev = {"X0": f"Y A VSS VSS sg13_lv_nmos w={wn}u l=0.13u",
           "X1": f"Y A VDD VDD sg13_lv_pmos w={row.get('wp', 1.12)}u l=0.13u"}
    for d, nets in (row.get("rewire") or {}).items():
        dev[d] = nets + " " + dev[d].split(" ", 4)[4]
    if row.get("drop"):
        del dev[row["drop"]]
    lay = work / "scarp_inv_1_lvs.spice"
    lay.write_text(f"* planted extraction\n.subckt scarp_inv_1 {row.get('ports', 'VSS VDD Y A')}\n"
                   + "".join(f"{d} {t}\n" for d, t in dev.items()) + ".ends\n")
    return netgen.compare(lay, CASE / "netgen" / "scarp_inv_1.cdl", "scarp_inv_1", work / "netgen").match


# ---- net check ----------------------------------------------------------------------------

RAILS = {"VSS": (0.0, 0.44), "VDD": (3.56, 4.0)}   # y range of each Metal1 rail, x 0..2 um


def _netcheck(row, work: Path) -> bool:
    """Two Metal1 rails VDD and VSS, each labelled on Metal1.text. netcheck_split: the row's
    pin's rail in two halves `value` apart, each labelled; netcheck_labels: the pin's only
    label `label_off` beyond its rail's right edge, `extra` labelled pieces of metal the schematic
    lacks; netcheck_fet: GatPoly overlapping an Activ by `value`."""
    ly, c = _layout("nc")
    m1, t1 = _li(ly, "Metal1"), _li(ly, "Metal1.text")
    gate = row["gate"]
    for name, (y0, y1) in RAILS.items():
        yc = um((y0 + y1) / 2)
        if gate == "netcheck_split" and name == row["pin"]:
            c.shapes(m1).insert(kdb.Box(0, um(y0), um(1.0), um(y1)))
            c.shapes(m1).insert(kdb.Box(um(1.0 + row["value"]), um(y0), um(2.0), um(y1)))
            for x in (0.5, 1.5):
                c.shapes(t1).insert(kdb.Text(name, kdb.Trans(um(x), yc)))
            continue
        c.shapes(m1).insert(kdb.Box(0, um(y0), um(2.0), um(y1)))
        x = 2.0 + row["label_off"] if gate == "netcheck_labels" and name == row.get("pin") else 1.0
        c.shapes(t1).insert(kdb.Text(name, kdb.Trans(um(x), yc)))
    for i in range(row.get("extra", 0)):
        c.shapes(m1).insert(kdb.Box(um(0.5 + i), um(1.5), um(0.8 + i), um(2.0)))
        c.shapes(t1).insert(kdb.Text(f"X{i}", kdb.Trans(um(0.65 + i), um(1.75))))
    if gate == "netcheck_fet":
        c.shapes(_li(ly, "Activ")).insert(kdb.Box(um(0.5), um(1.5), um(1.5), um(2.0)))
        c.shapes(_li(ly, "GatPoly")).insert(kdb.Box(um(0.9), um(2.0 - row["value"]), um(1.03), um(2.5)))
    gds = save_top(ly, c, work / "nc.gds")
    ok, detail = netcheck.check(gds, "nc", ["VDD", "VSS"], tuple(row.get("must_join") or ()))
    return ok


# ---- tie check ----------------------------------------------------------------------------

def _cell_lvs(row, name: str, ly: kdb.Layout, c: kdb.Cell, work: Path) -> bool:
    """The edited copy through the cell's LVS step as `make all` runs it (lvs.run_cell_lvs:
    the net check or the kit's LVS, and the tie check netcheck.tie_faults with the cell's
    pins, devices and well-tap flag): a match needs no tie fault. `via: tie_check`: the tie
    check alone, with what run_cell_lvs gives it (where the net check or the kit's LVS would
    catch the same fault on its own, this shows the tie check's rule does)."""
    spec = cells.load(name)
    gds = save_top(ly, c, work / "cell" / f"{name}.gds")
    if row.get("via") == "tie_check":
        sch = top_subckt(spec.cdl, name)
        return not netcheck.tie_faults(gds, name, sch.pins, bool(sch.devices),
                                       "WELLTAP" in str(spec.raw.get("lef_class", "")).upper())
    return lvs.run_cell_lvs(spec, gds, work / "lvs").match


def _keep_contacts(ly, c, tie, n: int) -> None:
    li = _li(ly, "Cont")
    hit = sorted(damage.tie_contacts(c, li, tie), key=lambda s: (s.bbox().left, s.bbox().bottom))
    assert len(hit) > n, f"a tie with {len(hit)} contact(s): keeping {n} changes nothing"
    for s in hit[n:]:
        c.shapes(li).erase(s)


def _ties(row, work: Path) -> bool:
    """A copy of the built cell whose tie `tie` (damage._ties order: the substrate ties, then
    the well tie; `all`: every tie) keeps `value` contacts, the others all theirs."""
    name = row["cell"]
    ly, c = damage._load(_built(name), name)
    ties = [p for _, p in damage._ties(ly, c)]
    for i, p in enumerate(ties):
        if row["tie"] == "all" or row["tie"] == i:
            _keep_contacts(ly, c, p, row["value"])
    return _cell_lvs(row, name, ly, c, work)


TAP = "scarp_tapdh"


def _tie_diffusion(row, work: Path) -> bool:
    """The tap's lower substrate tie with its pSD cut `value` short of its right edge, or a
    GatPoly `value` over its top edge."""
    ly, c = damage._load(_built(TAP), TAP)
    tie = next(p for k, p in damage._ties(ly, c) if k == "substrate").bbox()
    v = um(row["value"])
    if row["side"] == "psd_short":
        li = _li(ly, "pSD")
        psd = kdb.Region(c.shapes(li)).merged() - kdb.Region(
            kdb.Box(tie.right - v, tie.bottom - um(1), tie.right + um(1), tie.top + um(1)))
        c.shapes(li).clear()
        c.shapes(li).insert(psd)
    else:
        x = (tie.left + tie.right) // 2
        c.shapes(_li(ly, "GatPoly")).insert(kdb.Box(x - um(0.15), tie.top - v, x + um(0.15), tie.top + um(0.5)))
    return _cell_lvs(row, TAP, ly, c, work)


def _welltap(row, work: Path) -> bool:
    """The tap with an NWell box `value` below its NWell, or a hole in its NWell `value` above
    the NWell's bottom edge; `cut_tie`: that tie's contacts all gone."""
    ly, c = damage._load(_built(TAP), TAP)
    li = _li(ly, "NWell")
    nw = kdb.Region(c.shapes(li)).merged()
    b = nw.bbox()
    v = um(row["value"])
    x0, x1 = um(0.3), um(0.6)
    if row["side"] == "nwell_island":
        c.shapes(li).insert(kdb.Box(x0, b.bottom - um(0.5) - v, x1, b.bottom - v))
    elif row["side"] == "substrate_island":
        c.shapes(li).clear()
        c.shapes(li).insert(nw - kdb.Region(kdb.Box(x0, b.bottom + v, x1, b.bottom + um(0.5) + v)))
    if "cut_tie" in row:
        _keep_contacts(ly, c, [p for _, p in damage._ties(ly, c)][row["cut_tie"]], 0)
    return _cell_lvs(row, TAP, ly, c, work)


# ---- LEF against GDS ----------------------------------------------------------------------

# the planted cell (database units): boundary 2.88 x 7.56 um, rails VSS / VDD, pin A on
# Metal1, pin Y on Metal1 with a Via1 to its Metal2, and an unlabelled Metal1 (an obstruction)
BND = kdb.Box(0, 0, 2880, 7560)
SHAPES = {
    "VSS": [("Metal1", kdb.Box(0, -220, 2880, 220))],
    "VDD": [("Metal1", kdb.Box(0, 7340, 2880, 7780))],
    "A": [("Metal1", kdb.Box(500, 2000, 660, 3000))],
    "Y": [("Metal1", kdb.Box(1500, 2000, 1800, 3000)), ("Metal2", kdb.Box(1400, 2300, 2400, 2700))],
}
LABELS = {"VSS": (1440, 0), "VDD": (1440, 7560), "A": (580, 2500), "Y": (1650, 2200)}
OBS = [("Metal1", kdb.Box(500, 4500, 800, 5500)), ("Via1", kdb.Box(1555, 2405, 1745, 2595))]


def _lef_gds(name: str, gds_dir: Path, shift=(0, 0)) -> None:
    ly, c = _layout(name)
    c.shapes(_li(ly, "prBoundary.boundary")).insert(BND.moved(*shift))
    for pin, shapes in SHAPES.items():
        for layer, box in shapes:
            c.shapes(_li(ly, layer)).insert(box)
        c.shapes(_li(ly, "Metal1.text")).insert(kdb.Text(pin, kdb.Trans(*LABELS[pin])))
    for layer, box in OBS:
        c.shapes(_li(ly, layer)).insert(box)
    save_top(ly, c, gds_dir / f"{name}.gds")


def _grown(b: kdb.Box, side: str, d: int) -> kdb.Box:
    """The box with its edge on `side` (left/right/down/up, or all) moved out by d."""
    l, bo, r, t = b.left, b.bottom, b.right, b.top
    if side in ("left", "all"):
        l -= d
    if side in ("right", "all"):
        r += d
    if side in ("down", "all"):
        bo -= d
    if side in ("up", "all"):
        t += d
    return kdb.Box(l, bo, r, t)


def _rect(b: kdb.Box) -> str:
    return " ".join(f"{v * tech.DBU:.3f}" for v in (b.left, b.bottom, b.right, b.top))


def _macro(name: str, size=(2.88, 7.56), origin=(0.0, 0.0), pins=None, obs=None) -> str:
    out = [f"MACRO {name}", "  CLASS CORE ;", f"  ORIGIN {origin[0]:g} {origin[1]:g} ;",
           f"  FOREIGN {name} 0 0 ;", f"  SIZE {size[0]:g} BY {size[1]:g} ;"]
    for pin, shapes in pins.items():
        out += [f"  PIN {pin}", "    DIRECTION INOUT ;", "    PORT"]
        for layer, b in shapes:
            out += [f"      LAYER {layer} ;", f"        RECT {_rect(b)} ;"]
        out += ["    END", f"  END {pin}"]
    out.append("  OBS")
    for layer, b in obs:
        out += [f"    LAYER {layer} ;", f"      RECT {_rect(b)} ;"]
    out += ["  END", f"END {name}", ""]
    return "\n".join(out)


def _lef(row, work: Path) -> bool:
    """The planted cell (and a second copy, `macro: 1`) and a LEF of it, exact but for the
    row: lef_pin moves one edge of a pin RECT out by `value` (`grow`: which; `side: net`
    adds a RECT of A on Y's shape), lef_obs moves one edge of an OBS RECT (`of: pin`: of pin A's
    RECT) in by `value` (or drops it), lef_size_* / lef_origin set SIZE, ORIGIN or the boundary."""
    gate, side, v = row["gate"], row["side"], row["value"]
    gds_dir = work / "gds"
    names = ["lefcell", "lefcell2"]
    size, origin, shift = [2.88, 7.56], [0.0, 0.0], [0, 0]
    if gate == "lef_size_width":
        size[0] = v
    elif gate == "lef_size_height":
        size[1] = v
    elif gate == "lef_origin":
        k = 0 if side.endswith("_x") else 1
        if side.startswith("boundary"):
            shift[k] = um(v)
        else:
            origin[k] = v
    text = []
    for i, name in enumerate(names):
        pins = {p: list(s) for p, s in SHAPES.items()}
        obs = list(OBS)
        if i == row.get("macro", 0) and gate == "lef_pin":
            pin, layer = row["pin"], row.get("layer", "Metal1")
            k = next(j for j, (lay, _) in enumerate(pins[pin]) if lay == layer)
            if side == "net":
                if v == "other":       # a RECT of A on Y's Metal1 as well as its own
                    pins[pin].append(SHAPES["Y"][0])
            else:
                pins[pin][k] = (layer, _grown(pins[pin][k][1], row.get("grow", side), um(v)))
        if i == 0 and gate == "lef_obs" and row.get("of") == "pin":
            pins["A"][0] = ("Metal1", _grown(pins["A"][0][1], side, -um(v)))
        elif i == 0 and gate == "lef_obs":
            layer = row.get("layer", "Metal1")
            k = next(j for j, (lay, _) in enumerate(obs) if lay == layer)
            if row.get("grow") == "drop":
                del obs[k]
            else:
                obs[k] = (layer, _grown(obs[k][1], row.get("grow", side), -um(v)))
        _lef_gds(name, gds_dir, tuple(shift) if i == 0 else (0, 0))
        text.append(_macro(name, tuple(size) if i == 0 else (2.88, 7.56),
                           tuple(origin) if i == 0 else (0.0, 0.0), pins, obs))
    lef = work / "planted.lef"
    lef.write_text("VERSION 5.8 ;\n\n" + "\n".join(text) + "END LIBRARY\n")
    return not lefcheck.check(lef, gds_dir, names)


# ---- kit-equality XOR ---------------------------------------------------------------------

KIT_CELL = "sg13g2_nand2_1"


def _square_spot(reg: kdb.Region, window: kdb.Box, s: int) -> kdb.Box:
    """A square of side s inside window, at least 0.3 um from every shape of reg."""
    clear = um(0.3)
    for y in range(window.bottom + clear, window.top - clear - s, 50):
        for x in range(window.left + clear, window.right - clear - s, 50):
            b = kdb.Box(x, y, x + s, y + s)
            if (reg & kdb.Region(b.enlarged(clear, clear))).is_empty():
                return b
    raise AssertionError(f"no free spot of {s} dbu in {window}")


def _kitxor(row, work: Path) -> bool:
    """A copy of the kit's nand2_1 (in the row's `orient`: rotation, mirror), with a square of
    side `value` on `layer` (the side, or `layer`) where that layer has nothing; `row`:
    a double-height cell, the kit cell in that row (`value` square) and mirrored above it in
    the other row with a 1 nm square."""
    kit = kdb.Layout()
    kit.read(str(tech.kit_file(tech.STD_GDS)))
    ly, top = _layout("fake")
    h = um(tech.row().height)

    def place(t: kdb.Trans) -> None:
        c = ly.create_cell(f"part{len(list(ly.each_cell()))}")
        c.copy_tree(kit.cell(KIT_CELL))
        top.insert(kdb.CellInstArray(c.cell_index(), t))

    rot, mir = row.get("orient", [0, False])
    which = row.get("row")
    place(kdb.Trans(rot, mir, 0, 0))
    if which:
        place(kdb.Trans(kdb.Trans.M0, 0, 2 * h))
    top.flatten(True)
    layer = row.get("layer", row["side"] if row["side"] in kitxor.LAYERS else "Metal1")
    li = _li(ly, layer)
    reg = kdb.Region(top.begin_shapes_rec(li)).merged()
    whole = kdb.Region(top.begin_shapes_rec(_li(ly, "prBoundary.boundary"))).bbox()
    squares = []   # (window, side in dbu)
    if which:
        lower, upper = kdb.Box(whole.left, whole.bottom, whole.right, whole.bottom + h), \
            kdb.Box(whole.left, whole.bottom + h, whole.right, whole.top)
        at, other = (lower, upper) if which == "lower" else (upper, lower)
        squares = [(at, um(row["value"])), (other, 1)]
    else:
        squares = [(whole, um(row["value"]))]
    for window, s in squares:
        if s:
            top.shapes(li).insert(_square_spot(reg, window, s))
    gds = save_top(ly, top, work / "fake.gds")
    r = kitxor.compare(gds, "fake")
    assert r.compared, f"no kit cell of {KIT_CELL}'s size compared: {r}"
    return not r.equal


# ---- abutment array -----------------------------------------------------------------------

MIDDLE = [{"kit_pair": ["sg13g2_nand2_1", "sg13g2_nand2_1"]},
          {"kit_pair": ["sg13g2_inv_1", "sg13g2_inv_1"]}]   # 1.92 + 1.44 = 3.36 um wide


def _abutment(row, work: Path) -> bool:
    plan = work / "plan.yaml"
    plan.write_text(yaml.safe_dump({"middle": MIDDLE, "below": row["below"], "above": row["above"]}))
    gds = abutment.build(plan, work / "abut.gds", "scarp_abut_gate")
    ly = kdb.Layout()
    ly.read(str(gds))
    placed = Counter(i.cell.name for i in ly.cell("scarp_abut_gate").each_inst()
                     if i.cell.name != "sg13g2_fill_1")
    named = Counter(row["below"] + row["above"] + [n for m in MIDDLE for n in m["kit_pair"]])
    assert not placed - named, f"cells the plan does not name: {placed - named}"
    return placed == named


def _gate(fn, gate):
    return lambda row, work: fn({**row, "gate": gate}, work)


JUDGES = {
    "drc_count": _drc_count,
    "drc_attempts": _drc_attempts,
    "drc_spacing": _drc_spacing,
    "lvs_contacts": _lvs_contacts,
    "lvs_status": _lvs_status,
    "lvs_pins": _lvs_pins,
    "lvs_log": _lvs_log,
    "netgen_verdict": _netgen,
    "netgen_w_wide": _netgen,
    "netgen_w_narrow": _netgen,
    "netcheck_split": _gate(_netcheck, "netcheck_split"),
    "netcheck_labels": _gate(_netcheck, "netcheck_labels"),
    "netcheck_fet": _gate(_netcheck, "netcheck_fet"),
    "ties": _ties,
    "tie_diffusion": _tie_diffusion,
    "welltap_regions": _welltap,
    "lef_pin": _gate(_lef, "lef_pin"),
    "lef_obs": _gate(_lef, "lef_obs"),
    "lef_size_width": _gate(_lef, "lef_size_width"),
    "lef_size_height": _gate(_lef, "lef_size_height"),
    "lef_origin": _gate(_lef, "lef_origin"),
    "kitxor": _kitxor,
    "abutment_fit": _abutment,
}
