from __future__ import annotations

from collections.abc import Sequence
from dataclasses import dataclass

from ..canvas import Canvas, grid_nm, nm
from ..errors import BlstashError


@dataclass
class Row:
    kind: str                               # "n" or "p"
    activ: tuple[int, int, int, int]        # bounding box of the Activ
    cols: list[tuple[int, int]]             # x0, x1 of each diffusion's contact column
    gates: list[tuple[int, int]]            # x0, x1 of each gate
    gate_y: list[tuple[int, int]]           # y0, y1 of the Activ under each gate
    nets: list[str | None]                  # each diffusion's net; None: no contact
    cont_y: list[list[tuple[int, int]]]     # y0, y1 of each contact, column by column

    def m1_y(self, i: int) -> tuple[int, int]:
        """y extent of column i's Metal1 (end caps M1.c1 above and below)."""
        e = nm("M1.c1")
        if not self.cont_y[i]:
            raise BlstashError(f"column {i} of a {self.kind}MOS row has no contacts")
        return self.cont_y[i][0][0] - e, self.cont_y[i][-1][1] + e

    def col_center(self, i: int) -> int:
        return (self.cols[i][0] + self.cols[i][1]) // 2

    def gate_center(self, i: int) -> int:
        return (self.gates[i][0] + self.gates[i][1]) // 2


def row_width(n_gates: int) -> int:
    """Activ width of a row of n gates: contacted pitch, Cnt.c at both ends. Every
    diffusion is Cnt.a wide with Cnt.f to its gates, contacted or not, so that an NMOS and
    a PMOS row with the same nets line up and one GatPoly line serves both."""
    return 2 * nm("Cnt.c") + (n_gates + 1) * nm("Cnt.a") + n_gates * (2 * nm("Cnt.f") + nm("Gat.a"))


def contact_ys(y0: int, w: int) -> list[tuple[int, int]]:
    """Contacts stacked in a diffusion of width w from y0: as many as Cnt.b allows inside
    Cnt.c, centred."""
    a, b, c = nm("Cnt.a"), nm("Cnt.b"), nm("Cnt.c")
    n = (w - 2 * c - a) // (a + b) + 1
    if n < 1:
        raise BlstashError(f"a {w} nm wide diffusion holds no contact")
    span = (n - 1) * (a + b) + a
    g = grid_nm()
    start = y0 + ((w - span) // 2) // g * g
    return [(start + k * (a + b), start + k * (a + b) + a) for k in range(n)]


def mos_row(cv: Canvas, kind: str, x0: int, edge: int, widths: int | Sequence[int],
            nets: list[str | None], from_top: bool = False,
            gate_ext: tuple[int, int] | None = None) -> Row:
    """A row of MOS gates on one Activ strip, left to right: col0 gate0 col1 gate1 ...
    Draw Activ, gates (GatPoly with the Gat.c end cap unless gate_ext gives the y
    range), contacts and their Metal1 columns; for a PMOS row also pSD (pSD.c, pSD.i).

    widths: one device width, or one per gate. Gates of different widths share the edge
    `edge` (the Activ's bottom, or its top with from_top) and the Activ steps inside the
    diffusion between them, whose contacts stay inside the narrower one.
    nets: one per diffusion, left to right; None leaves that diffusion without contact."""
    n_gates = len(nets) - 1
    if isinstance(widths, int):
        widths = [widths] * n_gates
    if len(widths) != n_gates:
        raise BlstashError(f"{len(widths)} widths for a row of {n_gates} gates")
    a, f, g, c = nm("Cnt.a"), nm("Cnt.f"), nm("Gat.a"), nm("Cnt.c")
    cols, gates = [], []
    x = x0 + c
    for i in range(len(nets)):
        cols.append((x, x + a))
        x += a
        if i < n_gates:
            gates.append((x + f, x + f + g))
            x += 2 * f + g
    span = [(edge - w, edge) if from_top else (edge, edge + w) for w in widths]

    # Activ: one piece per gate; where the width steps, the wider device keeps Act.c of
    # its own width beyond its gate and the narrower one's poly keeps Gat.d from the step
    right = x0 + row_width(n_gates)
    cuts = [x0]
    for i in range(1, n_gates):
        left_gate, right_gate = gates[i - 1], gates[i]
        if widths[i - 1] == widths[i]:
            cuts.append((cols[i][0] + cols[i][1]) // 2)
            continue
        if widths[i] > widths[i - 1]:
            cut = right_gate[0] - nm("Act.c")
            clear = cut - left_gate[1]
        else:
            cut = left_gate[1] + nm("Act.c")
            clear = right_gate[0] - cut
        if clear < nm("Gat.d"):
            raise BlstashError(f"Activ step at {cut} nm comes within Gat.d of a gate")
        cuts.append(cut)
    cuts.append(right)
    for i, (y0, y1) in enumerate(span):
        cv.rect("Activ", cuts[i], y0, cuts[i + 1], y1)
    activ = (x0, min(s[0] for s in span), right, max(s[1] for s in span))
    if kind == "p":
        # pSD.c beside the Activ; above and below it the gates need pSD.i
        e, ey = nm("pSD.c"), max(nm("pSD.c"), nm("pSD.i"))
        cv.rect("pSD", activ[0] - e, activ[1] - ey, activ[2] + e, activ[3] + ey)

    # contacts in the Activ common to both sides of each diffusion
    cont_y = []
    for i in range(len(nets)):
        near = [span[k] for k in (i - 1, i) if 0 <= k < n_gates]
        y0, y1 = max(s[0] for s in near), min(s[1] for s in near)
        cont_y.append(contact_ys(y0, y1 - y0))
    row = Row(kind, activ, cols, gates, span, list(nets), cont_y)

    ge = nm("Gat.c")
    for (gx0, gx1), (y0, y1) in zip(gates, span):
        gy = gate_ext or (y0 - ge, y1 + ge)
        cv.rect("GatPoly", gx0, gy[0], gx1, gy[1])
    for i, ((cx0, cx1), net) in enumerate(zip(cols, nets)):
        if net is None:
            continue
        for cy0, cy1 in cont_y[i]:
            cv.rect("Cont", cx0, cy0, cx1, cy1)
        m0, m1 = row.m1_y(i)
        cv.rect("Metal1", cx0, m0, cx1, m1)
    return row


def poly_contact(cv: Canvas, xc: int, yc: int, caps: str = "x") -> tuple[int, int, int, int]:
    """A contact on GatPoly centred at (xc, yc) with its GatPoly pad (Cnt.d) and a Metal1
    pad with end caps (M1.c1) left and right, or above and below with caps="y". Returns
    the Metal1 pad."""
    a, d, e = nm("Cnt.a"), nm("Cnt.d"), nm("M1.c1")
    h = a // 2
    cv.rect("Cont", xc - h, yc - h, xc + h, yc + h)
    cv.rect("GatPoly", xc - h - d, yc - h - d, xc + h + d, yc + h + d)
    if caps == "y":
        return cv.rect("Metal1", xc - h, yc - h - e, xc + h, yc + h + e)
    return cv.rect("Metal1", xc - h - e, yc - h, xc + h + e, yc + h)
