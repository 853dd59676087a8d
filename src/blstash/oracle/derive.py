"""The wirings of recover 2 and 3, and every balloon's least TG set, chosen by the oracle."""
from __future__ import annotations

import itertools

from ..balloon import LOOP, PAPER_OFFSETS, WRITE, Balloon, balloon, ring
from . import search
from .proof import Undecided
from .claims import explicit


def family(recover: int) -> list[tuple[int, ...]]:
    """Cross offsets of recover - 1 loops that keep one stored polarity (odd offsets); a
    single loop cannot take its own predecessor twice."""
    odd = range(1, LOOP, 2)
    if recover == 2:
        return [(k,) for k in odd if k != LOOP - 1]
    return list(itertools.product(odd, repeat=recover - 1))


def rank(recover: int, jobs: int = 1) -> list[tuple[tuple[int, ...], list[int]]]:
    """Failing sets of 1 to recover + 1 nodes (at D = 0) for every wiring of the family."""
    rows = []
    for offsets in family(recover):
        b = Balloon(recover, ring(offsets), q=1, written=(1,), gated=())
        counts = []
        for size in range(1, recover + 2):
            found = explicit(b, size, 0, jobs)
            if found.undecided:
                raise Undecided(f"offsets {offsets}: {found.undecided[0][1]}")
            counts.append(len(found.failing))
        rows.append((offsets, counts))
    return rows


def choose(recover: int, rows) -> tuple[int, ...] | None:
    """Among the wirings whose upsets of up to recover nodes all recover, the fewest failing
    sets of recover + 1; the paper's offsets where they tie, else the first."""
    good = [(counts[-1], offsets) for offsets, counts in rows if not any(counts[:-1])]
    if not good:
        return None
    least = min(c for c, _ in good)
    tied = [o for c, o in good if c == least]
    paper = PAPER_OFFSETS[:recover - 1]
    return paper if paper in tied else tied[0]


def least_written(recover: int, offsets: tuple[int, ...]) -> tuple[int, ...] | None:
    """The fewest TG-written nodes, Q among them and every CE under a TG gated, whose writes
    complete both ways; the first in node order among equals."""
    q = WRITE[recover]["q"]
    b = Balloon(recover, ring(offsets), q=q, written=(q,), gated=(q,))
    net = search.Network(b)
    others = [k for k in b.nodes if b.follows_d[k] and k != q]
    for size in range(len(others) + 1):
        for extra in itertools.combinations(others, size):
            written = tuple(sorted((q, *extra)))
            if all(search.write(net, d, written, written).complete for d in (0, 1)):
                return written
    return None


def report(recover: int, jobs: int = 1) -> tuple[str, bool]:
    b = balloon(recover)
    out = []
    if recover == 4:
        offsets = PAPER_OFFSETS
        out.append(f"recover 4: the reference paper's wiring, offsets {offsets}")
    else:
        rows = rank(recover, jobs)
        out.append(f"recover {recover}: failing sets at D=0 by size 1 to {recover + 1}")
        for o, counts in rows:
            out.append(f"  offsets {o}: {' '.join(f'{c:5d}' for c in counts)}"
                       f"{'' if not any(counts[:-1]) else '   fails below ' + str(recover + 1)}")
        offsets = choose(recover, rows)
        out.append(f"chosen offsets: {offsets}")
    written = least_written(recover, offsets) if offsets else None
    out.append(f"least TG set, every CE under a TG gated: "
               f"{' '.join(f'N{k}' for k in written) if written else 'none completes'}")
    same = offsets is not None and ring(offsets) == b.inputs and written == b.written
    out.append(f"balloon recover {recover} {'matches' if same else 'does NOT match'} this derivation")
    return "\n".join(out), same
