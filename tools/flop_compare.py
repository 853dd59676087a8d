"""bl_rdff_r4_x1 beside sg13g2_dfrbp_1 on their schematics: devices, total device width and
CLK to Q from benches/compare/flop_clk_to_q.sp, as a markdown table.

    .venv/bin/python tools/flop_compare.py [--corner tt --corner ss] [--jobs 2]
"""
from __future__ import annotations

import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from blstash import schematic, tech
from blstash.cells import rdff
from blstash.char import characterise, liberty, spice
from blstash.char.engine import parallel
from blstash.errors import BlstashError

DECK = Path("benches/compare/flop_clk_to_q.sp")
FOLDER = Path("build/compare/flop")
CORNERS = ("tt", "ss")
KIT_CELL = "sg13g2_dfrbp_1"
FIGURES = ("clk_to_q_rise_ps", "clk_to_q_fall_ps")
NOT_FOLLOWED = "q did not follow d"
MOS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?")

# the nets of the bench's wrapper for each cell's pins
PINS = {
    KIT_CELL: {"D": "D", "CLK": "CLK", "Q": "Q", "Q_N": "q_n", "RESET_B": "VDD", "VDD": "VDD", "VSS": "VSS"},
    rdff.NAME: {"D": "D", "CLK": "CLK", "Q": "Q", "SAVE": "VSS", "RESTORE": "VSS",
                "VDDR": "VDD", "VDDV": "VDD", "VSS": "VSS"},
}


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    w: float        # m, over all ng fingers
    ng: int
    m: int


@dataclass(frozen=True)
class Cell:
    name: str
    ports: tuple[str, ...]
    devices: tuple[Device, ...]

    def count(self) -> int:
        return sum(d.m for d in self.devices)

    def width_um(self) -> float:
        # The kit's models take w as the width of all ng fingers together (each finger is
        # w / ng wide), so ng does not multiply it.
        return sum(d.w * d.m for d in self.devices) * 1e6


def number(text: str, where: str, what: str) -> float:
    found = NUMBER.fullmatch(text.lower())
    value = float(found.group(1)) * SCALE.get(found.group(2), 1.0) if found else math.nan
    if not math.isfinite(value):
        raise BlstashError(f"{where}: {what} {text!r} is not a number")
    return value


def _lines(text: str, where: str) -> list[tuple[int, str]]:
    """The netlist's lines with continuations joined, each with its first line's number."""
    lines = []
    for k, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise BlstashError(f"{where}: line {k} continues no line")
            lines[-1] = (lines[-1][0], f"{lines[-1][1]} {line[1:]}")
        else:
            lines.append((k, line))
    return lines


def _device(line: str, where: str) -> Device:
    tokens = re.sub(r"\s*=\s*", "=", line).split()
    first = next((i for i, t in enumerate(tokens) if "=" in t), len(tokens))
    nodes, params = tokens[:first], tokens[first:]
    if any("=" not in t for t in params):
        raise BlstashError(f"{where}: {line!r} has a node after its parameters")
    if not nodes[0].lower().startswith("x") or len(nodes) != 6 or nodes[-1].lower() not in MOS:
        raise BlstashError(f"{where}: {line!r} is no MOS device of the kit ({', '.join(MOS)} with four nodes)")
    values = {}
    for token in params:
        key, value = token.split("=", 1)
        values[key.lower()] = value
    if "w" not in values:
        raise BlstashError(f"{where}: {nodes[0]} has no w")
    w = number(values["w"], where, f"{nodes[0]} w")
    counts = {}
    for key in ("ng", "m"):
        count = number(values.get(key, "1"), where, f"{nodes[0]} {key}")
        if count < 1 or count != int(count):
            raise BlstashError(f"{where}: {nodes[0]} {key}={values[key]} is not a whole number of at least 1")
        counts[key] = int(count)
    if w <= 0:
        raise BlstashError(f"{where}: {nodes[0]} w={values['w']} is not above 0")
    return Device(nodes[0], nodes[-1].lower(), w, counts["ng"], counts["m"])


