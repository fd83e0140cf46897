"""README figures read from the build they describe (`scarp readme`; `make all` runs it).

A figure of the build is written in README.md between two HTML comments, the first naming
where it comes from (Markdown shows only the figure)::

    scarp_rxtol3: <!--fig size scarp_rxtol3-->53.28 x 7.56<!--/fig--> um

`scarp readme` rewrites every such figure from the build; `scarp readme --check` changes
nothing and exits 1 naming each figure that differs. Both refuse a figure of a kind the
build determines written without its source (`UNSOURCED`: an area, a cell's size or width,
a count of ngspice runs, gates, cases, devices or cells, a cell said to be drawn by a
placer), and a source they do not know. CI fails when `make all` changes README.md, as it
does for lib/.

Sources (`SOURCES`; CELL a cell folder's name):
    area CELL            prBoundary area in the built GDS, um^2 (as reports/area.md)
    size CELL            prBoundary width x height, um
    width CELL           prBoundary width, um
    family CELL          `family:` in the cell's cell.yaml
    cells FAMILY[,F2]    the cells of those families, in name order, as `name`, `name`
    ncells [FAMILY]      how many cells (of that family)
    devices CELL         devices in the cell's hand-written schematic
    runs                 ngspice runs `scarp liberty` makes for every cell at every corner
    gates | cases        gates and cases of tests/cases/gates/*.yaml (tests/test_28_gates.py)
    lib CORNER CELL PIN ATTR FMT   a pin attribute of lib/scarp_CORNER.lib, printed with FMT
    report FILE | KEY... | COLUMN  a table cell of reports/FILE: the first row whose
                         leading cells are the KEYs, in the column with that header
"""
from __future__ import annotations

import functools
import re
import sys
from pathlib import Path

import yaml

from .. import cells

README = cells.repo_root() / "README.md"
TAG = re.compile(r"<!--fig (?P<src>[^>]*?)-->(?P<val>.*?)<!--/fig-->")
OPEN = re.compile(r"<!--fig\b|<!--/fig-->")

NUM = r"\d+(?:\.\d+)?"
#: a figure or a list of them sharing one unit ("79.8 / 101.6 um^2"); a sourced one reads as §
LIST = rf"(?<![\w.§])(?P<n>(?:{NUM}|§)(?:\s*(?:/|,|and|or|to|-)\s*(?:{NUM}|§))*)"
#: figures of the build that may not appear without a source: kind -> pattern (one with a bare
#: number in its match is refused); "size" is width x one of the kit's row heights (_size_pattern)
UNSOURCED = {
    "area": re.compile(rf"{LIST}\s*(?:um|µm)(?:\^?2|²)"),
    "width": re.compile(rf"{LIST}\s*um (?:wide\b|`scarp_)"),
    "runs": re.compile(rf"{LIST} ngspice runs?\b"),
    "gates": re.compile(rf"{LIST} gates\b"),
    "cases": re.compile(rf"{LIST} cases\b"),
    "devices": re.compile(rf"{LIST} (?:devices|transistors)\b"),
    "cells": re.compile(rf"{LIST} (?:row |library )?cells\b"),
}
#: a sentence that says how a cell is drawn: every cell it names needs a family source
DRAWN = re.compile(r"\bdrawn\b", re.I)


def _size_pattern() -> re.Pattern:
    from .. import tech
    r = tech.row()
    heights = "|".join(re.escape(f"{h:g}") for h in (r.dh, r.height))
    return re.compile(rf"(?<![\w.])(?P<n>{NUM}) x (?:{heights})\b")


class ReadmeError(cells.CellError):
    """A README figure whose source cannot be read."""


@functools.lru_cache(maxsize=None)
def _spec(name: str):
    return cells.load(name)


@functools.lru_cache(maxsize=None)
def _box(name: str) -> dict:
    from ..flow import paths
    from .area import measure
    gds = paths(_spec(name).name)["gds"]
    if not gds.is_file():
        raise ReadmeError(f"{gds}: not built; run `make gds` (or `make all`) before `scarp readme`")
    return measure(gds, name)


def _one(args: list[str], what: str) -> str:
    if len(args) != 1:
        raise ReadmeError(f"needs one {what}, got {len(args)}")
    return args[0]


def _none(args: list[str]) -> str:
    if args:
        raise ReadmeError(f"takes no argument, got {' '.join(args)}")
    return ""


def _families(args: list[str]) -> list[str]:
    fams = set(",".join(args).split(",")) - {""}
    known = {s.family for s in cells.discover()}
    if fams - known:
        raise ReadmeError(f"no cell of family {', '.join(sorted(fams - known))}; known: {', '.join(sorted(known))}")
    return [s.name for s in cells.discover() if not fams or s.family in fams]


