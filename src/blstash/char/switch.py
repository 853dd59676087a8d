"""A header switch's on-resistance estimated without its bench: the kit PMOS's resistance
times width from one device, spread over the fingers and wires of the extracted netlist."""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from ..canvas import nm
from ..errors import BlstashError
from .spice import Corner, model_lines, run

MODEL = "sg13_lv_pmos"
# the on-resistance is taken with this much across the switch, as the bench takes it
V_ON = 0.05
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?[a-z]*$", re.I)


def number(text: str, where: str) -> float:
    m = NUMBER.match(text)
    if not m:
        raise BlstashError(f"{where}: {text!r} is no SPICE number")
    return float(m[1]) * SCALE.get((m[2] or "").lower(), 1.0)


def net(node: str) -> str:
    """The net a node of an extracted netlist belongs to: pieces of NET are NET__*."""
    return node.split("__")[0].upper()


@dataclass
class Network:
    resistors: list[tuple[str, str, float]] = field(default_factory=list)
    fingers: list[tuple[str, str, float]] = field(default_factory=list)    # source, drain, width in um

    @property
    def width_um(self) -> float:
        return sum(w for _, _, w in self.fingers)


def read(text: str, where: str, power: str = "VDDR", switched: str = "VDDV") -> Network:
    """The wires and switch fingers of an extracted netlist: every resistor, and every
    sg13_lv_pmos whose source and drain lie on power and switched."""
    found = Network()
    for k, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("*") or words[0].lower() in (".subckt", ".ends", ".end"):
            continue
        at = f"{where}:{k}"
        head = words[0][0].upper()
        if head == "R":
            if len(words) < 4:
                raise BlstashError(f"{at}: a resistor needs two nodes and a value")
            found.resistors.append((words[1], words[2], number(words[3], at)))
        elif head == "X":
            if len(words) < 6:
                raise BlstashError(f"{at}: a device needs four nodes and a model")
            d, _, s, _, model = words[1:6]
            if model.lower() != MODEL or {net(d), net(s)} != {power.upper(), switched.upper()}:
                continue
            params = dict(w.split("=", 1) for w in words[6:] if "=" in w)
            if "w" not in params:
                raise BlstashError(f"{at}: a switch finger without w")
            src, drn = (s, d) if net(s) == power.upper() else (d, s)
            found.fingers.append((src, drn, number(params["w"], at) * 1e6))
        elif head not in ("C", "+"):
            raise BlstashError(f"{at}: cannot read {words[0]!r}")
    if not found.fingers:
        raise BlstashError(f"{where}: no {MODEL} between {power} and {switched}")
    return found


def resistance(network: Network, ohm_um: float, power: str = "VDDR", switched: str = "VDDV") -> float:
    """The resistance between the ports power and switched with each finger a resistor of
    ohm_um / its width: one ampere into power, switched held at 0."""
    if ohm_um <= 0:
        raise BlstashError(f"a resistance times width of {ohm_um} ohm um")
    edges = [(a, b, 1 / r) for a, b, r in network.resistors if r > 0]
    shorts = [(a, b) for a, b, r in network.resistors if r == 0]
    edges += [(s, d, w / ohm_um) for s, d, w in network.fingers]
    names = {}
    for a, b, _ in edges:
        names.setdefault(a, len(names))
        names.setdefault(b, len(names))
    for port in (power, switched):
        if port not in names:
            raise BlstashError(f"no node {port} among the wires and fingers")
    if shorts:
        raise BlstashError(f"a resistor of 0 ohm between {shorts[0][0]} and {shorts[0][1]}")

    # only the part joined to the ports takes part; the body's well resistors do not
    reach, todo = {names[power]}, [names[power]]
    near: dict[int, list[int]] = {}
    for a, b, _ in edges:
        near.setdefault(names[a], []).append(names[b])
        near.setdefault(names[b], []).append(names[a])
    while todo:
        for m in near.get(todo.pop(), []):
            if m not in reach:
                reach.add(m)
                todo.append(m)
    if names[switched] not in reach:
        raise BlstashError(f"{power} and {switched} are not joined through the fingers")
    index = {n: i for i, n in enumerate(sorted(reach))}
    g = np.zeros((len(index), len(index)))
    for a, b, c in edges:
        i, j = index.get(names[a]), index.get(names[b])
        if i is None or i == j:
            continue
        g[i, i] += c
        g[j, j] += c
        g[i, j] -= c
        g[j, i] -= c
    keep = [i for i in range(len(index)) if i != index[names[switched]]]
    g = g[np.ix_(keep, keep)]
    current = np.zeros(len(keep))
    current[keep.index(index[names[power]])] = 1.0
    return float(np.linalg.solve(g, current)[keep.index(index[names[power]])])


