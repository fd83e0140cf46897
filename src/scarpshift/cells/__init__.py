"""Cell families and the cells of the library.

A *family* is a generator function registered with :func:`family`. A *cell* is a folder
``cells/<name>/`` holding ``cell.yaml`` (family, parameters, ports), its hand-written
schematic ``<name>.cdl`` and, where it has logic, ``<name>.v``. Cells are discovered
from that folder; there is no list of names anywhere.
"""
from __future__ import annotations

import importlib
import pkgutil
from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable

import yaml

FAMILIES: dict[str, Callable] = {}


class CellError(ValueError):
    """An unknown cell or a malformed cell folder."""


def family(name: str):
    def deco(fn):
        FAMILIES[name] = fn
        return fn
    return deco


def _load_families() -> None:
    for m in pkgutil.iter_modules(__path__):
        importlib.import_module(f"{__name__}.{m.name}")


def repo_root() -> Path:
    return Path(__file__).resolve().parents[3]


def cells_dir() -> Path:
    return repo_root() / "cells"


@dataclass
class CellSpec:
    name: str
    folder: Path
    family: str
    params: dict = field(default_factory=dict)
    ports: dict = field(default_factory=dict)
    function: str = ""
    raw: dict = field(default_factory=dict)

    @property
    def cdl(self) -> Path:
        return self.folder / f"{self.name}.cdl"

    @property
    def verilog(self) -> Path:
        return self.folder / f"{self.name}.v"

    def generate(self, layout):
        _load_families()
        try:
            gen = FAMILIES[self.family]
        except KeyError:
            raise CellError(f"{self.folder / 'cell.yaml'}: unknown family {self.family!r}; "
                            f"known: {', '.join(sorted(FAMILIES))}") from None
        return gen(layout, self)


def load(name: str, root: Path | None = None) -> CellSpec:
    folder = (root or cells_dir()) / name
    y = folder / "cell.yaml"
    if not y.is_file():
        known = ", ".join(c.name for c in discover(root)) or "none"
        raise CellError(f"{y}: no such cell {name!r}; known cells: {known}")
    try:
        raw = yaml.safe_load(y.read_text()) or {}
    except yaml.YAMLError as e:
        mark = getattr(e, "problem_mark", None)
        where = f"{y}:{mark.line + 1}" if mark is not None else str(y)
        what = getattr(e, "problem", None) or str(e).splitlines()[0]
        raise CellError(f"{where}: not valid YAML ({what}); fix the file") from None
    if not isinstance(raw, dict) or "family" not in raw:
        raise CellError(f"{y}: needs a 'family:' key naming its generator")
    if raw.get("name", name) != name:
        raise CellError(f"{y}: name {raw['name']!r} differs from its folder {name!r}")
    return CellSpec(name, folder, raw["family"], raw.get("params") or {}, raw.get("ports") or {},
                    raw.get("function", ""), raw)


def discover(root: Path | None = None) -> list[CellSpec]:
    base = root or cells_dir()
    return [load(p.parent.name, base) for p in sorted(base.glob("*/cell.yaml"))]