def _runs() -> int:
    from ..char.lib.corners import lib_corners
    from ..char.lib.simulate import runs
    return len(runs([s.name for s in cells.discover()], list(lib_corners())))


#: the gate tables: one per family of gates (tests/test_28_gates.py runs them)
GATE_TABLES = cells.repo_root() / "tests" / "cases" / "gates"


def gate_tables() -> dict[str, dict]:
    """{family: {gate: its table entry}} from GATE_TABLES."""
    return {f.stem: yaml.safe_load(f.read_text()) or {} for f in sorted(GATE_TABLES.glob("*.yaml"))}


@functools.lru_cache(maxsize=None)
def _liberty(corner: str):
    from ..char.lib.check import read
    p = cells.repo_root() / "lib" / f"scarp_{corner}.lib"
    if not p.is_file():
        raise ReadmeError(f"{p}: no such Liberty; corners are the lib/scarp_<corner>.lib files")
    return read(p)


def _lib(args: list[str]) -> str:
    if len(args) != 5:
        raise ReadmeError("needs CORNER CELL PIN ATTR FMT (e.g. tt scarp_lsbias Z max_transition .1f)")
    corner, cell, pin, attr, fmt = args
    from ..char.lib.check import _cells
    from ..verify.libcheck import LibCheckError, _pin
    c = _cells(_liberty(corner)).get(cell)
    if c is None:
        raise ReadmeError(f"lib/scarp_{corner}.lib has no cell {cell}")
    try:
        p = _pin(c, pin)
    except LibCheckError as e:
        raise ReadmeError(f"lib/scarp_{corner}.lib: {cell} has {e}") from None
    if p.get(attr) is None:
        raise ReadmeError(f"lib/scarp_{corner}.lib: {cell} pin {pin} has no {attr}")
    return format(float(p[attr]), fmt)


def _cells_of(line: str) -> list[str]:
    return [c.strip() for c in line.strip().strip("|").split("|")]


def _report(src: str) -> str:
    parts = [p.strip() for p in src.split("|")]
    if len(parts) < 3:
        raise ReadmeError("needs FILE | KEY... | COLUMN")
    name, keys, col = parts[0], parts[1:-1], parts[-1]
    f = cells.repo_root() / "reports" / name
    if not f.is_file():
        raise ReadmeError(f"{f}: no such report")
    head = None
    for line in f.read_text().splitlines():
        if not line.startswith("|"):
            head = None
            continue
        row = _cells_of(line)
        if head is None:
            head = row
        elif row[:len(keys)] == keys and col in head and not set(line) <= set("|-: "):
            return row[head.index(col)]
    raise ReadmeError(f"{f}: no table row {' | '.join(keys)} with a column {col!r}")


SOURCES = {
    "area": lambda a: f"{_box(_one(a, 'CELL'))['area']:.1f}",
    "size": lambda a: "{width:.2f} x {height:.2f}".format(**_box(_one(a, "CELL"))),
    "width": lambda a: f"{_box(_one(a, 'CELL'))['width']:.2f}",
    "family": lambda a: _spec(_one(a, "CELL")).family,
    "site": lambda a: _none(a) or _site(),
    "cells": lambda a: ", ".join(f"`{n}`" for n in _families([_one(a, "FAMILY[,FAMILY]")])),
    "ncells": lambda a: str(len(_families(a))),
    "devices": lambda a: str(len(_schematic(_one(a, "CELL")).devices)),
    "runs": lambda a: _none(a) or str(_runs()),
    "gates": lambda a: _none(a) or str(len([g for t in gate_tables().values() for g in t])),
    "cases": lambda a: _none(a) or str(sum(len(g["rows"]) for t in gate_tables().values() for g in t.values())),
    "lib": _lib,
}


def _site() -> str:
    from .. import tech
    r = tech.row()
    return f"{r.site_w:g} x {r.dh:g}"


def _schematic(name: str):
    from ..verify.netlist import top_subckt
    spec = _spec(name)
    return top_subckt(spec.cdl, name)


def value(src: str) -> str:
    """The figure a source names, as the README prints it."""
    kind, _, rest = src.strip().partition(" ")
    if kind == "report":
        return _report(rest)
    if kind not in SOURCES:
        raise ReadmeError(f"unknown source {kind!r}; known: {', '.join(sorted([*SOURCES, 'report']))}")
    return SOURCES[kind](rest.split())


