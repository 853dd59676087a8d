"""z3 proofs of the upset claims, bounded so that they decide.

The upset set is a vector of Booleans under a cardinality bound. The forced phase is
unrolled for a stated number of steps, one CE firing (or none) a step. After release the
stored state is unreachable exactly when the wrong nodes hold a trap: a non-empty set in
which every node has an input in the set, since such a node can never see both inputs
right (doc/oracle.md gives the argument). So a set fails when some state of the unrolled
phase holds a trap.
"""
from __future__ import annotations

from dataclasses import dataclass

import z3

from ..balloon import Balloon
from ..errors import BlstashError

# design choice: z3 resource units a query may use (its rlimit count, not seconds); the
# largest query of recover 4 uses well under a tenth of it (doc/oracle.md)
RLIMIT = 200_000_000
# failing sets one enumeration may list before it stops undecided
MAX_SETS = 5000


class Undecided(BlstashError):
    """z3 answered unknown (resource limit) or an enumeration ran past MAX_SETS."""


@dataclass
class Proof:
    steps: int
    rlimit: int = 0            # the largest rlimit count a query used
    queries: int = 0


class Model:
    def __init__(self, balloon: Balloon, d: int, steps: int):
        self.balloon = balloon
        self.steps = steps
        nodes = balloon.nodes
        stored = balloon.stored(d)
        self.upset = {k: z3.Bool(f"u{k}") for k in nodes}
        value = [{k: z3.Bool(f"v{t}_{k}") for k in nodes} for t in range(steps + 1)]
        trap = {k: z3.Bool(f"trap{k}") for k in nodes}
        self.asked = False
        self.solver = z3.Solver()
        self.solver.set("rlimit", RLIMIT)
        add = self.solver.add

        for k in nodes:
            add(value[0][k] == z3.Xor(z3.BoolVal(bool(stored[k])), self.upset[k]))
        for t in range(steps):
            now, nxt = value[t], value[t + 1]
            flips = []
            for k in nodes:
                flip = z3.Bool(f"f{t}_{k}")
                flips.append(flip)
                ins = [now[j] for j in balloon.inputs[k]]
                excited = z3.And(*[x == now[k] for x in ins])
                add(z3.Implies(flip, z3.And(z3.Not(self.upset[k]), excited)))
                add(nxt[k] == z3.Xor(now[k], flip))
            add(z3.AtMost(*flips, 1))

        last = value[steps]
        for k in nodes:
            wrong = z3.Xor(last[k], z3.BoolVal(bool(stored[k])))
            add(z3.Implies(trap[k], z3.And(wrong, z3.Or(*[trap[j] for j in balloon.inputs[k]]))))
        add(z3.Or(*trap.values()))

    def _used(self) -> int:
        # the solver's count is cumulative; its limit applies to each query
        stats = self.solver.statistics()
        if "rlimit count" in stats.keys():
            return int(stats.get_key_value("rlimit count"))
        if self.asked:
            raise BlstashError("z3 gave no rlimit count after a query")
        return 0

    def _check(self, proof: Proof, *assumptions) -> bool:
        before = self._used()
        result = self.solver.check(*assumptions)
        self.asked = True
        proof.queries += 1
        proof.rlimit = max(proof.rlimit, self._used() - before)
        if result == z3.unknown:
            raise Undecided(f"z3 answered unknown ({self.solver.reason_unknown()}) "
                            f"with rlimit {RLIMIT}")
        return result == z3.sat

    def decide(self, nodes, proof: Proof) -> bool:
        """True when this upset set fails."""
        chosen = set(nodes)
        return self._check(proof, *[self.upset[k] if k in chosen else z3.Not(self.upset[k])
                                    for k in self.balloon.nodes])

    def failing(self, size: int, proof: Proof) -> list[tuple[int, ...]]:
        """Every failing set of exactly `size` nodes; the last query's unsat proves the
        rest recover."""
        self.solver.push()
        self.solver.add(z3.PbEq([(u, 1) for u in self.upset.values()], size))
        found = []
        try:
            while self._check(proof):
                model = self.solver.model()
                chosen = tuple(k for k in self.balloon.nodes
                               if z3.is_true(model.eval(self.upset[k], model_completion=True)))
                found.append(chosen)
                if len(found) > MAX_SETS:
                    raise Undecided(f"more than {MAX_SETS} failing sets of {size} nodes")
                self.solver.add(z3.Or(*[z3.Not(self.upset[k]) for k in chosen]))
        finally:
            self.solver.pop()
        return sorted(found)
