"""Drawing primitives in um on the kit's layers: boxes, contact columns, MOS strips."""
from __future__ import annotations

from dataclasses import dataclass, field

import klayout.db as kdb

from .. import tech
from ..tech import rule


def new_layout() -> kdb.Layout:
    ly = kdb.Layout()
    ly.dbu = tech.DBU
    return ly


def _dbu(v: float) -> int:
    return int(round(tech.snap(v) / tech.DBU))


class Canvas:
    """One cell of a layout, drawn in um."""

    def __init__(self, layout: kdb.Layout, name: str):
        self.ly = layout
        self.cell = layout.create_cell(name)

    def li(self, name: str) -> int:
        return self.ly.layer(*tech.layer(name))

    def box(self, lname: str, x0: float, y0: float, x1: float, y1: float) -> None:
        if x1 < x0:
            x0, x1 = x1, x0
        if y1 < y0:
            y0, y1 = y1, y0
        self.cell.shapes(self.li(lname)).insert(kdb.Box(_dbu(x0), _dbu(y0), _dbu(x1), _dbu(y1)))

    def label(self, lname: str, text: str, x: float, y: float, size: float = 0.2) -> None:
        t = kdb.Text(text, kdb.Trans(_dbu(x), _dbu(y)))
        t.size = _dbu(size)
        self.cell.shapes(self.li(lname)).insert(t)

    def pin(self, net: str, x0: float, y0: float, x1: float, y1: float, metal: str = "Metal1") -> None:
        """A pin: drawing + pin-purpose shape and a text for LVS and LEF."""
        self.box(metal, x0, y0, x1, y1)
        self.box(f"{metal}.pin", x0, y0, x1, y1)
        self.label(f"{metal}.text", net, (x0 + x1) / 2, (y0 + y1) / 2)

    def cont(self, xc: float, yc: float) -> None:
        a = rule("Cnt_a") / 2
        self.box("Cont", xc - a, yc - a, xc + a, yc + a)

    def cont_column(self, xc: float, y0: float, y1: float) -> list[float]:
        """As many contacts as fit at minimum pitch, centred in [y0, y1] (contact edges).

        Returns the contact centres."""
        a, s = rule("Cnt_a"), rule("Cnt_b")
        n = int((y1 - y0 + s + 1e-6) // (a + s))
        if n < 1:
            raise ValueError(f"no room for a contact between y={y0} and y={y1}")
        span = n * a + (n - 1) * s
        # the first centre on the grid, the others at exactly the contact pitch from it
        # (snapping each centre alone rounded a half-grid offset both ways: Cnt.b 0.175)
        first = tech.snap(y0 + (y1 - y0 - span) / 2 + a / 2)
        ys = [tech.snap(first + i * (a + s)) for i in range(n)]
        for y in ys:
            self.cont(xc, y)
        return ys

    def cont_row(self, x0: float, x1: float, yc: float, pitch: float) -> None:
        """Contacts at x = x0 + pitch/2 + k*pitch inside [x0, x1] (for rail taps)."""
        x = x0 + pitch / 2
        while x + rule("Cnt_a") / 2 <= x1 + 1e-9:
            self.cont(x, yc)
            x += pitch


@dataclass(eq=False)
class Strip:
    """A row of series MOS fingers sharing one Activ strip, gates vertical.

    Columns alternate diffusion, gate, diffusion...: ``x_sd[i]`` are the contact
    column centres, ``x_g[i]`` the (left, right) edges of gate i.
    """
    x0: float
    y0: float
    w: float
    n_gates: int
    l: float = field(default_factory=lambda: rule("Gat_a"))
    x_sd: list[float] = field(default_factory=list)
    x_g: list[tuple[float, float]] = field(default_factory=list)
    thick: bool = False  # thick-oxide (3.3 V) device: pSD encloses its gates by pSD.i1;
                         # the caller draws ThickGateOx over the region (TGO.a/c)

    def __post_init__(self) -> None:
        a, enc, cg = rule("Cnt_a"), rule("Cnt_c"), rule("Cnt_f")
        x = self.x0 + enc + a / 2
        for i in range(self.n_gates + 1):
            self.x_sd.append(tech.snap(x))
            if i < self.n_gates:
                g0 = x + a / 2 + cg
                self.x_g.append((tech.snap(g0), tech.snap(g0 + self.l)))
                x = g0 + self.l + cg + a / 2

    @property
    def x1(self) -> float:
        return tech.snap(self.x_sd[-1] + rule("Cnt_a") / 2 + rule("Cnt_c"))

    @property
    def y1(self) -> float:
        return tech.snap(self.y0 + self.w)

    def draw(self, cv: Canvas, pmos: bool) -> None:
        cv.box("Activ", self.x0, self.y0, self.x1, self.y1)
        if pmos:
            e_act, e_gate = rule("pSD_c"), rule("pSD_i1" if self.thick else "pSD_i")
            cv.box("pSD", self.x0 - e_act, self.y0 - e_gate, self.x1 + e_act, self.y1 + e_gate)

    def contacts(self, cv: Canvas, i: int, y0: float | None = None, y1: float | None = None) -> list[float]:
        """Contacts in diffusion column i, limited to [y0, y1] if given (contact edges)."""
        enc = rule("Cnt_c")
        lo = self.y0 + enc if y0 is None else max(y0, self.y0 + enc)
        hi = self.y1 - enc if y1 is None else min(y1, self.y1 - enc)
        return cv.cont_column(self.x_sd[i], lo, hi)