def _fences(lines: list[str]) -> list[bool]:
    """Which lines are inside a ``` fence (or are one)."""
    out, inside = [], False
    for ln in lines:
        fence = ln.lstrip().startswith("```")
        inside ^= fence
        out.append(inside or fence)
    return out


def _sentences(text: str):
    """(line number, sentence) of the prose outside fences; a sentence is numbered by its first line."""
    lines = text.splitlines()
    code = _fences(lines)
    para: list[tuple[int, str]] = []
    for i, (ln, c) in enumerate([*zip(lines, code), ("", True)], 1):
        if ln.strip() and not c:
            para.append((i, ln.strip()))
            continue
        if not para:
            continue
        joined, starts = "", []
        for n, part in para:
            starts.append((len(joined), n))
            joined += part + " "
        pos = 0
        for sent in re.split(r"(?<=[.;:])\s+(?=[A-Z`(])", joined):
            at = joined.index(sent, pos)
            pos = at + len(sent)
            yield max(n for o, n in starts if o <= at), sent
        para = []


def problems(text: str, where: str = "README.md", whole: bool = True) -> tuple[str, list[str], list[str]]:
    """(the text with every figure from the build, its figures that differ from the build, what
    else is wrong with it); ``whole``: it is the README, which must give every cell's area."""
    out, stale, bad = [], [], []
    lines = text.splitlines(keepends=True)
    code = _fences([ln.rstrip("\n") for ln in lines])
    names = {s.name for s in cells.discover()}
    patterns = {**UNSOURCED, "size": _size_pattern()}
    for n, (ln, c) in enumerate(zip(lines, code), 1):
        def sub(m):
            try:
                v = value(m["src"])
            except (cells.CellError, ValueError) as e:
                bad.append(f"{where}:{n}: <!--fig {m['src']}-->: {str(e).splitlines()[0]}")
                return m[0]
            if v != m["val"]:
                stale.append(f"{where}:{n}: {m['src']} says {m['val']!r}, the build gives {v!r}; run `scarp readme`")
            return f"<!--fig {m['src']}-->{v}<!--/fig-->"
        new = TAG.sub(sub, ln)
        if len(OPEN.findall(ln)) != 2 * len(TAG.findall(ln)):
            bad.append(f"{where}:{n}: a <!--fig ...--> without its <!--/fig--> on the same line; close it there")
        if not c:
            bare = TAG.sub("§", ln)
            for kind, pat in patterns.items():
                for m in pat.finditer(bare):
                    if not re.search(r"\d", m["n"]):
                        continue
                    bad.append(f"{where}:{n}: {m[0]!r}: a figure of the build ({kind}) without its source; "
                               "write each number as <!--fig SOURCE-->number<!--/fig--> (SOURCES in "
                               "scarpshift/views/readme.py), or move it to docs/history.md if it is history")
        out.append(new)
    shown = {m["src"].split()[1] for m in TAG.finditer(text) if m["src"].split()[:1] == ["area"]
             and len(m["src"].split()) == 2}
    for cell in sorted(names - shown) if whole else []:
        bad.append(f"{where}: no area figure of `{cell}`; add its row to the cell table "
                   f"(<!--fig area {cell}-->?<!--/fig-->) and run `scarp readme`")
    for n, s in _sentences(text):
        if not DRAWN.search(TAG.sub(" ", s)):
            continue
        told = set()
        for m in TAG.finditer(s):
            kind, _, rest = m["src"].partition(" ")
            if kind == "family":
                told.add(rest.strip())
            elif kind == "cells":
                told |= set(re.findall(r"`(\w+)`", m["val"]))
        named = set(re.findall(r"`(scarp_\w+)`", TAG.sub(" ", s))) & names
        for cell in sorted(named - told):
            bad.append(f"{where}:{n}: says how `{cell}` is drawn without its source; "
                       f"name its family as <!--fig family {cell}-->...<!--/fig-->")
    return "".join(out), stale, bad


def run(path: Path, check: bool = False) -> int:
    """`scarp readme [--check] [--file PATH]`: rewrite (or only check) the figures of ``path``;
    nothing is written while a figure has no source or a source cannot be read."""
    if not path.is_file():
        raise ReadmeError(f"{path}: no such file; give the README with --file")
    text = path.read_text()
    new, stale, bad = problems(text, path.name)
    for b in (stale + bad if check else bad):
        print(b, file=sys.stderr)
    if bad:
        return 1
    if check:
        print(f"{path.name}: {len(TAG.findall(text))} figures, {len(stale)} differ from the build")
        return 1 if stale else 0
    if new != text:
        path.write_text(new)
    print(f"{path.name}: {len(TAG.findall(new))} figures from the build, {len(stale)} rewritten")
    return 0
