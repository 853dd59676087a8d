"""Explicit search of the balloon's switch-level model, on networkx.

A state is an int with bit k-1 the value of node Nk. A CE drives !a when its inputs agree
on a and holds otherwise; one node changes at a time, in any order.
"""
from __future__ import annotations

from dataclasses import dataclass

import networkx as nx

from ..balloon import Balloon
from ..errors import BlstashError

# design choice: states a search may visit, per phase; the largest clean search (recover
# 4, every set of up to five nodes) visits far fewer (doc/oracle.md)
STATE_LIMIT = 1 << 15


class SearchLimit(BlstashError):
    """A search went past STATE_LIMIT states: undecided, which is never a pass."""


@dataclass(frozen=True)
class Upset:
    nodes: tuple[int, ...]
    d: int
    recovered: bool
    states: int                # states of the full search, both phases; 0 if the first path decides
    depth: int                 # deepest state of the forced phase, in steps from the upset
    witness: int | None        # a reachable state from which the stored one is not reachable


class Network:
    def __init__(self, balloon: Balloon):
        self.balloon = balloon
        self.bit = {k: 1 << (k - 1) for k in balloon.nodes}
        self.ces = [(self.bit[k], self.bit[ins[0]], self.bit[ins[-1]])
                    for k, ins in sorted(balloon.inputs.items())]

    def state(self, values: dict[int, int]) -> int:
        return sum(self.bit[k] for k, v in values.items() if v)

    def stored(self, d: int) -> int:
        return self.state(self.balloon.stored(d))

    def moves(self, v: int, frozen: int = 0):
        """States one CE's firing leads to, in hold mode; nodes in `frozen` are forced."""
        for out, a, b in self.ces:
            if out & frozen:
                continue
            x = v & a
            if (x == 0) == (v & b == 0) and (x == 0) == (v & out == 0):
                yield v ^ out

    def settle(self, v: int, frozen: int = 0) -> int | None:
        """Fire the first excited CE until none is: one path of the search, or None if it
        has not stopped after a state per node squared."""
        for _ in range(len(self.ces) ** 2):
            nxt = next(self.moves(v, frozen), None)
            if nxt is None:
                return v
            v = nxt
        return None


def _reach(starts, step, limit: int, edges: list | None = None):
    """Breadth-first from starts: {state: depth}; each move is appended to edges."""
    depth = {s: 0 for s in starts}
    frontier = list(depth)
    d = 0
    while frontier:
        d += 1
        nxt = []
        for v in frontier:
            for w in step(v):
                if edges is not None:
                    edges.append((v, w))
                if w not in depth:
                    depth[w] = d
                    nxt.append(w)
        if len(depth) > limit:
            raise SearchLimit(f"search past its state limit of {limit} states")
        frontier = nxt
    return depth


def upset(net: Network, nodes: tuple[int, ...], d: int, limit: int | None = None) -> Upset:
    """Force `nodes` to the wrong value while the rest evolves, release at any moment;
    recovered when the stored state is reachable from every state reachable after."""
    limit = STATE_LIMIT if limit is None else limit
    stored = net.stored(d)
    forced = sum(net.bit[k] for k in nodes)
    start = stored ^ forced

    # one path first: a settled state other than the stored one decides at once
    held = net.settle(start, forced)
    end = net.settle(held) if held is not None else None
    if end is not None and end != stored:
        return Upset(tuple(nodes), d, False, 0, 0, end)

    try:
        forced_phase = _reach([start], lambda v: net.moves(v, forced), limit)
        edges = []
        released = _reach(forced_phase, net.moves, limit, edges)
    except SearchLimit as e:
        raise SearchLimit(f"upset {_names(nodes)} at D={d}: {e}") from None
    graph = nx.DiGraph(edges)
    graph.add_nodes_from(released)
    if stored in graph and graph.out_degree(stored):
        raise BlstashError(f"the stored state at D={d} is not stable in hold mode")
    good = nx.ancestors(graph, stored) | {stored} if stored in graph else set()
    bad = [v for v in released if v not in good]
    return Upset(tuple(nodes), d, not bad, len(forced_phase) + len(released),
                 max(forced_phase.values()), min(bad) if bad else None)


def closure(net: Network, nodes: tuple[int, ...], d: int, limit: int | None = None) -> tuple[int, ...]:
    """Every node that is wrong in some state reachable while `nodes` are forced."""
    stored = net.stored(d)
    forced = sum(net.bit[k] for k in nodes)
    reached = _reach([stored ^ forced], lambda v: net.moves(v, forced), STATE_LIMIT if limit is None else limit)
    wrong = 0
    for v in reached:
        wrong |= v ^ stored
    return tuple(k for k in net.balloon.nodes if wrong & net.bit[k])


def _names(nodes) -> str:
    return "{" + ", ".join(f"N{k}" for k in nodes) + "}"


@dataclass(frozen=True)
class Write:
    d: int
    written: tuple[int, ...]
    gated: tuple[int, ...]
    complete: bool
    states: int
    fights: int                # states in which a TG fights a CE driving the other value


def write(net: Network, d: int, written=None, gated=None, limit: int | None = None) -> Write:
    """Transparent mode from the state storing !d: TGs drive the written nodes to d, gated
    CEs are off. A TG against an ungated CE that drives the other value is X: the node
    may take either value while the fight lasts. Complete when every reachable state can
    reach the state storing d, and that state is settled."""
    limit = STATE_LIMIT if limit is None else limit
    b = net.balloon
    written = b.written if written is None else tuple(written)
    gated = b.gated if gated is None else tuple(gated)
    target = net.stored(d)
    tg = {net.bit[k]: (net.bit[k] if b.stored(d)[k] else 0) for k in written}
    off = sum(net.bit[k] for k in gated)
    fights = set()

    def moves(v):
        for out, a, bb in net.ces:
            x = v & a
            agree = (x == 0) == (v & bb == 0)
            drives = (out if x == 0 else 0) if agree and not out & off else None
            if out in tg:
                want = tg[out]
                if drives is not None and drives != want:
                    fights.add(v)
                    yield v ^ out
                elif v & out != want:
                    yield v ^ out
            elif drives is not None and v & out != drives:
                yield v ^ out

    edges = []
    reached = _reach([net.stored(1 - d)], moves, limit, edges)
    graph = nx.DiGraph(edges)
    graph.add_nodes_from(reached)
    complete = target in graph and graph.out_degree(target) == 0 and \
        len(nx.ancestors(graph, target)) + 1 == graph.number_of_nodes()
    return Write(d, written, gated, complete, graph.number_of_nodes(), len(fights))
