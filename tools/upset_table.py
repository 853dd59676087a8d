#!/usr/bin/env python3
"""Write the upset engine's CSV files as the tables of doc/:

    upset_table.py oracle OUT.md CSV        SPICE's verdict beside the oracle's, set by set
    upset_table.py qcrit OUT.md CSV...      critical charges, one table a cell
"""
import csv
import datetime
import sys
from pathlib import Path

ORACLE_NEEDS = {"cell", "corner", "netlist", "nodes", "stored_d", "rung", "charge_fc", "together_ps",
                "list_recovered", "oracle", "check"}
QCRIT_NEEDS = {"cell", "corner", "netlist", "node", "stored_d", "node_value", "qcrit_fc", "below_fc", "check"}


def read(path: Path, needs: set) -> list[dict]:
    try:
        with path.open(newline="") as f:
            found = list(csv.DictReader(f))
    except OSError as e:
        raise SystemExit(f"upset_table: {path}: {e.strerror}")
    if not found:
        raise SystemExit(f"upset_table: {path}: no rows")
    missing = needs - set(found[0])
    if missing:
        raise SystemExit(f"upset_table: {path}: no column {', '.join(sorted(missing))}")
    bad = [r for r in found if r["check"] != "ok"]
    if bad:
        raise SystemExit(f"upset_table: {path}: a run failed its own checks: {bad[0]['check']}")
    return found


TARGET = {"oracle": "make upset-oracle", "qcrit": "make qcrit"}


def head(kind: str, sources: list[Path]) -> str:
    today = datetime.date.today().isoformat()
    return (f"<!-- Written by tools/upset_table.py {kind} from {', '.join(map(str, sources))} "
            f"(`{TARGET[kind]}`, {today}); run it again rather than edit. -->\n")


def oracle(out: Path, source: Path) -> None:
    found = read(source, ORACLE_NEEDS)
    sets = {}
    for r in found:
        key = (r["nodes"], r["stored_d"])
        sets.setdefault(key, []).append(r)
    first = found[0]
    lines = [head("oracle", [source]),
             f"# {first['cell']}: SPICE against the oracle\n",
             f"Every list of {source.parent.name}.txt struck in both stored states at {first['corner']} on the "
             f"ladder of charges, on the {first['netlist'].split()[0]} netlist, by the upset engine "
             f"(`make upset-oracle`). A list recovers in SPICE only if it recovers at its crossing "
             f"charge, at 50 fC and at 200 fC. Each rung gives its verdict and how long the listed "
             f"nodes stayed wrong together.\n"]
    agree = sum(1 for rows in sets.values() if (rows[0]["oracle"] == "recovered") == (rows[0]["list_recovered"] == "yes"))
    failing = [rows for rows in sets.values() if rows[0]["oracle"] == "fails"]
    at_crossing = sum(1 for rows in failing for r in rows if r["rung"] == "crossing" and r["recovered"] == "yes")
    lines.append(f"| lists and states | oracle and SPICE agree | differ | the oracle fails | of those, recovered "
                 f"at the crossing charge alone |\n|---|---|---|---|---|\n"
                 f"| {len(sets)} | {agree} | {len(sets) - agree} | {len(failing)} | {at_crossing} |\n")
    lines.append("| nodes | D stored | oracle | SPICE | crossing charge (fC) | at the crossing charge | at 50 fC | at 200 fC |")
    lines.append("|---|---|---|---|---|---|---|---|")
    for (nodes, d), rows in sets.items():
        by = {r["rung"].split(" (")[0]: r for r in rows}
        rungs = []
        for key in ("crossing", "50 fC", "200 fC"):
            r = by.get(key)
            if r is None:
                rungs.append("")
            elif "under the crossing charge" in r["rung"]:
                rungs.append("under the crossing charge")
            else:
                rungs.append(f"{'recovered' if r['recovered'] == 'yes' else 'upset'}, {r['together_ps']} ps")
        spice = "recovered" if rows[0]["list_recovered"] == "yes" else "not recovered"
        mark = "" if (rows[0]["oracle"] == "recovered") == (spice == "recovered") else " (differs)"
        lines.append(f"| {nodes} | {d} | {rows[0]['oracle']} | {spice}{mark} | {by['crossing']['charge_fc']} | "
                     + " | ".join(rungs) + " |")
    out.write_text("\n".join(lines) + "\n")
    print(f"wrote {out}: {len(sets)} sets and states, {len(sets) - agree} differ")


def qcrit(out: Path, sources: list[Path]) -> None:
    lines = [head("qcrit", sources), "# Critical charges\n",
             "The least charge of a 50 ps double-exponential strike that moves one node past VDD/2, "
             "in hold mode, by the upset engine's bisection to 1% (`make qcrit`). Each figure is the "
             "least charge that crossed, beside the most that did not, so figures that are equal here "
             "agree within 1%.\n"]
    for source in sources:
        found = read(source, QCRIT_NEEDS)
        first = found[0]
        low = min(found, key=lambda r: float(r["qcrit_fc"]))
        lines.append(f"## {first['cell']}, {first['corner']}\n")
        lines.append(f"Netlist: {first['netlist']}. Least: {low['node']} at {low['node_value']} "
                     f"(D = {low['stored_d']} stored), {low['qcrit_fc']} fC.\n")
        lines.append("| node | D stored | node at | critical charge (fC) | most that did not cross (fC) |\n"
                     "|---|---|---|---|---|")
        lines += [f"| {r['node']} | {r['stored_d']} | {r['node_value']} | {r['qcrit_fc']} | {r['below_fc']} |"
                  for r in found]
        lines.append("")
    out.write_text("\n".join(lines))
    print(f"wrote {out}")


if __name__ == "__main__":
    args = sys.argv[1:]
    if len(args) == 3 and args[0] == "oracle":
        oracle(Path(args[1]), Path(args[2]))
    elif len(args) >= 3 and args[0] == "qcrit":
        qcrit(Path(args[1]), [Path(a) for a in args[2:]])
    else:
        raise SystemExit("usage: upset_table.py oracle OUT.md CSV | qcrit OUT.md CSV...")
