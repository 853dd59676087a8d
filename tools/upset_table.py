#!/usr/bin/env python3
"""Write the upset engine's CSV files as the tables of doc/:

    upset_table.py oracle OUT.md CSV        SPICE's verdict beside the oracle's, set by set
    upset_table.py qcrit OUT.md CSV...      critical charges, one table a cell
    upset_table.py extraction OUT.md LISTS NAME=FOLDER...
                                            one cell's lists and critical charges on several
                                            netlists; FOLDER is the engine's OUT/upset/CELL
"""
import csv
import datetime
import math
import statistics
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


TARGET = {"oracle": "make upset-oracle", "qcrit": "make qcrit", "extraction": "make upset-extractions"}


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


def _one(found: list[dict], column: str, path: Path) -> str:
    values = {r[column] for r in found}
    if len(values) != 1:
        raise SystemExit(f"upset_table: {path}: more than one {column}: {', '.join(sorted(values))}")
    return values.pop()


def _corners(folder: Path) -> list[str]:
    found = sorted(p.stem for p in folder.glob("*.csv"))
    if not found:
        raise SystemExit(f"upset_table: {folder}: no CORNER.csv")
    return found


def _ohm(x: float | None) -> str:
    return "" if x is None else "open" if math.isinf(x) else f"{x:.3g}" if x < 1000 else f"{x:.0f}"


def _percent(x: float) -> str:
    return f"{x * 100:+.0f}%"


