"""Slot order, positions and Metal2 tracks of a balloon cell.

The cell is one sequence of slots, each in the lower or the upper half. A slot's gates run
on as GatPoly lanes under the VDDV rail into the other half, where nothing else stands at
their x, and reach their net's Metal2 track there through a contact and a Via1; its
columns reach their net's track in their own half. Every CE reads nodes of the other
polarity, so the nodes that follow D are driven in one half and read from the other.
"""
from __future__ import annotations

import functools
import itertools
import random
from dataclasses import dataclass

from . import rules, template
from .canvas import ceil_grid, nm
from .errors import BlstashError
from .leaves.stack import Slot

LOWER, UPPER = 0, 1
# fixed seed of the order search, and its length in moves
SEED = 1
MOVES = 4000


@functools.lru_cache(maxsize=None)
def via_pad() -> int:
    return template.via1_pad()


@functools.lru_cache(maxsize=None)
def lane_pad_h() -> int:
    """Metal1 pad over a lane's contact and Via1: the via pad, tall enough for M1.d."""
    h = ceil_grid(rules.rule("M1.d") * 1e6 / via_pad() / 2) * 2          # M1.d is an area (um2)
    return max(via_pad(), h)


@functools.lru_cache(maxsize=None)
def tracks() -> tuple[int, ...]:
    """Centres of the Metal2 tracks of a half, in the half's own frame: a via pad clear of
    the VSS rail (M1.e beside it) up to one M1.b under the VDDR strap, a pad and M2.b apart."""
    half, gap, pad = template.RAIL_W // 2, template.strap_gap(), via_pad()
    first = half + gap + lane_pad_h() // 2
    strap0 = template.row_h() - half - gap - pad
    last = strap0 - nm("M1.b") - lane_pad_h() // 2
    pitch = max(lane_pad_h() + nm("M1.b"), pad + nm("M2.b"))
    if last < first:
        raise BlstashError("no Metal2 track fits between the VSS rail and the VDDR strap")
    return tuple(first + k * pitch for k in range((last - first) // pitch + 1))


@functools.lru_cache(maxsize=None)
def col_to_pad() -> int:
    """A column's centre to a lane pad of another net beside it (M1.b)."""
    return nm("M1.a") // 2 + nm("M1.b") + via_pad() // 2


@functools.lru_cache(maxsize=None)
def pad_to_pad() -> int:
    """Two lane or column pads at one height, of one net or two: M1.b between Metal1 pads,
    Gat.b between GatPoly pads, M2.b between Metal2 pads, V1.b between vias."""
    return max(via_pad() + nm("M1.b"), nm("Cnt.a") + 2 * nm("Cnt.d") + nm("Gat.b"),
               via_pad() + nm("M2.b"), nm("V1.a") + nm("V1.b"))


@functools.lru_cache(maxsize=None)
def lane_to_activ() -> int:
    """A lane's centre to an Activ edge it passes: its contact's Cnt.e, or its GatPoly
    pad's Gat.d."""
    a = nm("Cnt.a") // 2
    return max(a + nm("Cnt.e"), a + nm("Cnt.d") + nm("Gat.d"))


@dataclass(frozen=True)
class Placed:
    slot: Slot
    half: int
    x: int           # absolute x of the slot's x = 0

    def lanes(self):
        return [(self.x + x, net, kinds) for x, net, kinds in self.slot.lanes()]

    def columns(self):
        return [(self.x + x, net, kinds) for x, net, kinds in self.slot.columns()]

    def activ(self):
        """(kind, x0, x1) of each row's Activ."""
        return [(r.kind, self.x + r.x0, self.x + r.x1) for r in self.slot.rows]


def gap(prev: Placed, slot: Slot, half: int) -> int:
    """The least x for `slot` right of `prev`."""
    probe = Placed(slot, half, 0)
    need = prev.x + 1
    same = prev.half == half
    for xl, _, _ in prev.lanes():
        for xc, _, _ in probe.columns():
            if not same:
                need = max(need, xl + pad_to_pad() - xc)
        for xo, _, _ in probe.lanes():
            need = max(need, xl + pad_to_pad() - xo)
        for _, a0, _ in probe.activ():
            need = max(need, xl + lane_to_activ() - a0)
    for xc, _, _ in prev.columns():
        for xo, _, _ in probe.lanes():
            if not same:
                need = max(need, xc + pad_to_pad() - xo)
        if same:
            for xo, _, _ in probe.columns():
                need = max(need, xc + pad_to_pad() - xo)
    for kind, _, a1 in prev.activ():
        for xo, _, _ in probe.lanes():
            need = max(need, a1 + lane_to_activ() - xo)
        if same:
            for k2, a0, _ in probe.activ():
                if k2 == kind:
                    need = max(need, a1 + nm("Act.b") - a0)
    return ceil_grid(need)


@functools.lru_cache(maxsize=None)
def offset(prev: Slot, prev_half: int, slot: Slot, half: int) -> int:
    return gap(Placed(prev, prev_half, 0), slot, half)


def positions(order: list[tuple[Slot, int]], x0: int) -> list[Placed]:
    """Each slot as far left as its neighbour allows, the first at x0."""
    out: list[Placed] = []
    for slot, half in order:
        x = x0 if not out else out[-1].x + offset(out[-1].slot, out[-1].half, slot, half)
        out.append(Placed(slot, half, x))
    return out


def nets_by_half(placed: list[Placed], extra: dict[int, dict[str, list[int]]] | None = None
                 ) -> dict[int, dict[str, list[int]]]:
    """{half: {net: pad x list}}: columns in their own half, lanes in the other."""
    out: dict[int, dict[str, list[int]]] = {LOWER: {}, UPPER: {}}
    rails = {"VSS", "VDDR"}
    for p in placed:
        for x, net, _ in p.columns():
            if net not in rails:
                out[p.half].setdefault(net, []).append(x)
        for x, net, _ in p.lanes():
            out[1 - p.half].setdefault(net, []).append(x)
    for half, nets in (extra or {}).items():
        for net, xs in nets.items():
            out[half].setdefault(net, []).extend(xs)
    return out


@functools.lru_cache(maxsize=None)
def min_track_len() -> int:
    return ceil_grid(rules.rule("M2.d") * 1e6 / nm("M2.a"))                     # M2.d is an area (um2)


def spans(pads: dict[str, list[int]]) -> dict[str, tuple[int, int]]:
    """Each net's Metal2 from its first pad's left edge to its last pad's right edge, at
    least M2.d's length."""
    h = via_pad() // 2
    out = {}
    for net, xs in pads.items():
        x0, x1 = min(xs) - h, max(xs) + h
        short = min_track_len() - (x1 - x0)
        if short > 0:
            x1 += ceil_grid(short)
        out[net] = (x0, x1)
    return out


def assign(pads: dict[str, list[int]], n_tracks: int) -> dict[str, int] | None:
    """Left-edge track assignment: {net: track index}, or None where more than n_tracks
    are needed."""
    free: list[int] = []           # right end of the last span on each track
    out = {}
    space = nm("M2.b")
    for net, (x0, x1) in sorted(spans(pads).items(), key=lambda kv: (kv[1][0], kv[0])):
        for t, end in enumerate(free):
            if end + space <= x0:
                free[t] = x1
                out[net] = t
                break
        else:
            if len(free) == n_tracks:
                return None
            free.append(x1)
            out[net] = len(free) - 1
    return out


def window(groups: list[list[tuple[int, int]]]) -> int:
    """Least x-window that holds a piece of every group: the x-only part of a set's
    critical radius (twice it), used to rank orders before the layout is drawn."""
    if any(not pieces for pieces in groups):
        raise BlstashError("a node has no diffusion")
    best = None
    # the window starts at some piece's right end; each group then takes its piece that
    # ends at or after it and starts soonest
    for s in sorted({b for pieces in groups for _, b in pieces}):
        reach = s
        for pieces in groups:
            near = [max(a, s) for a, b in pieces if b >= s]
            if not near:
                reach = None
                break
            reach = max(reach, min(near))
        if reach is not None and (best is None or reach - s < best):
            best = reach - s
    return best


def node_pieces(placed: list[Placed], node_nets: dict[int, tuple[str, ...]]) -> dict[int, list[tuple[int, int]]]:
    out: dict[int, list[tuple[int, int]]] = {k: [] for k in node_nets}
    for p in placed:
        for r in p.slot.rows:
            for net, x0, x1 in r.diffusions():
                for k, nets in node_nets.items():
                    if net in nets:
                        out[k].append((p.x + x0, p.x + x1))
    return out


def score(placed: list[Placed], sets: list[tuple[int, ...]], node_nets) -> tuple[int, int]:
    """(least x-window over the sets, how many sets have it)."""
    pieces = node_pieces(placed, node_nets)
    windows = [window([pieces[k] for k in s]) for s in sets]
    least = min(windows)
    return least, windows.count(least)


def search(slots: list[tuple[Slot, int]], sets, node_nets, x0: int, extra_pads,
           n_tracks: int, seed: int = SEED, moves: int = MOVES):
    """An order of the slots whose tracks fit, with the least x-window over the failing
    sets as large as a fixed-seed search of swaps finds; ties go to fewer sets at the
    least, then to the narrower order. Swaps first bring the tracks a half needs down to
    n_tracks, then raise the least window; a swap is kept when it does no worse."""
    rng = random.Random(seed)

    def overflow(placed):
        pads = nets_by_half(placed, extra_pads(placed))
        need = 0
        for h in (LOWER, UPPER):
            n = n_tracks
            while assign(pads[h], n) is None:
                n += 1
            need += n - n_tracks
        return need

    def judge(order):
        placed = positions(order, x0)
        over = overflow(placed)
        if over:
            return (-over, 0, 0, 0)
        least, count = score(placed, sets, node_nets)
        width = placed[-1].x + placed[-1].slot.x1
        return (0, least, -count, -width)

    lower = [s for s in slots if s[1] == LOWER]
    upper = [s for s in slots if s[1] == UPPER]
    current = [s for pair in itertools.zip_longest(lower, upper) for s in pair if s is not None]
    current_key = judge(current)
    best, best_key = list(current), current_key
    for _ in range(moves):
        i, j = rng.sample(range(len(current)), 2)
        trial = list(current)
        trial[i], trial[j] = trial[j], trial[i]
        key = judge(trial)
        if key >= current_key:
            current, current_key = trial, key
            if key > best_key:
                best, best_key = list(trial), key
    if best_key[0] < 0:
        raise BlstashError(f"no slot order found whose Metal2 fits {n_tracks} tracks a half "
                           f"({moves} swaps, seed {seed})")
    return best, best_key[1:]


def rectangles(placed: list[Placed], node_nets, heights: dict[str, int], cell_h: int
               ) -> dict[int, list[tuple[int, int, int, int]]]:
    """Each node's source/drain pieces as the slots will draw them, in nm."""
    out: dict[int, list] = {k: [] for k in node_nets}
    for p in placed:
        for r in p.slot.rows:
            y0, y1 = heights[r.kind], heights[r.kind] + r.w
            if p.half == UPPER:
                y0, y1 = cell_h - y1, cell_h - y0
            for net, x0, x1 in r.diffusions():
                for k, nets in node_nets.items():
                    if net in nets:
                        out[k].append((p.x + x0, y0, p.x + x1, y1))
    return out


def least_radius(placed: list[Placed], sets, node_nets, heights, cell_h) -> tuple[float, tuple[int, ...]]:
    """The least R(S) in nm over the sets, on the pieces the slots will draw, and its set
    (the first among equals)."""
    from .spacing import radius
    rects = rectangles(placed, node_nets, heights, cell_h)
    best = None
    for s in sets:
        r, _ = radius([rects[k] for k in s])
        if best is None or round(r) < round(best[0]):
            best = (r, s)
    return best
