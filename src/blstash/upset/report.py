"""The engine's results as CSV rows and the lines the command prints."""
from __future__ import annotations

import csv
from pathlib import Path

from .engine import RAIL_TOL, Critical, Outcome
from .subject import Subject

COLUMNS = ("cell", "corner", "netlist", "nodes", "stored_d", "rung", "charge_fc", "crossed", "crossing_ps",
           "together_ps", "recovered", "recovery_ps", "q_dev_mv", "q_held", "delivered_fc", "oracle",
           "list_recovered", "check")
QCRIT_COLUMNS = ("cell", "corner", "netlist", "node", "stored_d", "node_value", "qcrit_fc", "below_fc", "runs",
                 "check")


def _yes(flag: bool | None) -> str:
    return "" if flag is None else "yes" if flag else "no"


def _num(x: float | None, scale: float, digits: int = 4) -> str:
    return "" if x is None else f"{x * scale:.{digits}g}"


def netlist_used(subject: Subject) -> str:
    return f"{subject.source} {subject.netlist}"


def rows(subject: Subject, corner: str, vdd: float, outcomes: list[Outcome]) -> list[dict]:
    found = []
    for o in outcomes:
        base = dict(cell=subject.cell, corner=corner, netlist=netlist_used(subject), nodes=" ".join(o.nets),
                    stored_d=o.d, oracle="" if o.oracle is None else "recovered" if o.oracle else "fails",
                    list_recovered=_yes(o.recovered(vdd)))
        if o.failure:
            found.append({**base, "check": o.failure})
            continue
        for rung in o.rungs:
            r = rung.run
            held = r.q_dev <= RAIL_TOL * vdd
            found.append({
                **base, "rung": rung.name if rung.counted else f"{rung.name} (under the crossing charge)",
                "charge_fc": _num(r.charge, 1e15), "crossed": _yes(r.crossed), "crossing_ps": _num(r.crossing, 1e12),
                "together_ps": _num(r.together, 1e12), "recovered": _yes(r.recovered),
                "recovery_ps": _num(r.recovery, 1e12), "q_dev_mv": _num(r.q_dev, 1e3, 3),
                "q_held": _yes(held) if o.q_required else "",
                "delivered_fc": " ".join(_num(q, 1e15, 5) for q in r.delivered), "check": "ok"})
    return found


def qcrit_rows(subject: Subject, corner: str, found: list[Critical]) -> list[dict]:
    return [dict(cell=subject.cell, corner=corner, netlist=netlist_used(subject), node=c.net, stored_d=c.d,
                 node_value=subject.expected(c.net, c.d), qcrit_fc=_num(c.charge, 1e15),
                 below_fc=_num(c.lo, 1e15) if c.charge is not None else "", runs=c.runs, check=c.failure or "ok")
            for c in found]


def write(path: Path, columns, table: list[dict]) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as f:
        out = csv.DictWriter(f, columns, restval="")
        out.writeheader()
        out.writerows(table)


def misses(outcomes: list[Outcome], vdd: float) -> list[str]:
    """A line for each list and state that did not recover on the ladder."""
    lines = []
    for o in outcomes:
        if o.failure or o.recovered(vdd):
            continue
        bad = [r for r in o.rungs if r.counted and not o.rung_passed(r, vdd)]
        why = ", ".join(f"{r.name}: " + ("never wrong together" if not r.run.crossed else
                                         "stayed upset" if not r.run.recovered else
                                         f"Q moved {r.run.q_dev * 1e3:.0f} mV")
                        for r in bad)
        oracle = "" if o.oracle is None else f" (oracle: {'recovers' if o.oracle else 'fails'})"
        lines.append(f"not recovered: {' '.join(o.nets)} with D = {o.d} stored; {why}{oracle}")
    return lines
