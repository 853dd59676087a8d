"""Delay, slew, energy, pin capacitance and leakage of one cell at one corner, from
ngspice runs on its extracted netlist."""
from __future__ import annotations

import os
import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from ..errors import BlstashError
from . import logic, measure
from .measure import Thresholds
from .spice import Corner, RunError, model_lines, run

# design choices: the input edge starts this long after the operating point; the output is
# given SETTLE plus SETTLE_PER_F times its load to come within SETTLED of its rail, and a
# table whose output did not is run again with twice the time, at most RETRIES times
START = 10e-12
SETTLE = 0.2e-9
SETTLE_PER_F = 30e3
SETTLED = 0.01
RETRIES = 2
# design choice: the longest time step is a twentieth of the output edge expected from a
# 3 kohm drive, and never under LEAST_STEP; a slow input ramp does not lengthen it, because
# a lightly loaded output still switches fast in the middle of the ramp
STEPS_PER_EDGE = 20
LEAST_STEP = 1e-12
DRIVE_GUESS = 3e3


def subckt_ports(netlist: Path, name: str) -> tuple[str, ...]:
    if not netlist.is_file():
        raise BlstashError(f"{netlist}: no such netlist (run `signoff extract signoff/blstash.toml {name}`)")
    m = re.search(rf"^\.subckt\s+{re.escape(name)}\s+(.*)$", netlist.read_text(), re.M | re.I)
    if not m:
        raise BlstashError(f"{netlist}: no .subckt {name}")
    return tuple(m.group(1).split())


@dataclass(frozen=True)
class Subject:
    """A cell as the characteriser sees it: the extracted netlist and its pins."""
    name: str
    netlist: Path
    inputs: tuple[str, ...]
    outputs: tuple[str, ...]
    function: dict
    grounds: tuple[str, ...]
    powers: tuple[str, ...]
    ports: tuple[str, ...] = ()

    def with_ports(self) -> "Subject":
        """The same, with the port order of the netlist's .subckt line."""
        ports = subckt_ports(self.netlist, self.name)
        known = set(self.inputs + self.outputs + self.grounds + self.powers)
        if set(ports) != known:
            raise BlstashError(f"{self.netlist}: ports {sorted(ports)} differ from the cell's {sorted(known)}")
        return Subject(self.name, self.netlist, self.inputs, self.outputs, self.function,
                       self.grounds, self.powers, ports)


@dataclass(frozen=True)
class Grid:
    slews: tuple[float, ...]     # s, as the tables state them (slew_lower to slew_upper)
    loads: tuple[float, ...]     # F

    def points(self):
        return [(i, j, s, c) for i, s in enumerate(self.slews) for j, c in enumerate(self.loads)]


@dataclass(frozen=True)
class Pace:
    """How long a run settles and its longest time step."""
    settle: float = SETTLE
    settle_per_f: float = SETTLE_PER_F
    least_step: float = LEAST_STEP


def _settle(load: float, stretch: int, pace: Pace = Pace()) -> float:
    return (pace.settle + pace.settle_per_f * load) * 2 ** stretch


def _num(x: float) -> str:
    return f"{x:.6g}"


def _source_lines(subject: Subject, moving: str, side: dict) -> list[str]:
    lines = [f"V{p} {p} 0 {{vdd}}" for p in subject.powers] + [f"V{g} {g} 0 0" for g in subject.grounds]
    for pin in subject.inputs:
        if pin == moving:
            lines.append(f"V{pin} {pin} 0 pwl(0 0 {{t0}} 0 {{t0+ramp}} {{vdd}} {{t1}} {{vdd}} {{t1+ramp}} 0)")
        else:
            lines.append(f"V{pin} {pin} 0 {{{'vdd' if side.get(pin) else '0'}}}")
    return lines


def _probes(subject: Subject, moving: str) -> list[str]:
    return [f"v({p})" for p in (moving, *subject.outputs)] + [f"i(V{p})" for p in (*subject.powers, moving)]


