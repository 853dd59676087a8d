#!/usr/bin/env python3
"""A second extraction of a balloon latch, by KLayout-PEX, for the upset study
(doc/upset_extraction.md):

    pex2.py extract CELL [--gds GDS] [--out DIR]   kpex on the GDS, then DIR/CELL.spice
    pex2.py match CELL NETLIST                     the netlist's transistors against the schematic's
"""
from __future__ import annotations

import argparse
import math
import re
import shutil
import subprocess
import sys
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

import networkx
import numpy

from blstash import balloon as bl
from blstash import schematic
from blstash.cells import rlat
from blstash.errors import BlstashError
from blstash.upset import subject as su

PDK = "ihp-sg13g2"
# design choice: KLayout-PEX's own 2.5D engine in RC mode, which gives wire resistance and
# capacitance with no solver outside the package and nothing shared with Magic. Its --check
# is on in this mode, so a device terminal off its net's resistor network fails the run.
# The network is kept whole, and LVS runs afresh each time.
KPEX_OPTIONS = ("--2.5D", "--mode", "RC", "--reduce", "none", "--cache-lvs", "false")

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3, "u": 1e-6, "n": 1e-9,
         "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?[a-z]*", re.I)


def number(text: str, where: str) -> float:
    m = NUMBER.fullmatch(text)
    if not m:
        raise BlstashError(f"{where}: {text!r} is not a SPICE number")
    return float(m.group(1)) * SCALE.get((m.group(2) or "").lower(), 1.0)


def net(node: str) -> str:
    """The net a node of an RC netlist belongs to. KLayout-PEX names a net's inner nodes
    NET.PART.LAYER and Magic names them NET__LABEL; both keep the net's own name first."""
    return re.split(r"\.|__", node, maxsplit=1)[0].upper()


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    d: str
    g: str
    s: str
    b: str
    w: int                           # nm, times m
    l: int                           # nm


@dataclass
class Subckt:
    path: Path
    cell: str
    pins: tuple[str, ...]
    devices: list[Device]
    resistors: list[tuple[str, str, float]]     # node, node, ohm
    capacitors: list[tuple[str, str, float]]    # node, node, F

    def capacitance(self, name: str) -> float:
        """Every capacitor with one terminal on the net and the other off it, in F."""
        name = name.upper()
        return sum(c for a, b, c in self.capacitors if (net(a) == name) != (net(b) == name))

    def supply_resistance(self, pin: str) -> float | None:
        """The largest resistance from the pin to a transistor terminal on its net, through
        the net's resistors (inf for a terminal they do not reach); None for a net that
        reaches no transistor."""
        pin = pin.upper()
        terminals = {n for d in self.devices for n in (d.d, d.s, d.b) if net(n) == pin}
        if not terminals:
            return None
        graph = networkx.Graph()
        graph.add_node(pin)
        for a, b, ohm in self.resistors:
            if net(a) == pin and net(b) == pin:
                if ohm <= 0:
                    raise BlstashError(f"{self.path}: a resistor of {ohm:g} ohm between {a} and {b}")
                conductance = graph.get_edge_data(a.upper(), b.upper(), {"g": 0.0})["g"] + 1 / ohm
                graph.add_edge(a.upper(), b.upper(), g=conductance)
        reached = networkx.node_connected_component(graph, pin)
        if any(t.upper() not in reached for t in terminals):
            return math.inf
        nodes = sorted(reached - {pin})
        if not nodes:
            return 0.0
        # the network's Laplacian with the pin grounded: its inverse's diagonal holds the
        # resistance from the pin to each node
        at = {n: i for i, n in enumerate(nodes)}
        laplacian = numpy.zeros((len(nodes), len(nodes)))
        for a, b, g in graph.subgraph(reached).edges(data="g"):
            for x, y in ((a, b), (b, a)):
                if x != pin:
                    laplacian[at[x], at[x]] += g
                    if y != pin:
                        laplacian[at[x], at[y]] -= g
        inverse = numpy.linalg.inv(laplacian)
        return max(0.0 if t.upper() == pin else float(inverse[at[t.upper()], at[t.upper()]]) for t in terminals)

    def nets(self) -> set[str]:
        found = {net(n) for d in self.devices for n in (d.d, d.g, d.s, d.b)}
        return found | {net(n) for a, b, _ in self.capacitors for n in (a, b)}


def _lines(text: str) -> list[str]:
    """Statements with their continuation lines joined and comments dropped."""
    out = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and out:
            out[-1] += " " + stripped[1:].strip()
        else:
            out.append(stripped)
    return out


def _header(text: str, cell: str, path: Path) -> re.Match:
    found = list(re.finditer(rf"^\.subckt\s+{re.escape(cell)}\b(.*(?:\n\+.*)*)", text, re.M | re.I))
    if not found:
        raise BlstashError(f"{path}: no .subckt {cell}")
    if len(found) > 1:
        raise BlstashError(f"{path}: .subckt {cell} appears {len(found)} times")
    return found[0]


