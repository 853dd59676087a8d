from __future__ import annotations

import functools
from dataclasses import dataclass

from ..canvas import grid_nm, nm
from ..errors import BlstashError
from .mos import contact_ys


def col_gate() -> int:
    """Contacted column centre to the next gate's centre."""
    return nm("Cnt.a") // 2 + nm("Cnt.f") + nm("Gat.a") // 2


def lane_pitch() -> int:
    """Gate to gate over an uncontacted diffusion: each gate's poly runs on as a lane past
    the other's contact pad (Cnt.d round the contact), Gat.b from it."""
    return nm("Cnt.a") // 2 + nm("Cnt.d") + nm("Gat.b") + nm("Gat.a") // 2


def col_edge() -> int:
    """Column centre to the end of its Activ."""
    return nm("Cnt.a") // 2 + nm("Cnt.c")


def lane_clear() -> int:
    """A lane's centre to the centre of a column whose Activ it passes, Gat.d from it."""
    return nm("Gat.a") // 2 + nm("Gat.d") + col_edge()


@dataclass(frozen=True)
class Row:
    kind: str                                  # "n" or "p"
    w: int                                     # device width, nm
    cols: tuple[tuple[int, str | None], ...]   # each diffusion: contact column centre, net (None: uncontacted)
    gates: tuple[tuple[int, str], ...]         # each gate: centre, net

    def __post_init__(self):
        if len(self.cols) != len(self.gates) + 1 or self.cols[0][1] is None or self.cols[-1][1] is None:
            raise BlstashError(f"a {self.kind}MOS row needs contacted ends and one diffusion more than gates")
        xs = [x for pair in zip(self.cols, self.gates) for x, _ in pair] + [self.cols[-1][0]]
        if xs != sorted(xs) or len(set(xs)) != len(xs):
            raise BlstashError(f"{self.kind}MOS row positions out of order: {xs}")

    @property
    def x0(self) -> int:
        return self.cols[0][0] - col_edge()

    @property
    def x1(self) -> int:
        return self.cols[-1][0] + col_edge()

    def diffusions(self) -> list[tuple[str | None, int, int]]:
        """(net, x0, x1) of each source/drain piece, from gate edge to gate edge."""
        half = nm("Gat.a") // 2
        edges = [self.x0] + [x for g, _ in self.gates for x in (g - half, g + half)] + [self.x1]
        return [(net, edges[2 * i], edges[2 * i + 1]) for i, (_, net) in enumerate(self.cols)]


@dataclass(frozen=True)
class Slot:
    name: str
    rows: tuple[Row, ...]

    @property
    def x1(self) -> int:
        return max(c[0] for r in self.rows for c in r.cols)

    @functools.lru_cache(maxsize=None)
    def lanes(self) -> list[tuple[int, str, str]]:
        """(x, net, kinds) of each gate lane, kinds "n", "p" or "np"."""
        out: dict[int, tuple[str, str]] = {}
        for r in self.rows:
            for x, net in r.gates:
                if x in out and out[x][0] != net:
                    raise BlstashError(f"{self.name}: lane at {x} nm carries {out[x][0]} and {net}")
                out[x] = (net, out.get(x, (net, ""))[1] + r.kind)
        return [(x, net, kinds) for x, (net, kinds) in sorted(out.items())]

    @functools.lru_cache(maxsize=None)
    def columns(self) -> list[tuple[int, str, str]]:
        """(x, net, kinds) of each contacted column; an NMOS and a PMOS column of one net
        at one x are one column through the gap."""
        out: dict[tuple[int, str], str] = {}
        for r in self.rows:
            for x, net in r.cols:
                if net is None:
                    continue
                # a VSS column runs down and a VDDR column up, so they may share an x
                others = {n for (xo, n) in out if xo == x and n != net}
                if others and {net, *others} != {"VSS", "VDDR"}:
                    raise BlstashError(f"{self.name}: column at {x} nm carries {sorted(others)} and {net}")
                out[x, net] = out.get((x, net), "") + r.kind
        return [(x, net, kinds) for (x, net), kinds in sorted(out.items())]


