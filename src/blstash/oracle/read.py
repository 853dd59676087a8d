"""The retention flop's read node: the node storing D that is wrong together with Q in the
fewest upsets."""
from __future__ import annotations

import itertools
from concurrent.futures import ProcessPoolExecutor

from ..balloon import Balloon
from ..errors import BlstashError
from . import search

# the cells that read their balloon through a C-element of Q and the read node
CELLS = ("bl_rdff_r4_x1", "bl_rdffr_r4_x1")


def together(net: search.Network, nodes, d: int, limit: int | None = None) -> int:
    """Mask of the nodes wrong in some state, reachable while `nodes` are forced or after
    their release, in which Q is wrong too; 0 when Q never is."""
    limit = search.STATE_LIMIT if limit is None else limit
    forced = 0
    for k in nodes:
        if k not in net.bit:
            raise BlstashError(f"read node search: N{k} is no node of balloon recover {net.balloon.recover}")
        forced |= net.bit[k]
    stored = net.stored(d)
    q = net.bit[net.balloon.q]
    try:
        forced_phase = search._reach([stored ^ forced], lambda v: net.moves(v, forced), limit)
        released = search._reach(forced_phase, net.moves, limit)
    except search.SearchLimit as e:
        raise search.SearchLimit(f"read node search of upset {search._names(nodes)} at D={d}: {e}") from None

    wrong = 0
    for v in released:
        if (v ^ stored) & q:
            wrong |= v ^ stored
    return wrong


# worker state: one network a process
_net: search.Network | None = None


def _init(balloon: Balloon) -> None:
    global _net
    _net = search.Network(balloon)


def _search(task):
    sets, d = task
    return [together(_net, nodes, d) for nodes in sets]


def candidates(balloon: Balloon) -> list[int]:
    return [k for k in balloon.nodes if balloon.follows_d[k] and k != balloon.q]


def counts(balloon: Balloon, jobs: int = 1) -> dict[int, int]:
    """Candidate read node -> upsets of 1 to `recover` nodes, in either stored state, in
    which it and Q are wrong together."""
    sets = [s for size in range(1, balloon.recover + 1) for s in itertools.combinations(balloon.nodes, size)]
    chunk = max(1, len(sets) // (8 * jobs) + 1)
    tasks = [(sets[i:i + chunk], d) for d in (0, 1) for i in range(0, len(sets), chunk)]
    if jobs == 1:
        _init(balloon)
        results = map(_search, tasks)
    else:
        pool = ProcessPoolExecutor(jobs, initializer=_init, initargs=(balloon,))
        with pool:
            results = list(pool.map(_search, tasks))

    net = search.Network(balloon)
    table = dict.fromkeys(candidates(balloon), 0)
    for part in results:
        for mask in part:
            for k in table:
                if mask & net.bit[k]:
                    table[k] += 1
    return table


def choose(counts: dict[int, int]) -> int:
    """The least count; a tie goes to the lower node."""
    if not counts:
        raise BlstashError("read node: no candidate nodes to choose from")
    return min(counts, key=lambda k: (counts[k], k))


def text(counts: dict[int, int], chosen: int, fixed: int) -> str:
    out = ["read node  upsets wrong together with Q"]
    out += [f"N{k:<8d}  {n:d}" for k, n in sorted(counts.items())]
    out.append(f"chosen read node: N{chosen} (least count, a tie to the lower node)")
    if fixed == chosen:
        out.append(f"the netlist reads N{fixed}, which matches the choice")
    else:
        out.append(f"the netlist reads N{fixed}, which does NOT match the choice N{chosen}")
    return "\n".join(out)