def _deck(subject: Subject, corner: Corner, title: str, moving: str, side: dict, loaded: str | None,
          runs: list[tuple[float, float, float, float, float]]) -> str:
    """runs: (ramp, load, t1, tstop, tmax) for each point; point k writes p<k>.txt."""
    lines = [f"* blstash char: {title}", *model_lines(corner),
             f".param t0={_num(START)} ramp=1e-11 t1=1e-9 cload=1e-15",
             f".include {subject.netlist.resolve()}",
             f"Xdut {' '.join(subject.ports)} {subject.name}",
             *_source_lines(subject, moving, side)]
    for out in subject.outputs:
        lines.append(f"C{out} {out} 0 {{cload}}" if out == loaded else f"C{out} {out} 0 1e-15")
    probes = _probes(subject, moving)
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=12"]
    for k, (ramp, load, t1, tstop, tmax) in enumerate(runs):
        lines += [f"alterparam ramp={_num(ramp)}", f"alterparam cload={_num(load)}", f"alterparam t1={_num(t1)}",
                  "reset", f"tran {_num(tmax / 4)} {_num(tstop)} 0 {_num(tmax)}",
                  f"wrdata p{k}.txt {' '.join(probes)}", "destroy all"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def read_wrdata(path: Path, names: list[str]) -> dict[str, np.ndarray]:
    """A wrdata file of one scale and the named vectors; anything else is an error."""
    text = path.read_text().splitlines()
    if not text:
        raise RunError(f"{path}: empty")
    head = text[0].split()
    want = ["time", *[n.lower() for n in names]]
    if [h.lower() for h in head] != want:
        raise RunError(f"{path}: columns {head}, expected {want}")
    rows = []
    for n, line in enumerate(text[1:], 2):
        try:
            row = [float(x) for x in line.split()]
        except ValueError:
            raise RunError(f"{path}:{n}: cannot read {line.strip()[:60]!r}") from None
        if len(row) != len(want):
            raise RunError(f"{path}:{n}: {len(row)} numbers, expected {len(want)}")
        rows.append(row)
    if len(rows) < 2:
        raise RunError(f"{path}: fewer than two samples")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise RunError(f"{path}: a value that is not finite")
    return {name: data[:, i] for i, name in enumerate(want)}


def _plan(grid_points, th: Thresholds, stretch: int, pace: Pace = Pace()):
    runs = []
    for _, _, slew, load in grid_points:
        ramp = slew * th.ramp_per_slew()
        settle = _settle(load, stretch, pace)
        t1 = START + ramp + settle
        tstop = t1 + ramp + settle
        tmax = max(pace.least_step, DRIVE_GUESS * load / STEPS_PER_EDGE)
        runs.append((ramp, load, t1, tstop, tmax))
    return runs


@dataclass
class Edges:
    """One input pin's two edges at one point: each a dict of figures."""
    rise: dict = field(default_factory=dict)    # input rising
    fall: dict = field(default_factory=dict)    # input falling


def _delivered(w, source: str, start: float, stop: float) -> float:
    """Charge a source delivers in [start, stop], less its standing current over it."""
    t, current = w["time"], -w[f"i(v{source.lower()})"]
    standing = 0.5 * (measure.value_at(t, current, start) + measure.value_at(t, current, stop))
    return measure.charge(t, current, start, stop) - standing * (stop - start)


def _energy(w, subject: Subject, vdd: float, start: float, stop: float) -> float:
    return sum(vdd * _delivered(w, p, start, stop) for p in subject.powers)


def _read_point(w, subject: Subject, moving: str, outputs: dict, vdd: float, plan, th: Thresholds) -> Edges:
    """outputs: output -> +1 follows, -1 inverts, 0 quiet. Raises NotSettled."""
    ramp, load, t1, tstop, _ = plan
    t, vin = w["time"], w[f"v({moving.lower()})"]
    edges = Edges()
    for window, rising, (start, stop) in ((edges.rise, True, (START, t1)), (edges.fall, False, (t1, tstop))):
        for out, sense in outputs.items():
            vout = w[f"v({out.lower()})"]
            level = (1 if rising else 0) if sense > 0 else (0 if rising else 1) if sense < 0 else None
            if level is None:
                continue
            if not measure.settled(t, vout, level * vdd, stop, SETTLED * vdd):
                raise NotSettled(f"{out} not within {SETTLED:.0%} of its rail at {stop:.4g} s")
            out_rising = bool(level)
            e = measure.edge(t, vin, vout, 0.0, vdd, rising, out_rising, start, stop, th)
            window[out] = (out_rising, e)
        window["energy"] = _energy(w, subject, vdd, start, stop)
        window["charge"] = _delivered(w, moving, start, stop)
    return edges


class NotSettled(BlstashError):
    pass


def sweep(subject: Subject, corner: Corner, folder: Path, moving: str, side: dict,
          outputs: dict, loaded: str | None, points, th: Thresholds, stretch: int = 0,
          pace: Pace = Pace()) -> list[Edges]:
    """One ngspice process for a whole table: every point of `points` with `moving`
    rising then falling, the other inputs held at `side`."""
    runs = _plan(points, th, stretch, pace)
    title = f"{subject.name} {moving} with {logic.when(side) or 'no side inputs'}, {corner.name}"
    deck = _deck(subject, corner, title, moving, side, loaded, runs)
    files = [f"p{k}.txt" for k in range(len(runs))]
    run(folder, deck, files)
    names = _probes(subject, moving)
    found = []
    for k, plan in enumerate(runs):
        w = read_wrdata(folder / files[k], names)
        found.append(_read_point(w, subject, moving, outputs, corner.vdd, plan, th))
    return found


def sweep_settled(subject: Subject, corner: Corner, folder: Path, moving: str, side: dict,
                  outputs: dict, loaded: str | None, points, th: Thresholds, pace: Pace = Pace()) -> list[Edges]:
    """sweep, with twice the settling time after a table whose output did not settle,
    at most RETRIES times."""
    for stretch in range(RETRIES + 1):
        try:
            return sweep(subject, corner, folder, moving, side, outputs, loaded, points, th, stretch=stretch,
                         pace=pace)
        except NotSettled as e:
            last = e
    raise BlstashError(f"{subject.name} {moving}: output did not settle after {RETRIES} longer runs ({last})")


def leakage(subject: Subject, corner: Corner, folder: Path) -> dict[str, float]:
    """Standing power (W) from every source in each input state, by DC operating point."""
    states = logic.states(subject.inputs)
    sources = [*subject.powers, *subject.inputs]
    lines = [f"* blstash char: {subject.name} leakage in each input state, {corner.name}", *model_lines(corner),
             f".include {subject.netlist.resolve()}", f"Xdut {' '.join(subject.ports)} {subject.name}",
             *[f"V{p} {p} 0 {{vdd}}" for p in subject.powers], *[f"V{g} {g} 0 0" for g in subject.grounds],
             *[f"V{p} {p} 0 0" for p in subject.inputs],
             *[f"C{out} {out} 0 1e-15" for out in subject.outputs], ".control"]
    for k, state in enumerate(states):
        lines += [f"alter V{p} dc={_num(corner.vdd if level else 0.0)}" for p, level in state.items()]
        lines += ["op", f"echo begin {k}", f"print {' '.join(f'i(V{s})' for s in sources)}", f"echo end {k}"]
    lines += [".endc", ".end", ""]
    log = run(folder, "\n".join(lines), [])
    return {logic.when(state): _leak_power(log, k, state, subject, corner.vdd) for k, state in enumerate(states)}


NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def _leak_power(log: str, k: int, state: dict, subject: Subject, vdd: float) -> float:
    m = re.search(rf"^begin {k}\n(.*?)^end {k}$", log, re.M | re.S)
    if not m:
        raise RunError(f"leakage state {k}: no printed block")
    currents = {}
    for line in m.group(1).splitlines():
        if not line.strip():
            continue
        hit = re.fullmatch(rf"\s*i\((\w+)\)\s*=\s*({NUMBER})\s*", line)
        if not hit:
            raise RunError(f"leakage state {k}: cannot read {line.strip()[:60]!r}")
        currents[hit.group(1).lower()] = float(hit.group(2))
    volts = {**{p: vdd for p in subject.powers}, **{p: vdd * level for p, level in state.items()}}
    missing = [p for p in volts if f"v{p.lower()}" not in currents]
    if missing:
        raise RunError(f"leakage state {k}: no current printed for {missing}")
    return -sum(v * currents[f"v{p.lower()}"] for p, v in volts.items())


def pool_size() -> int:
    return len(os.sched_getaffinity(0))


def parallel(tasks, jobs: int):
    """Run callables on at most `jobs` threads (each one ngspice process); results in order."""
    if jobs < 1:
        raise BlstashError(f"jobs={jobs}: at least 1")
    with ThreadPoolExecutor(max_workers=jobs) as ex:
        futures = [ex.submit(task) for task in tasks]
        return [f.result() for f in futures]