def parse_subckt(text: str, cell: str, where: str) -> Cell:
    lines = _lines(text, where)
    starts = [i for i, (_, line) in enumerate(lines)
              if re.match(rf"\.subckt\s+{re.escape(cell)}(\s|$)", line, re.I)]
    if len(starts) != 1:
        raise BlstashError(f"{where}: {len(starts)} .subckt {cell}, expected one")
    ports = tuple(lines[starts[0]][1].split()[2:])
    devices = []
    for k, line in lines[starts[0] + 1:]:
        if re.match(r"\.ends\b", line, re.I):
            break
        devices.append(_device(line, f"{where} line {k}"))
    else:
        raise BlstashError(f"{where}: .subckt {cell} has no .ends")
    if not devices:
        raise BlstashError(f"{where}: .subckt {cell} holds no device")
    return Cell(cell, ports, tuple(devices))


def kit_netlist() -> Path:
    return tech.kit_root() / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"


def kit_cell() -> tuple[Cell, str]:
    """The kit's flop and the line that includes the kit's netlist for it."""
    path = kit_netlist()
    return parse_subckt(tech.read_kit_file(path), KIT_CELL, str(path)), f".include {path}"


def our_cell() -> tuple[Cell, str]:
    text = schematic.spice(rdff.netlist())
    return parse_subckt(text, rdff.NAME, f"the schematic of {rdff.NAME}"), text


def wrapper(cell: Cell, netlist: str) -> str:
    """dut.sp: the cell's netlist and the subcircuit dut (D CLK Q VDD VSS) around it."""
    pins = PINS.get(cell.name)
    if pins is None or set(pins) != set(cell.ports):
        raise BlstashError(f"{cell.name}: ports {' '.join(cell.ports)} are not the pins the bench "
                           f"wires ({' '.join(pins or ())})")
    nets = " ".join(pins[p] for p in cell.ports)
    return f"{netlist}\n.subckt dut D CLK Q VDD VSS\nx1 {nets} {cell.name}\n.ends\n"


def read_deck(path: Path) -> str:
    try:
        return path.read_text()
    except FileNotFoundError:
        raise BlstashError(f"{path}: no such bench (run from the project's root)") from None


def deck(corner: spice.Corner, path: Path = DECK) -> str:
    title, *body = read_deck(path).splitlines()
    return "\n".join([title, *spice.model_lines(corner), *body]) + "\n"


def figures(log: str, where: str) -> dict[str, float]:
    if NOT_FOLLOWED in log:
        raise BlstashError(f"{where}: Q did not follow D, so the bench printed no CLK to Q")
    found = spice.printed(log, FIGURES, where)
    for name, value in found.items():
        if value <= 0:
            raise BlstashError(f"{where}: {name} = {value!r} is not a delay above 0")
    return found


def bench(corner: spice.Corner, dut: str, folder: Path, path: Path = DECK) -> dict[str, float]:
    text = deck(corner, path)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "dut.sp").write_text(dut)
    try:
        log = spice.run(folder, text, [])
    except spice.RunError:
        # a Q that does not follow D also fails the measures, whose error spice.run reports first
        out = folder / "run.out"
        if out.is_file() and NOT_FOLLOWED in out.read_text():
            raise BlstashError(f"{out}: Q did not follow D, so the bench printed no CLK to Q") from None
        raise
    return figures(log, f"{folder}/run.out")


