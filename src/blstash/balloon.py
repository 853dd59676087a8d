"""The balloon's topology: loops of eight two-input inverting C-elements.

Node k is the output of CEk. Every CE takes its loop predecessor and one node of the
loop before it (the last loop feeds the first). recover = 4 is the 24-CE wiring of the
reference paper's Section IV; recover = 2 and 3 keep its offsets with loops dropped from
the inside, and the oracle decides whether they hold (doc/oracle.md, the derivation).
The schematic, the layout and the oracle all read this module.
"""
from __future__ import annotations

import re
from dataclasses import dataclass
from functools import cached_property

from .errors import BlstashError

RECOVER = (2, 3, 4)
LOOP = 8

# cross-input offsets, one a loop: CE at position i of loop k takes position i + offset
# of loop k-1; 5 into the outer loop and 7 (one back) into each later one, as in the paper
PAPER_OFFSETS = (5, 7, 7)

# Q, the TG-written nodes and the clock-gated CEs. recover 4 is the paper's (CE11 is not
# gated, so its TG fights it); 2 and 3 take the least TG set whose writes complete, every
# CE under a TG gated (`blstash oracle --derive N`)
WRITE = {
    2: dict(q=1, written=(1, 3, 5), gated=(1, 3, 5)),
    3: dict(q=9, written=(1, 3, 9, 11), gated=(1, 3, 9, 11)),
    4: dict(q=9, written=(1, 3, 9, 11, 17), gated=(1, 3, 9, 17)),
}

# the cells that hold a balloon
CELLS = {"bl_rlat_r2_x1": 2, "bl_rlat_r3_x1": 3, "bl_rlat_r4_x1": 4,
         "bl_rdff_r4_x1": 4, "bl_rdffr_r4_x1": 4}


def check_recover(recover) -> int:
    if type(recover) is not int or recover not in RECOVER:
        raise ValueError(f"recover={recover!r} is not offered; allowed: {', '.join(map(str, RECOVER))}")
    return recover


def ring(offsets: tuple[int, ...]) -> dict[int, tuple[int, ...]]:
    """CE inputs of len(offsets) loops of eight, node numbers from 1."""
    loops = len(offsets)
    inputs = {}
    for k in range(loops):
        for i in range(LOOP):
            node = LOOP * k + i + 1
            pred = LOOP * k + (i - 1) % LOOP + 1
            cross = LOOP * ((k - 1) % loops) + (i + offsets[k]) % LOOP + 1
            inputs[node] = (pred, cross)
    return inputs


@dataclass(frozen=True)
class Balloon:
    recover: int
    inputs: dict[int, tuple[int, ...]]
    q: int
    written: tuple[int, ...]
    gated: tuple[int, ...]

    def __post_init__(self):
        nodes = set(self.inputs)
        for k, ins in self.inputs.items():
            if not 1 <= len(ins) <= 2 or not set(ins) <= nodes or k in ins or len(set(ins)) != len(ins):
                raise BlstashError(f"balloon recover {self.recover}: CE{k} has inputs {ins}")
        if not {self.q, *self.written} <= nodes or not set(self.gated) <= set(self.written):
            raise BlstashError(f"balloon recover {self.recover}: Q, written or gated names a node "
                               "it lacks, or a gated CE has no TG")
        self.follows_d        # the wiring must have one stored polarity

    @property
    def nodes(self) -> tuple[int, ...]:
        return tuple(sorted(self.inputs))

    @property
    def loops(self) -> tuple[tuple[int, ...], ...]:
        n = self.nodes
        return tuple(n[i:i + LOOP] for i in range(0, len(n), LOOP))

    @cached_property
    def follows_d(self) -> dict[int, bool]:
        """Whether each node stores D (or !D); every CE inverts, so its inputs must agree."""
        neighbours = {k: [] for k in self.inputs}
        for k, ins in self.inputs.items():
            for j in ins:
                neighbours[j].append(k)
                neighbours[k].append(j)
        polarity = {self.q: True}
        todo = [self.q]
        while todo:
            k = todo.pop()
            for j in neighbours[k]:
                if j not in polarity:
                    polarity[j] = not polarity[k]
                    todo.append(j)
                elif polarity[j] == polarity[k]:
                    raise BlstashError(f"balloon recover {self.recover}: N{j} would store both D and !D")
        if len(polarity) != len(self.inputs):
            raise BlstashError(f"balloon recover {self.recover}: nodes not connected to Q")
        return polarity

    def stored(self, d: int) -> dict[int, int]:
        return {k: d if f else 1 - d for k, f in self.follows_d.items()}


def balloon(recover: int) -> Balloon:
    check_recover(recover)
    return Balloon(recover, ring(PAPER_OFFSETS[:recover - 1]), **WRITE[recover])


def recover_of(cell: str) -> int:
    if cell not in CELLS:
        raise BlstashError(f"{cell!r} holds no balloon; the cells that do: {', '.join(CELLS)}")
    return CELLS[cell]


def node(name: str, b: Balloon) -> int:
    """N<k> to k, for a node the balloon has."""
    if not re.fullmatch(r"N[0-9]+", name) or int(name[1:]) not in b.inputs:
        raise BlstashError(f"unknown node {name!r}; balloon recover {b.recover} has N1 to N{len(b.inputs)}")
    return int(name[1:])
