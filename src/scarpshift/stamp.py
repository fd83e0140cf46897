"""Source stamps: reuse a cell's built results only when nothing they came from has changed.

A cell's stamp is a hash of everything its GDS and checks are made from: every file of
the package (src/scarpshift), the technology folder (tech/), the cell's own folder
(cells/<cell>/), pyproject.toml and lclayout's requirements, the kit's version and the
klayout version. A result recorded with a stamp is reused only if the stamp is equal now
and the GDS it names still has the recorded hash: a stale or edited file is never trusted.
"""
from __future__ import annotations

import functools
import hashlib
from pathlib import Path

from . import cells


def _hash_files(h, root: Path, files) -> None:
    for f in sorted(files):
        if f.is_file() and "__pycache__" not in f.parts:
            h.update(str(f.relative_to(root)).encode())
            h.update(b"\0")
            h.update(f.read_bytes())
            h.update(b"\0")


@functools.lru_cache(maxsize=None)
def _common() -> str:
    root = cells.repo_root()
    h = hashlib.sha256()
    _hash_files(h, root, (root / "src" / "scarpshift").rglob("*"))
    _hash_files(h, root, (root / "tech").rglob("*"))
    _hash_files(h, root, [root / "pyproject.toml"])
    try:
        from . import tech
        h.update(f"{tech.pdk_root()}|{tech.kit_version()}".encode())
    except Exception as e:  # no kit: a stamp that matches nothing built with a kit
        h.update(f"nokit:{e}".encode())
    import klayout.db as kdb
    h.update(f"klayout {getattr(kdb, '__version__', '')}".encode())
    return h.hexdigest()


def cell_stamp(name: str) -> str:
    folder = cells.cells_dir() / name
    h = hashlib.sha256(_common().encode())
    h.update(name.encode())
    _hash_files(h, folder, folder.rglob("*"))
    return h.hexdigest()[:32]


def file_hash(p: Path) -> str:
    return hashlib.sha256(Path(p).read_bytes()).hexdigest()[:32] if Path(p).is_file() else ""
