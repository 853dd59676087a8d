"""The balloon's claims, by explicit search and by z3, compared set by set."""
from __future__ import annotations

import itertools
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field

from ..balloon import Balloon
from ..errors import BlstashError
from . import proof, search

# design choice: the most nodes whose every subset is decided for the minimal failing sets,
# 2^n - 1 searches a state; recover 2 has 8 nodes, recover 3 has 16
MINIMAL_NODES = 8


@dataclass
class Claim:
    name: str
    passed: bool
    detail: str


@dataclass
class Sizes:
    sets: int = 0
    failing: list = field(default_factory=list)
    undecided: list = field(default_factory=list)
    states: int = 0            # most states one search visited
    depth: int = 0             # deepest forced-phase state, in steps


@dataclass
class Report:
    balloon: Balloon
    explicit: dict             # (size, d) -> Sizes
    z3: dict                   # (size, d) -> failing sets, or None where not run
    steps: int
    rlimit: int
    queries: int
    loops: list                # (loop, d, explicit fails, z3 fails)
    writes: list               # search.Write, both directions
    needed: dict               # TG node -> whether a write fails without it
    lists: list                # (nodes, d, explicit recovered, z3 recovered)
    undecided: list            # what z3 or the search could not decide
    claims: list
    every_minimal: list | None = None   # (nodes, d) of any size; None past MINIMAL_NODES

    @property
    def passed(self) -> bool:
        return all(c.passed for c in self.claims)

    def minimal(self) -> list[tuple[int, ...]]:
        """Every failing set of recover + 1 nodes (each minimal, since no smaller one
        fails), then the loops, which fail but hold smaller failing sets."""
        n = self.balloon.recover + 1
        sets = set()
        for (size, d), s in self.explicit.items():
            if size == n:
                sets.update(s.failing)
        return sorted(sets) + [loop for loop in self.balloon.loops]


# worker state: one network a process
_net: search.Network | None = None


def _init(balloon: Balloon) -> None:
    global _net
    _net = search.Network(balloon)


def _search(task):
    sets, d = task
    out = []
    for nodes in sets:
        try:
            u = search.upset(_net, nodes, d)
            out.append((nodes, u.recovered, u.states, u.depth, None))
        except search.SearchLimit as e:
            out.append((nodes, None, 0, 0, str(e)))
    return out