def stated(path: Path = DECK) -> tuple[float, float, float]:
    """The bench's CLK slew (s), Q load (F), and the share of the swing its slew spans."""
    text = read_deck(path)
    params = {}
    for line in re.findall(r"^\.param\s+(.*)$", text, re.M | re.I):
        for key, value in re.findall(r"(\w+)\s*=\s*(\S+)", line):
            params[key.lower()] = value
    ramp = re.findall(r"\{slew / (\S+)\}", text)
    if not {"slew", "load"} <= set(params) or not ramp or len(set(ramp)) != 1:
        raise BlstashError(f"{path}: no .param slew and load, or no one CLK ramp of {{slew / SHARE}}")
    return (number(params["slew"], str(path), "slew"), number(params["load"], str(path), "load"),
            number(ramp[0], str(path), "the ramp's share of the swing"))


def index_entries(corner: spice.Corner, deck_path: Path = DECK) -> str:
    """Where the bench's slew and load sit in the kit's CLK to Q index of its flop."""
    slew, load, share = stated(deck_path)
    path = characterise.kit_lib(corner)
    head, cell = liberty.read_cell(path, KIT_CELL)
    th = characterise.thresholds(head)
    if not math.isclose(share, th.slew_upper - th.slew_lower, abs_tol=1e-9):
        raise BlstashError(f"{deck_path}: the CLK ramp is slew / {share:g}, but {path} measures slew from "
                           f"{th.slew_lower:.0%} to {th.slew_upper:.0%} (slew / {th.slew_upper - th.slew_lower:g})")
    timing = [t for t in cell.one("pin", "Q").all("timing") if t.attrs.get("related_pin") == "CLK"]
    if len(timing) != 1:
        raise BlstashError(f"{path}: {KIT_CELL} has {len(timing)} timing groups from CLK to Q, expected one")
    table = timing[0].one("cell_rise")
    where = []
    for value, index, scale, what in ((slew, "index_1", 1e-9, "CLK slew"), (load, "index_2", 1e-12, "Q load")):
        entries = list(table.index(index) * scale)
        at = [k for k, e in enumerate(entries) if math.isclose(e, value, rel_tol=1e-6)]
        if not at:
            raise BlstashError(f"{deck_path}: {what} {value:g} is not in {index} of {KIT_CELL}'s CLK to Q in {path}")
        where.append(f"entry {at[0] + 1} of {len(entries)}")
    return (f"CLK slew {slew * 1e12:g} ps ({th.slew_lower:.0%} to {th.slew_upper:.0%}, {where[0]} of the slew index)"
            f" and Q load {load * 1e15:g} fF ({where[1]} of the load index), from the {KIT_CELL} CLK to Q"
            f" tables of {path.name}")


def table(corners: list[spice.Corner], jobs: int, folder: Path = FOLDER) -> str:
    caption = index_entries(spice.pick(["tt"])[0])
    cells = [kit_cell(), our_cell()]
    tasks = [lambda c=c, n=n, k=k: bench(k, wrapper(c, n), folder / c.name / k.name)
             for c, n in cells for k in corners]
    results = iter(parallel(tasks, jobs))
    heads = ["cell", "devices", "width (um)"] + [f"CLK to Q, Q {edge}, {k.name} (ps)"
                                                  for k in corners for edge in ("rise", "fall")]
    lines = [f"| {' | '.join(heads)} |", "|---" * len(heads) + "|"]
    for cell, _ in cells:
        delays = []
        for _ in corners:
            found = next(results)
            delays += [f"{found[name]:.0f}" for name in FIGURES]
        lines.append(f"| {cell.name} | {cell.count()} | {cell.width_um():.2f} | {' | '.join(delays)} |")
    return "\n".join(lines + ["", f"Schematic netlists on {DECK}, with {caption}. Made by "
                                   f"`.venv/bin/python tools/flop_compare.py`."])


def main(argv=None) -> int:
    p = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    p.add_argument("--corner", action="append", help="a corner of signoff/blstash.limits.toml (tt and ss unless given)")
    p.add_argument("--jobs", type=int, default=1, help="ngspice runs at once, one thread each")
    args = p.parse_args(argv)
    try:
        print(table(spice.pick(args.corner or list(CORNERS)), args.jobs))
    except BlstashError as e:
        print(f"flop_compare: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