def extraction(out: Path, lists: str, runs: list[tuple[str, Path]]) -> None:
    # tools/ is this script's folder, so its neighbour imports as a module
    import pex2
    from blstash.errors import BlstashError

    if len(runs) < 2:
        raise SystemExit("upset_table: extraction compares two netlists or more")
    names = [name for name, _ in runs]
    if len(set(names)) != len(names):
        raise SystemExit(f"upset_table: a netlist name given twice: {' '.join(names)}")

    corners = _corners(runs[0][1] / lists)
    sets, charges, netlists, sources = {}, {}, {}, []
    for name, folder in runs:
        for part in (lists, "qcrit"):
            found = _corners(folder / part)
            if found != corners:
                raise SystemExit(f"upset_table: {folder / part}: corners {' '.join(found)}, "
                                 f"not {' '.join(corners)} as {runs[0][1] / lists}")
        files = [folder / lists / f"{c}.csv" for c in corners] + [folder / "qcrit" / f"{c}.csv" for c in corners]
        sources += files
        rows = {c: read(folder / lists / f"{c}.csv", ORACLE_NEEDS) for c in corners}
        crit = {c: read(folder / "qcrit" / f"{c}.csv", QCRIT_NEEDS) for c in corners}
        used = {_one(found, "netlist", path) for found, path in zip([*rows.values(), *crit.values()], files)}
        if len(used) != 1:
            raise SystemExit(f"upset_table: {folder}: the runs name more than one netlist: {'; '.join(sorted(used))}")
        netlists[name] = used.pop()
        sets[name] = {c: {(r["nodes"], r["stored_d"]): r["list_recovered"] for r in rows[c]} for c in corners}
        charges[name] = {c: {(r["node"], r["stored_d"]): r for r in crit[c]} for c in corners}

    cells = {_one(read(f, {"cell", "check"}), "cell", f) for f in sources}
    if len(cells) != 1:
        raise SystemExit(f"upset_table: the runs strike more than one cell: {', '.join(sorted(cells))}")
    cell = cells.pop()
    first = names[0]
    for name in names[1:]:
        for c in corners:
            for table, what in ((sets, "lists"), (charges, "nodes")):
                if set(table[name][c]) != set(table[first][c]):
                    raise SystemExit(f"upset_table: {name} and {first} strike different {what} at {c}")

    figures = {}
    for name in names:
        source, _, path = netlists[name].partition(" ")
        try:
            figures[name] = (source, pex2.read(Path(path), cell))
        except BlstashError as e:
            raise SystemExit(f"upset_table: {e}")
    reference = next((n for n in names if figures[n][0] == "schematic"), None)
    nodes = list(dict.fromkeys(node for node, _ in charges[first][corners[0]]))
    try:
        reach = {n: {p: figures[n][1].supply_resistance(p) for p in pex2.supplies(cell)} for n in names}
    except BlstashError as e:
        raise SystemExit(f"upset_table: {e}")
    rails = [p for p in pex2.supplies(cell) if any(reach[n][p] is not None for n in names)]

    count = {2: "two", 3: "three", 4: "four"}.get(len(names), str(len(names)))
    lines = [head("extraction", [f for _, f in runs]), f"# {cell} on {count} netlists\n",
             f"The upset figures of {cell} are taken on {count} netlists of the same cell "
             f"({', '.join(names)}) by the same upset engine at {' and '.join(corners)}. Every list of "
             f"{lists}.txt is struck in both stored states on the ladder of charges, and the critical charge "
             f"of each storage node is found in both states (`make upset-extractions`).\n",
             "## Netlists\n",
             "Transistors are counted as written, and again with parallel fingers merged into one device "
             "of their summed width. A transistor matches the schematic on model, W, L and the nets of "
             "its terminals that both netlists name. Capacitance on a node is the sum of every capacitor "
             "with one terminal on the node's net and the other off it. The junction capacitances of "
             "the transistors are left to the models. A supply's resistance is the largest, through the "
             "netlist's resistors, from the supply pin to a transistor terminal on its net.\n",
             "| netlist | file | transistors | fingers merged | against the schematic | resistors | capacitors "
             f"| capacitance on {nodes[0]} to {nodes[-1]} (fF) | "
             + " | ".join(f"resistance of {p} (ohm)" for p in rails) + " |",
             "|---|---|---|---|---|---|---|---|" + "---|" * len(rails)]
    for name in names:
        source, found = figures[name]
        if reference is None:
            against = ""
        else:
            differ = pex2.compare(figures[reference][1], found)
            against = "matches" if not differ else f"{len(differ)} differ"
        total = sum(found.capacitance(n) for n in nodes) * 1e15
        lines.append(f"| {name} | {source} {found.path} | {len(found.devices)} | {len(pex2.merged(found.devices))} "
                     f"| {against} | {len(found.resistors)} | {len(found.capacitors)} | {total:.3g} | "
                     + " | ".join(_ohm(reach[name][p]) for p in rails) + " |")
    lines += ["", "| node | " + " | ".join(f"{n} (fF)" for n in names) + " |",
              "|---|" + "---|" * len(names)]
    lines += [f"| {node} | " + " | ".join(f"{figures[n][1].capacitance(node) * 1e15:.3g}" for n in names) + " |"
              for node in nodes]

    lines += ["", "## Lists recovered\n",
              "A list recovers only if it recovers at its crossing charge, at 50 fC and at 200 fC.\n",
              "| netlist | corner | lists and states | recovered | not recovered | run |", "|---|---|---|---|---|---|"]
    missed, differ = [], 0
    for c in corners:
        for name in names:
            verdicts = sets[name][c]
            good = sum(v == "yes" for v in verdicts.values())
            lines.append(f"| {name} | {c} | {len(verdicts)} | {good} | {len(verdicts) - good} "
                         f"| {runs[names.index(name)][1] / lists / f'{c}.csv'} |")
        for key in sets[first][c]:
            seen = [sets[n][c][key] for n in names]
            if any(v != "yes" for v in seen):
                missed.append(f"| {c} | {key[0]} | {key[1]} | "
                              + " | ".join("recovered" if v == "yes" else "not recovered" for v in seen) + " |")
            differ += len(set(seen)) > 1
    lines.append("")
    if missed:
        share = "every one" if differ == len(missed) else "none" if differ == 0 else str(differ)
        lines += [f"The netlists disagree on {share} of the {len(missed)} lists and states below, each of which "
                  f"does not recover on at least one netlist.\n",
                  "| corner | nodes | D stored | " + " | ".join(names) + " |", "|---|---|---|" + "---|" * len(names),
                  *missed, ""]
    else:
        lines.append("Every list recovers in both states on every netlist.\n")
    lines.append("## Critical charges\n")
    lines.append("The least charge of a 50 ps double-exponential strike that moves one node past VDD/2 "
                 "in hold mode, by the engine's bisection to 1%.\n")
    for c in corners:
        lines.append(f"### {c}\n")
        value = {n: {k: float(r["qcrit_fc"]) for k, r in charges[n][c].items()} for n in names}
        keys = list(charges[first][c])
        lines.append("| node | D stored | node at | " + " | ".join(f"{n} (fC)" for n in names) + " |")
        lines.append("|---|---|---|" + "---|" * len(names))
        for key in keys:
            lines.append(f"| {key[0]} | {key[1]} | {charges[first][c][key]['node_value']} | "
                         + " | ".join(charges[n][c][key]["qcrit_fc"] for n in names) + " |")
        least = {n: min(keys, key=lambda k: (value[n][k], k[0].lower(), k[1])) for n in names}
        lines.append("| least | | | " + " | ".join(f"{value[n][least[n]]:.4g} ({least[n][0]}, D = {least[n][1]})"
                                                   for n in names) + " |")
        lines.append("")
        lines.append("Runs: " + ", ".join(f"{n} {runs[names.index(n)][1] / 'qcrit' / f'{c}.csv'}" for n in names)
                     + ".\n")
        said = []
        others = [n for n in names if n != reference]
        if reference is not None:
            for n in others:
                ratio = sorted(value[n][k] / value[reference][k] - 1 for k in keys)
                said.append(f"Against the {reference}, the critical charges on the {n} netlist differ by "
                            f"{_percent(ratio[0])} to {_percent(ratio[-1])} "
                            f"(median {_percent(statistics.median(ratio))}).")
        for i, a in enumerate(others):
            for b in others[i + 1:]:
                worst = max(keys, key=lambda k: (abs(value[b][k] / value[a][k] - 1), k[0].lower(), k[1]))
                change = value[b][worst] / value[a][worst] - 1
                where = f"{worst[0]} with D = {worst[1]} stored"
                # a negative widest is given by its size, because "at most -8%" would bound every
                # difference below -8%
                widest = (f"{_percent(change)} ({where})" if change >= 0
                          else f"{-change * 100:.0f}% ({where}, where it is lower)")
                said.append(f"The {b} netlist differs from the {a} netlist by at most {widest}.")
        if said:
            lines.append(" ".join(said) + "\n")
    out.write_text("\n".join(lines))
    print(f"wrote {out}: {len(names)} netlists at {' '.join(corners)}, {len(missed)} lists and states not "
          f"recovered on some netlist, {differ} on which the netlists disagree")


def _named(text: str) -> tuple[str, Path]:
    name, sep, folder = text.partition("=")
    if not sep or not name or not folder:
        raise SystemExit(f"upset_table: {text!r} is not NAME=FOLDER")
    return name, Path(folder)


if __name__ == "__main__":
    args = sys.argv[1:]
    if len(args) == 3 and args[0] == "oracle":
        oracle(Path(args[1]), Path(args[2]))
    elif len(args) >= 3 and args[0] == "qcrit":
        qcrit(Path(args[1]), [Path(a) for a in args[2:]])
    elif len(args) >= 4 and args[0] == "extraction":
        extraction(Path(args[1]), args[2], [_named(a) for a in args[3:]])
    else:
        raise SystemExit("usage: upset_table.py oracle OUT.md CSV | qcrit OUT.md CSV... | "
                         "extraction OUT.md LISTS NAME=FOLDER...")
