"""A row of MOS gates on one Activ strip, with contacted or uncontacted diffusions.

    col0  gate0  col1  gate1  col2 ...      (left to right)

Every diffusion sits Cnt.f from its gates and is Cnt.a wide whether or not it has
contacts, so the gates of an NMOS row and a PMOS row built from the same list line up and
one GatPoly line can serve both. Lengths in nm.
"""
from __future__ import annotations

from dataclasses import dataclass, field

from ..canvas import Canvas, grid_nm, nm


@dataclass
class Row:
    kind: str                       # "n" or "p"
    activ: tuple[int, int, int, int]
    cols: list[tuple[int, int]]     # x0, x1 of each diffusion's contact column
    gates: list[tuple[int, int]]    # x0, x1 of each gate
    nets: list[str | None]          # each diffusion's net; None: no contact
    cont_y: list[tuple[int, int]] = field(default_factory=list)  # y0, y1 of each contact in a column

    @property
    def m1_y(self) -> tuple[int, int]:
        """y extent of a contact column's Metal1 (end caps M1.c1 above and below)."""
        e = nm("M1.c1")
        return self.cont_y[0][0] - e, self.cont_y[-1][1] + e

    def col_center(self, i: int) -> int:
        return (self.cols[i][0] + self.cols[i][1]) // 2

    def gate_center(self, i: int) -> int:
        return (self.gates[i][0] + self.gates[i][1]) // 2


def row_width(n_gates: int) -> int:
    """Activ width of a row of n gates: contacted pitch, Cnt.c at both ends."""
    return 2 * nm("Cnt.c") + (n_gates + 1) * nm("Cnt.a") + n_gates * (2 * nm("Cnt.f") + nm("Gat.a"))


def contact_ys(y0: int, w: int) -> list[tuple[int, int]]:
    """Contacts stacked in a diffusion of width w from y0: as many as Cnt.b allows inside
    Cnt.c, centred."""
    a, b, c = nm("Cnt.a"), nm("Cnt.b"), nm("Cnt.c")
    n = (w - 2 * c - a) // (a + b) + 1
    if n < 1:
        raise ValueError(f"a {w} nm wide diffusion holds no contact")
    span = (n - 1) * (a + b) + a
    g = grid_nm()
    start = y0 + ((w - span) // 2) // g * g
    return [(start + k * (a + b), start + k * (a + b) + a) for k in range(n)]


def mos_row(cv: Canvas, kind: str, x0: int, y0: int, w: int, nets: list[str | None],
            gate_ext: tuple[int, int] | None = None) -> Row:
    """Draw Activ, gates (GatPoly with the Gat.c end cap unless gate_ext gives the y
    range), contacts and their Metal1 columns; for a PMOS row also pSD (pSD.c, pSD.i).
    nets: one per diffusion, left to right; None leaves that diffusion without contact."""
    n_gates = len(nets) - 1
    a, f, g, c = nm("Cnt.a"), nm("Cnt.f"), nm("Gat.a"), nm("Cnt.c")
    width = row_width(n_gates)
    activ = cv.rect("Activ", x0, y0, x0 + width, y0 + w)
    if kind == "p":
        # pSD.c beside the Activ; above and below it the gates need pSD.i
        e, ey = nm("pSD.c"), max(nm("pSD.c"), nm("pSD.i"))
        cv.rect("pSD", activ[0] - e, activ[1] - ey, activ[2] + e, activ[3] + ey)
    cols, gates = [], []
    x = x0 + c
    for i in range(len(nets)):
        cols.append((x, x + a))
        x += a
        if i < n_gates:
            gates.append((x + f, x + f + g))
            x += 2 * f + g
    cys = contact_ys(y0, w)
    row = Row(kind, activ, cols, gates, list(nets), cys)
    ge = nm("Gat.c")
    gy = gate_ext or (y0 - ge, y0 + w + ge)
    for gx0, gx1 in gates:
        cv.rect("GatPoly", gx0, gy[0], gx1, gy[1])
    m0, m1 = row.m1_y
    for (cx0, cx1), net in zip(cols, nets):
        if net is None:
            continue
        for cy0, cy1 in cys:
            cv.rect("Cont", cx0, cy0, cx1, cy1)
        cv.rect("Metal1", cx0, m0, cx1, m1)
    return row


def poly_contact(cv: Canvas, xc: int, yc: int) -> tuple[int, int, int, int]:
    """A contact on GatPoly centred at (xc, yc), with its GatPoly pad (Cnt.d) and a Metal1
    pad with end caps (M1.c1) left and right. Returns the Metal1 pad."""
    a, d, e = nm("Cnt.a"), nm("Cnt.d"), nm("M1.c1")
    h = a // 2
    cv.rect("Cont", xc - h, yc - h, xc + h, yc + h)
    cv.rect("GatPoly", xc - h - d, yc - h - d, xc + h + d, yc + h + d)
    return cv.rect("Metal1", xc - h - e, yc - h, xc + h + e, yc + h)
