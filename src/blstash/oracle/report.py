"""The oracle's report, as text for the terminal and as JSON for placement."""
from __future__ import annotations

from . import claims, search
from .claims import Report


def _names(nodes) -> str:
    return " ".join(f"N{k}" for k in nodes)


def text(r: Report, title: str) -> str:
    b = r.balloon
    out = [f"{title}: {len(b.nodes)} CEs in {len(b.loops)} loops of 8, Q = N{b.q}, "
           f"TGs on {_names(b.written)}, gated {' '.join(f'CE{k}' for k in b.gated)}", ""]

    out.append("size  state  sets    failing  z3 failing  most states  deepest step")
    for (size, d), s in sorted(r.explicit.items()):
        z = r.z3[size, d]
        out.append(f"{size:4d}  D={d}    {s.sets:6d}  {len(s.failing):7d}  "
                   f"{'-' if z is None else len(z):>10}  {s.states:11d}  {s.depth:12d}")
    out.append(f"z3: {r.steps} steps unrolled (the explicit search's deepest forced-phase state is "
               f"{max(s.depth for s in r.explicit.values())} steps from the upset), "
               f"{r.queries} queries, at most {r.rlimit} of {_rlimit()} rlimit units a query")

    out.append("")
    for loop, d, e, z in r.loops:
        out.append(f"loop {_names(loop)} at D={d}: {_verdict(e, True)} by search, {_verdict(z, True)} by z3")
    for nodes, d, e, z in r.lists:
        out.append(f"list {_names(nodes)} at D={d}: {_verdict(e)} by search, {_verdict(z)} by z3")
    for w in r.writes:
        out.append(f"write D={w.d} from D={1 - w.d}: {'completes' if w.complete else 'does not complete'} "
                   f"({w.states} states, a TG fights a CE in {w.fights})")

    small = sorted({s for (size, _), sz in r.explicit.items() if size <= b.recover for s in sz.failing})
    if small:
        out.append(f"failing sets of {b.recover} nodes or fewer: {len(small)}")
        out += [f"  {_names(s)}" for s in small]
    failing = [s for s in r.minimal() if len(s) == b.recover + 1]
    if any(size == b.recover + 1 for size, _ in r.explicit):
        loops = "the loop" if len(b.loops) == 1 else f"the {len(b.loops)} loops"
        # a loop holds smaller failing sets, so it is listed beside the minimal ones, not as one
        out.append(f"minimal failing sets of {b.recover + 1} nodes: {len(failing)}; {loops} fails too")
        for s in failing:
            out.append(f"  {_names(s)}")
    else:
        out.append(f"minimal failing sets: not listed, since upsets of {b.recover} nodes or fewer fail")
    out += _every_minimal(r)
    for u in r.undecided:
        out.append(f"undecided: {u}")

    out.append("")
    for c in r.claims:
        out.append(f"{'PASS' if c.passed else 'FAIL'} {c.name}: {c.detail}")
    out.append(f"{title}: {'every claim holds' if r.passed else 'a claim fails'}")
    return "\n".join(out)


def _every_minimal(r: Report) -> list[str]:
    b = r.balloon
    if len(b.nodes) > claims.MINIMAL_NODES:
        return [f"minimal failing sets of any size: not decided, {len(b.nodes)} nodes is past "
                f"the limit of {claims.MINIMAL_NODES}"]
    if r.every_minimal is None:
        return ["minimal failing sets of any size: undecided"]
    out = [f"minimal failing sets of any size, every one of the {2 ** len(b.nodes) - 1} "
           "non-empty sets searched in each state:", "  size   D=0   D=1"]
    for size in sorted({len(s) for s, _ in r.every_minimal}):
        counts = [sum(1 for s, dd in r.every_minimal if len(s) == size and dd == d) for d in (0, 1)]
        out.append(f"  {size:4d}  {counts[0]:4d}  {counts[1]:4d}")
    out += [f"  {_names(s)} at D={d}" for s, d in r.every_minimal if len(s) > b.recover + 1]
    return out


def _verdict(value, fails: bool = False) -> str:
    if value is None:
        return "undecided"
    return ("fails" if value else "recovers") if fails else ("recovers" if value else "fails")


def _rlimit() -> int:
    from .proof import RLIMIT
    return RLIMIT


def to_json(r: Report, cell: str | None) -> dict:
    b = r.balloon
    return {
        "cell": cell,
        "recover": b.recover,
        "topology": {"inputs": {f"N{k}": [f"N{j}" for j in v] for k, v in b.inputs.items()},
                     "q": f"N{b.q}", "written": [f"N{k}" for k in b.written],
                     "gated": [f"CE{k}" for k in b.gated],
                     "stores_d": [f"N{k}" for k in b.nodes if b.follows_d[k]]},
        "upsets": [{"size": size, "d": d, "sets": s.sets, "failing": len(s.failing),
                    "z3_failing": None if r.z3[size, d] is None else len(r.z3[size, d]),
                    "undecided": len(s.undecided), "most_states": s.states, "deepest": s.depth}
                   for (size, d), s in sorted(r.explicit.items())],
        "z3": {"steps": r.steps, "queries": r.queries, "rlimit_most": r.rlimit},
        "state_limit": search.STATE_LIMIT,
        "minimal_failing_sets": [[f"N{k}" for k in s] for s in r.minimal()],
        "minimal_failing_sets_any_size": None if r.every_minimal is None else
            [{"nodes": [f"N{k}" for k in s], "d": d} for s, d in r.every_minimal],
        "loops": [{"nodes": [f"N{k}" for k in loop], "d": d, "fails": e, "z3_fails": z}
                  for loop, d, e, z in r.loops],
        "writes": [{"d": w.d, "complete": w.complete, "states": w.states, "fight_states": w.fights}
                   for w in r.writes],
        "tg_needed": {f"N{k}": v for k, v in r.needed.items()},
        "lists": [{"nodes": [f"N{k}" for k in nodes], "d": d, "recovered": e, "z3_recovered": z}
                  for nodes, d, e, z in r.lists],
        "undecided": r.undecided,
        "claims": {c.name: c.passed for c in r.claims},
    }