def _row(kind: str, w: int, items: list) -> Row:
    """items alternate column (x, net) and gate (x, net), columns first and last; an
    uncontacted diffusion (None, None) sits midway between its gates."""
    cols, gates = list(items[0::2]), list(items[1::2])
    for i, (x, net) in enumerate(cols):
        if x is None:
            cols[i] = ((gates[i - 1][0] + gates[i][0]) // 2, None)
    return Row(kind, w, tuple(cols), tuple(gates))


def ce(name: str, out: str, a: str, c: str, wn: int, wp: int) -> Slot:
    """Two-input inverting C-element: rail, a, c, out on both rows, one poly lane a gate."""
    cg, lp = col_gate(), lane_pitch()
    xa, xc = cg, cg + lp
    xo = xc + cg
    return Slot(name, (
        _row("n", wn, [(0, "VSS"), (xa, a), (None, None), (xc, c), (xo, out)]),
        _row("p", wp, [(0, "VDDR"), (xa, a), (None, None), (xc, c), (xo, out)]),
    ))


def gated_ce_tg(name: str, out: str, a: str, c: str, gate: str, gateb: str, d: str,
                wn: int, wp: int, tn: int, tp: int) -> Slot:
    """The clock-gated C-element with the TG that writes its node. The clock pair sits at
    the rails (GATEB on the NMOS, GATE on the PMOS), so the PMOS row starts a lane to the
    right; the TG's NMOS continues the NMOS row past the node, and its PMOS stands alone
    beside the D column, so that no lane carries two nets."""
    if tn != wn:
        raise BlstashError(f"{name}: the TG's NMOS continues the C-element's NMOS row, so "
                           f"their widths must agree ({tn} and {wn} nm)")
    cg, lp, cl = col_gate(), lane_pitch(), lane_clear()
    x_gb = cg
    x_vddr = x_gb + cl
    x_g = x_vddr + cg
    xa = x_g + lp
    xc = xa + lp
    xo = xc + cg
    x_tgn = xo + cl
    x_d = x_tgn + cl
    x_tgp = x_d + cg
    x_o2 = x_tgp + cg
    return Slot(name, (
        _row("n", wn, [(0, "VSS"), (x_gb, gateb), (None, None), (xa, a), (None, None), (xc, c),
                       (xo, out), (x_tgn, gate), (x_d, d)]),
        _row("p", wp, [(x_vddr, "VDDR"), (x_g, gate), (None, None), (xa, a), (None, None), (xc, c),
                       (xo, out)]),
        _row("p", tp, [(x_d, d), (x_tgp, gateb), (x_o2, out)]),
    ))


def inverter(name: str, out: str, inp: str, wn: int, wp: int) -> Slot:
    cg = col_gate()
    return Slot(name, (
        _row("n", wn, [(0, "VSS"), (cg, inp), (2 * cg, out)]),
        _row("p", wp, [(0, "VDDR"), (cg, inp), (2 * cg, out)]),
    ))


def inverter2(name: str, out: str, inp: str, wn: int, wp: int) -> Slot:
    """An inverter in two fingers either side of its rail column."""
    cg = col_gate()
    for w in (wn, wp):
        if w % (2 * grid_nm()):
            raise BlstashError(f"{name}: width {w} nm does not halve onto the grid")
    return Slot(name, (
        _row("n", wn // 2, [(0, out), (cg, inp), (2 * cg, "VSS"), (3 * cg, inp), (4 * cg, out)]),
        _row("p", wp // 2, [(0, out), (cg, inp), (2 * cg, "VDDR"), (3 * cg, inp), (4 * cg, out)]),
    ))


def draw_row(frame, row: Row, x0: int, y0: int) -> dict[tuple[int, str], tuple[int, int]]:
    """Activ from y0 (the frame's up) row.w tall, gates with their Gat.c end caps and the
    contacts; the cell draws pSD over its PMOS rows. Returns {(column x, net): the y range
    its Metal1 needs}."""
    a, e = nm("Cnt.a"), nm("M1.c1")
    y1 = y0 + row.w
    frame.rect("Activ", x0 + row.x0, y0, x0 + row.x1, y1)
    half, cap = nm("Gat.a") // 2, nm("Gat.c")
    for x, _ in row.gates:
        frame.rect("GatPoly", x0 + x - half, y0 - cap, x0 + x + half, y1 + cap)
    contacts = contact_ys(y0, row.w)
    metal = {}
    for x, net in row.cols:
        if net is None:
            continue
        for cy0, cy1 in contacts:
            frame.rect("Cont", x0 + x - a // 2, cy0, x0 + x + a // 2, cy1)
        metal[x, net] = (contacts[0][0] - e, contacts[-1][1] + e)
    return metal