def read(path: Path, cell: str) -> Subckt:
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as e:
        raise BlstashError(f"{path}: cannot read the netlist ({getattr(e, 'strerror', None) or e})") from None
    header = _header(text, cell, path)
    body = text[header.end():]
    end = re.search(r"^\.ends\b", body, re.M | re.I)
    if end is None:
        raise BlstashError(f"{path}: .subckt {cell} has no .ends")
    pins = tuple(header.group(1).replace("\n+", " ").split())
    devices, resistors, capacitors = [], [], []
    for line in _lines(body[:end.start()]):
        words = line.split()
        where = f"{path}: {words[0]}"
        kind = words[0][0].upper()
        if kind in "XM":
            params = {k.lower(): v for k, v in (w.split("=", 1) for w in words if "=" in w)}
            plain = [w for w in words if "=" not in w]
            if len(plain) != 6 or "w" not in params or "l" not in params:
                raise BlstashError(f"{where}: not a transistor of four terminals, a model, w and l: {line!r}")
            scale = number(params.get("m", "1"), where)
            devices.append(Device(words[0], plain[5].lower(), *plain[1:5],
                                  w=round(number(params["w"], where) * scale * 1e9),
                                  l=round(number(params["l"], where) * 1e9)))
        elif kind == "R":
            if len(words) < 4:
                raise BlstashError(f"{where}: a resistor needs two nodes and a value: {line!r}")
            resistors.append((words[1], words[2], number(words[3], where)))
        elif kind == "C":
            if len(words) < 4:
                raise BlstashError(f"{where}: a capacitor needs two nodes and a value: {line!r}")
            capacitors.append((words[1], words[2], number(words[3], where)))
        elif not line.startswith("."):
            raise BlstashError(f"{where}: an element this reader does not know: {line!r}")
    return Subckt(path, cell, pins, devices, resistors, capacitors)


def recover(cell: str) -> int:
    if cell not in su.BALLOON_CELLS:
        raise BlstashError(f"pex2: {cell!r} is not a balloon latch; the latches: {', '.join(su.BALLOON_CELLS)}")
    return su.BALLOON_CELLS[cell]


def supplies(cell: str) -> tuple[str, ...]:
    return rlat.netlist(recover(cell)).supplies


def needed(cell: str) -> tuple[tuple[str, ...], tuple[str, ...]]:
    """The pins of the schematic, and the nets the upset engine strikes."""
    r = recover(cell)
    b = bl.balloon(r)
    return rlat.netlist(r).ports, (*(f"N{k}" for k in b.nodes), *(rlat.gateb(k) for k in b.written))


def pins_only(text: str, cell: str, pins: tuple[str, ...], nets: tuple[str, ...], path: Path, banner: str) -> str:
    """KLayout-PEX makes every labelled net a pin of the subcircuit. Keep exactly the
    schematic's pins, in its order; the other labelled nets become inner nets."""
    header = _header(text, cell, path)
    listed = {p.upper() for p in header.group(1).replace("\n+", " ").split()}
    missing = [p for p in pins if p.upper() not in listed]
    if missing:
        raise BlstashError(f"{path}: .subckt {cell} has no pin {', '.join(missing)}")
    body = text[header.end():]
    end = re.search(r"^\.ends\b", body, re.M | re.I)
    if end is None:
        raise BlstashError(f"{path}: .subckt {cell} has no .ends")
    words = {w.upper() for line in _lines(body[:end.start()]) for w in line.split()[1:] if "=" not in w}
    absent = [n for n in nets if n.upper() not in words]
    if absent:
        raise BlstashError(f"{path}: no net {', '.join(absent)} in .subckt {cell}")
    return f"{banner}\n{text[:header.start()]}.subckt {cell} {' '.join(pins)}{body}"


def _key(d: Device, known: set[str]) -> tuple:
    def name(node):
        return net(node) if net(node) in known else "*"
    return d.model, d.l, d.w, name(d.g), name(d.b), tuple(sorted((name(d.d), name(d.s))))


def merged(devices: list[Device]) -> list[Device]:
    """Parallel fingers (one model, length, gate, bulk and pair of source and drain nets)
    as one transistor of their summed width."""
    groups: dict[tuple, list[Device]] = {}
    for d in devices:
        key = (d.model, d.l, net(d.g), net(d.b), tuple(sorted((net(d.d), net(d.s)))))
        groups.setdefault(key, []).append(d)
    return [Device(g[0].name, g[0].model, g[0].d, g[0].g, g[0].s, g[0].b, sum(d.w for d in g), g[0].l)
            for g in groups.values()]