def explicit(balloon: Balloon, size: int, d: int, jobs: int = 1) -> Sizes:
    sets = list(itertools.combinations(balloon.nodes, size))
    chunk = max(1, len(sets) // (8 * jobs) + 1)
    tasks = [(sets[i:i + chunk], d) for i in range(0, len(sets), chunk)]
    if jobs == 1:
        _init(balloon)
        results = map(_search, tasks)
    else:
        pool = ProcessPoolExecutor(jobs, initializer=_init, initargs=(balloon,))
        with pool:
            results = list(pool.map(_search, tasks))
    out = Sizes()
    for part in results:
        for nodes, recovered, states, depth, why in part:
            out.sets += 1
            out.states = max(out.states, states)
            out.depth = max(out.depth, depth)
            if why:
                out.undecided.append((nodes, why))
            elif not recovered:
                out.failing.append(nodes)
    return out


def minimal_failing(balloon: Balloon) -> list[tuple[tuple[int, ...], int]]:
    """Every failing set that holds no smaller failing set in the same stored state, as
    (nodes, d), by size, then nodes, then d. Every non-empty subset is searched."""
    nodes = balloon.nodes
    if len(nodes) > MINIMAL_NODES:
        raise BlstashError(f"balloon recover {balloon.recover}: {len(nodes)} nodes; the minimal "
                           f"failing sets of any size are decided for at most {MINIMAL_NODES} "
                           "nodes (MINIMAL_NODES)")
    net = search.Network(balloon)
    found = []
    for d in (0, 1):
        # by size, so a failing set that holds a failing set holds a minimal one found before
        minimal = []
        for size in range(1, len(nodes) + 1):
            for subset in itertools.combinations(nodes, size):
                mask = sum(net.bit[k] for k in subset)
                fails = not search.upset(net, subset, d).recovered
                if fails and not any(m & mask == m for m in minimal):
                    minimal.append(mask)
                    found.append((subset, d))
    return sorted(found, key=lambda row: (len(row[0]), row[0], row[1]))


def run(balloon: Balloon, lists=(), jobs: int = 1) -> Report:
    n = balloon.recover
    net = search.Network(balloon)
    undecided = []

    # explicit search, every set of 1..n nodes; n + 1 too when those all recover
    ex = {}
    for size in range(1, n + 2):
        if size == n + 1 and any(ex[k, d].failing or ex[k, d].undecided for k, d in ex):
            break
        for d in (0, 1):
            ex[size, d] = explicit(balloon, size, d, jobs)
            undecided += [why for _, why in ex[size, d].undecided]

    every = None
    if len(balloon.nodes) <= MINIMAL_NODES:
        try:
            every = minimal_failing(balloon)
        except search.SearchLimit as e:
            undecided.append(str(e))

    loops, lists_out = [], []
    for loop in balloon.loops:
        for d in (0, 1):
            loops.append([loop, d, _explicit_fails(net, loop, d, undecided), None])
    for nodes in lists:
        for d in (0, 1):
            fails = _explicit_fails(net, nodes, d, undecided)
            lists_out.append([tuple(nodes), d, None if fails is None else not fails, None])

    # z3, unrolled at least as deep as the explicit search went
    deepest = max(s.depth for s in ex.values())
    steps = max(deepest, len(balloon.nodes) - 1)
    z3 = {key: None for key in ex}
    p = proof.Proof(steps)
    try:
        for d in (0, 1):
            model = proof.Model(balloon, d, steps)
            for size, dd in ex:
                if dd == d:
                    z3[size, d] = model.failing(size, p)
            for row in loops:
                if row[1] == d:
                    row[3] = model.decide(row[0], p)
            for row in lists_out:
                if row[1] == d:
                    row[3] = not model.decide(row[0], p)
    except proof.Undecided as e:
        undecided.append(f"z3: {e}")

    writes = [search.write(net, d) for d in (0, 1)]
    needed = {}
    for k in balloon.written:
        others = tuple(j for j in balloon.written if j != k)
        gated = tuple(j for j in balloon.gated if j != k)
        needed[k] = not all(search.write(net, d, others, gated).complete for d in (0, 1))

    report = Report(balloon, ex, z3, steps, p.rlimit, p.queries, loops, writes, needed,
                    lists_out, undecided, [], every)
    report.claims = _claims(report)
    return report


def _explicit_fails(net, nodes, d, undecided) -> bool | None:
    try:
        return not search.upset(net, tuple(nodes), d).recovered
    except search.SearchLimit as e:
        undecided.append(str(e))
        return None


def _claims(r: Report) -> list[Claim]:
    n = r.balloon.recover
    small = {key: s for key, s in r.explicit.items() if key[0] <= n}
    failing = [(k, d, s) for (k, d), fs in small.items() for s in fs.failing]
    z3_failing = [(k, d, s) for (k, d), fs in r.z3.items() if k <= n and fs for s in fs]
    recover = not failing and not z3_failing and not r.undecided and \
        all(r.z3[key] is not None for key in small)
    detail = (f"{sum(s.sets for (k, d), s in small.items() if d == 0)} sets, in both states" if recover else
              f"{len(failing)} set and state pairs fail by search, {len(z3_failing)} by z3, "
              f"{len(r.undecided)} undecided")

    loops = all(e is True and z is True for _, _, e, z in r.loops)

    agree = all(r.z3[key] is not None and sorted(r.z3[key]) == sorted(s.failing)
                for key, s in r.explicit.items()) and \
        all(e == z for _, _, e, z in r.loops) and all(e == z for _, _, e, z in r.lists) and \
        not r.undecided
    compared = sum(s.sets for s in r.explicit.values()) + len(r.loops) + len(r.lists)

    written = ", ".join(f"N{k}" for k in r.balloon.written)
    return [
        Claim("upsets_recover", recover, f"every upset of 1 to {n} nodes recovers: {detail}"),
        Claim("loop_upsets_fail", loops, "every upset of a whole loop of eight fails, in both states"),
        Claim("writes_complete", all(w.complete for w in r.writes),
              f"a write of either value completes from the other, TGs on {written}"),
        Claim("every_tg_needed", all(r.needed.values()),
              "without any one TG some write fails: " +
              ", ".join(f"N{k} {'needed' if v else 'not needed'}" for k, v in r.needed.items())),
        Claim("methods_agree", agree, f"explicit search and z3 give the same verdict on {compared} "
              "set and state pairs" if agree else "explicit search and z3 differ, or one is undecided"),
    ]