def device(corner: Corner, width_um: float, folder: Path) -> dict[str, float]:
    """One sg13_lv_pmos, source and body at vdd, in three states at once (one ngspice run):
    fully on with V_ON across it (resistance times width, ohm um), off with its drain at 0
    (current per um, nA), and fully on with its drain at 0 (current per um, mA)."""
    l = f"l={nm('Gat.a') / 1000:g}u ng=1 m=1"
    deck = "\n".join([
        f"one {MODEL}, {width_um:g} um: on with {V_ON * 1e3:g} mv across, off and on with the drain at 0",
        *model_lines(corner),
        "vs s 0 {vdd}",
        f"xon don 0 s s {MODEL} w={width_um:g}u {l}",
        f"von don 0 {{vdd - {V_ON:g}}}",
        f"xoff doff s s s {MODEL} w={width_um:g}u {l}",
        "voff doff 0 0",
        f"xsat dsat 0 s s {MODEL} w={width_um:g}u {l}",
        "vsat dsat 0 0",
        ".control", "op",
        f"let ohm_um = {V_ON:g} / i(von) * {width_um:g}",
        f"let off_na_um = i(voff) * 1e9 / {width_um:g}",
        f"let on_ma_um = i(vsat) * 1e3 / {width_um:g}",
        "print ohm_um off_na_um on_ma_um", ".endc", ".end", ""])
    log = run(folder, deck, [])
    found = {}
    for name in ("ohm_um", "off_na_um", "on_ma_um"):
        m = re.search(rf"^{name}\s*=\s*(\S+)$", log, re.M)
        if not m:
            raise BlstashError(f"{folder}/run.sp: printed no {name}")
        found[name] = number(m[1], f"{folder}/run.out")
        if found[name] <= 0:
            raise BlstashError(f"{folder}/run.sp: {name} {found[name]} is not above zero")
    return found


def ohm_um(corner: Corner, width_um: float, folder: Path) -> float:
    """Resistance times width of one sg13_lv_pmos, fully on with V_ON across it."""
    return device(corner, width_um, folder)["ohm_um"]


FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)$", re.M)


def bench(deck: Path, netlist: Path, corner: Corner, folder: Path) -> dict[str, float]:
    """Run a bench deck on a netlist at a corner as plain ngspice (the kit's models, the
    netlist included in place of signoff's) and return every "name = number" it prints."""
    try:
        title, *body = deck.read_text().splitlines()
    except FileNotFoundError:
        raise BlstashError(f"{deck}: no such bench") from None
    if not netlist.is_file():
        raise BlstashError(f"{netlist}: no such netlist")
    text = "\n".join([title, *model_lines(corner), f".include {netlist.resolve()}", *body, ""])
    log = run(folder, text, [])
    found = {name: number(value, f"{folder}/run.out") for name, value in FIGURE.findall(log)}
    if not found:
        raise BlstashError(f"{folder}/run.sp: printed no figures")
    return found


def estimate(netlist: Path, corner: Corner, folder: Path) -> dict[str, float]:
    """The on-resistance from the resistance times width of one finger-wide device, over
    the extracted fingers and wires, with the channel alone and the wires' share; and the
    off current and the on current with the drain at 0 of that device times the width."""
    if not netlist.is_file():
        raise BlstashError(f"{netlist}: no such netlist")
    network = read(netlist.read_text(), str(netlist))
    widths = sorted({round(w, 3) for _, _, w in network.fingers})
    one = device(corner, widths[len(widths) // 2], folder)
    total = resistance(network, one["ohm_um"])
    channel = one["ohm_um"] / network.width_um
    return {"ohm_um": one["ohm_um"], "width_um": network.width_um, "channel_ohm": channel,
            "wires_ohm": total - channel, "ron_ohm": total,
            "ioff_na": one["off_na_um"] * network.width_um, "ion_ma": one["on_ma_um"] * network.width_um}
