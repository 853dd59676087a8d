from __future__ import annotations

from collections.abc import Sequence
from dataclasses import dataclass

from ..canvas import nm
from ..errors import BlstashError
from .mos import contact_ys


@dataclass
class Fingers:
    activ: tuple[int, int, int, int]
    cols: list[tuple[int, int]]           # x0, x1 of each diffusion's contact column
    gates: list[tuple[int, int]]          # x0, x1 of each finger
    bars: list[tuple[int, int]]           # y0, y1 of the GatPoly bar below and above
    m1: list[list[tuple[int, int]]]       # y0, y1 of each column's Metal1 pieces
    contacts: list[int]                   # contacts in each column


def bar_h() -> int:
    """A gate bar holds one contact with its GatPoly enclosure."""
    return nm("Cnt.a") + 2 * nm("Cnt.d")


def stack(lo: int, hi: int) -> list[tuple[int, int]]:
    """Contacts with both edges inside lo .. hi, Cnt.b apart, centred."""
    c = nm("Cnt.c")
    return contact_ys(lo - c, hi - lo + 2 * c)


def fingers(cv, x0: int, y0: int, y1: int, n_gates: int,
            windows: Sequence[Sequence[tuple[int, int]]], bar_x1: int) -> Fingers:
    """A PMOS of n_gates fingers on one Activ from y0 to y1, left edge at x0.

    windows: one list per diffusion, left to right, of the y ranges where its contacts
    go; each range gets its own Metal1 (end caps M1.c1). Every finger runs from a GatPoly
    bar Gat.c below the Activ to one Gat.c above it; both bars reach right to bar_x1."""
    if len(windows) != n_gates + 1:
        raise BlstashError(f"{len(windows)} contact windows for {n_gates + 1} diffusions")
    a, f, g, c = nm("Cnt.a"), nm("Cnt.f"), nm("Gat.a"), nm("Cnt.c")
    cols, gates = [], []
    x = x0 + c
    for i in range(n_gates + 1):
        cols.append((x, x + a))
        x += a
        if i < n_gates:
            gates.append((x + f, x + f + g))
            x += 2 * f + g
    activ = cv.rect("Activ", x0, y0, x + c, y1)
    e, ey = nm("pSD.c"), max(nm("pSD.c"), nm("pSD.i"))
    cv.rect("pSD", activ[0] - e, y0 - ey, activ[2] + e, y1 + ey)

    gc, h = nm("Gat.c"), bar_h()
    bars = [(y0 - gc - h, y0 - gc), (y1 + gc, y1 + gc + h)]
    if bar_x1 <= gates[-1][1]:
        raise BlstashError("the gate bars end inside the last finger")
    for b0, b1 in bars:
        cv.rect("GatPoly", gates[0][0], b0, bar_x1, b1)
    for gx0, gx1 in gates:
        cv.rect("GatPoly", gx0, bars[0][1], gx1, bars[1][0])

    m1, counts = [], []
    end = nm("M1.c1")
    for (cx0, cx1), ranges in zip(cols, windows):
        pieces, n = [], 0
        for lo, hi in ranges:
            if lo < y0 + c or hi > y1 - c:
                raise BlstashError(f"contact window {lo}..{hi} leaves the Activ's Cnt.c")
            ys = stack(lo, hi)
            for cy0, cy1 in ys:
                cv.rect("Cont", cx0, cy0, cx1, cy1)
            piece = (ys[0][0] - end, ys[-1][1] + end)
            cv.rect("Metal1", cx0, piece[0], cx1, piece[1])
            pieces.append(piece)
            n += len(ys)
        m1.append(pieces)
        counts.append(n)
    return Fingers(activ, cols, gates, bars, m1, counts)