def compare(reference: Subckt, other: Subckt) -> list[str]:
    """The transistors of one netlist without a match in the other, after parallel fingers
    are merged. A transistor matches on model, W, L and the nets of its terminals. The
    inner nets of a stack carry a name of the extractor's own, so a net that only source
    and drain terminals reach and that one netlist alone names matches any such net."""
    gates = {net(d.g) for d in (*reference.devices, *other.devices)}
    pins = {p.upper() for p in (*reference.pins, *other.pins)}
    known = (reference.nets() & other.nets()) | gates | pins
    mine, theirs = merged(reference.devices), merged(other.devices)
    left = Counter(_key(d, known) for d in mine) - Counter(_key(d, known) for d in theirs)
    right = Counter(_key(d, known) for d in theirs) - Counter(_key(d, known) for d in mine)

    def text(key, count, where):
        model, l, w, g, b, (x, y) = key
        return f"{count} x {model} W={w} nm L={l} nm gate {g} bulk {b} between {x} and {y}: only in {where}"
    return ([text(k, n, reference.path) for k, n in sorted(left.items())]
            + [text(k, n, other.path) for k, n in sorted(right.items())])


def schematic_of(cell: str, folder: Path) -> Path:
    path = folder / f"{cell}.schematic.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(schematic.spice(rlat.netlist(recover(cell))))
    return path


def match(cell: str, netlist: Path, work: Path) -> int:
    reference = read(schematic_of(cell, work), cell)
    other = read(netlist, cell)
    found = compare(reference, other)
    print(f"{netlist}: {len(other.devices)} transistors ({len(merged(other.devices))} with parallel fingers "
          f"merged), the schematic {len(reference.devices)} ({len(merged(reference.devices))})")
    for line in found:
        print(f"  {line}")
    verdict = "matches" if not found else "differs from"
    print(f"{netlist}: {verdict} the schematic in model, W, L and nets per transistor")
    return 1 if found else 0


def kpex() -> Path:
    path = Path(sys.executable).parent / "kpex"
    if not path.is_file():
        found = shutil.which("kpex")
        if found is None:
            raise BlstashError(f"pex2: no kpex beside {sys.executable} or on PATH (run `make setup`)")
        path = Path(found)
    return path


def version(exe: Path) -> str:
    done = subprocess.run([str(exe), "--version"], capture_output=True, text=True)
    m = re.search(r"\d+\.\d+\.\d+", done.stdout + done.stderr)
    if done.returncode != 0 or not m:
        raise BlstashError(f"pex2: {exe} --version gave no version ({(done.stdout + done.stderr).strip()!r})")
    return m.group(0)


def extract(cell: str, gds: Path, out: Path) -> int:
    pins, nets = needed(cell)
    if not gds.is_file():
        raise BlstashError(f"{gds}: no such GDS (run `make cells`)")
    exe = kpex()
    raw = out / f"{cell}.kpex.spice"
    run = out / "kpex"
    log = out / f"{cell}.kpex.log"
    out.mkdir(parents=True, exist_ok=True)
    raw.unlink(missing_ok=True)
    command = [str(exe), "extract", "--pdk", PDK, "--gds", str(gds), "--cell", cell, *KPEX_OPTIONS,
               "--out-dir", str(run), "--out-netlist", str(raw), "--threads", "1"]
    with log.open("w") as f:
        done = subprocess.run(command, stdout=f, stderr=subprocess.STDOUT)
    if done.returncode != 0 or not raw.is_file():
        raise BlstashError(f"pex2: kpex exited {done.returncode} on {gds} without a netlist; see {log}")
    banner = (f"* {cell}: extracted from {gds} by KLayout-PEX {version(exe)} ({' '.join(KPEX_OPTIONS)}),\n"
              f"* written by tools/pex2.py with the schematic's pins only; run it again rather than edit.")
    path = out / f"{cell}.spice"
    path.write_text(pins_only(raw.read_text(), cell, pins, nets, raw, banner))
    found = read(path, cell)
    print(f"wrote {path}: {len(found.devices)} transistors, {len(found.resistors)} resistors, "
          f"{len(found.capacitors)} capacitors")
    return match(cell, path, out)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="pex2.py")
    sub = parser.add_subparsers(dest="cmd", required=True)
    e = sub.add_parser("extract", help="kpex on the cell's GDS, then OUT/CELL.spice with the schematic's pins")
    e.add_argument("cell")
    e.add_argument("--gds", help="default build/gds/CELL.gds")
    e.add_argument("--out", default="build/pex2")
    m = sub.add_parser("match", help="the netlist's transistors against the schematic's")
    m.add_argument("cell")
    m.add_argument("netlist")
    m.add_argument("--work", default="build/pex2", help="where the schematic is written")
    args = parser.parse_args(argv)
    if args.cmd == "extract":
        return extract(args.cell, Path(args.gds or f"build/gds/{args.cell}.gds"), Path(args.out))
    return match(args.cell, Path(args.netlist), Path(args.work))


if __name__ == "__main__":
    try:
        raise SystemExit(main())
    except BlstashError as e:
        print(f"pex2: {e}", file=sys.stderr)
        raise SystemExit(2)
