"""A cell's Liberty figures at one corner, assembled from its table sweeps."""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import logic, measure
from .engine import Grid, Subject, leakage, sweep_settled
from .measure import Thresholds
from .spice import Corner


@dataclass
class Timing:
    related: str
    output: str
    senses: set = field(default_factory=set)
    tables: dict = field(default_factory=dict)      # name -> list of arrays, one per side state

    @property
    def sense(self) -> str:
        if self.senses == {True}:
            return "positive_unate"
        if self.senses == {False}:
            return "negative_unate"
        return "non_unate"

    def worst(self, name: str) -> np.ndarray:
        return measure.worst(self.tables[name])


@dataclass
class Figures:
    """What the Liberty of one cell at one corner states, in SI units."""
    subject: Subject
    corner: Corner
    grid: Grid
    timings: dict = field(default_factory=dict)      # (related, output) -> Timing
    quiet: dict = field(default_factory=dict)        # (pin, when) -> {"rise": [J per slew], "fall": [...]}
    charges: dict = field(default_factory=dict)      # pin -> {"rise": [C], "fall": [C]}
    leakage: dict = field(default_factory=dict)      # when -> W

    def capacitance(self, pin: str) -> dict:
        q = self.charges[pin]
        rise = [abs(c) / self.corner.vdd for c in q["rise"]]
        fall = [abs(c) / self.corner.vdd for c in q["fall"]]
        return {"rise": float(np.mean(rise)), "fall": float(np.mean(fall)),
                "both": float(np.mean(rise + fall)),
                "rise_range": (min(rise), max(rise)), "fall_range": (min(fall), max(fall))}


def tasks(subject: Subject, corner: Corner, grid: Grid, folder: Path, th: Thresholds):
    """(key, callable) for every sweep and the leakage run of one cell at one corner;
    each callable uses its own run folder."""
    found = []
    for pin in subject.inputs:
        others = tuple(p for p in subject.inputs if p != pin)
        for side in logic.states(others):
            senses = {}
            for out, text in subject.function.items():
                node = logic.parse(text)
                low, high = logic.evaluate(node, {**side, pin: 0}), logic.evaluate(node, {**side, pin: 1})
                senses[out] = 0 if low == high else (1 if high else -1)
            tag = f"{pin}_{'_'.join(f'{k}{v}' for k, v in side.items()) or 'alone'}"
            switching = [out for out, s in senses.items() if s]
            if not switching:
                points = [p for p in grid.points() if p[1] == 0]
                found.append((("quiet", pin, logic.when(side)),
                              _task(subject, corner, folder / f"{tag}_quiet", pin, side, senses, None, points, th)))
            for out in switching:
                found.append((("arc", pin, out, tuple(side.items()), senses[out] > 0),
                              _task(subject, corner, folder / f"{tag}_{out}", pin, side, senses, out, grid.points(), th)))
    found.append((("leakage",), lambda: leakage(subject, corner, folder / "leakage")))
    return found


def _task(subject, corner, folder, pin, side, senses, loaded, points, th):
    return lambda: sweep_settled(subject, corner, folder, pin, side, senses, loaded, points, th)


def assemble(subject: Subject, corner: Corner, grid: Grid, results: dict) -> Figures:
    fig = Figures(subject, corner, grid)
    shape = (len(grid.slews), len(grid.loads))
    vdd2 = corner.vdd ** 2
    for key, value in results.items():
        if key[0] == "leakage":
            fig.leakage = value
            continue
        pin = key[1]
        charges = fig.charges.setdefault(pin, {"rise": [], "fall": []})
        if key[0] == "quiet":
            _, _, when = key
            fig.quiet[(pin, when)] = {"rise": [e.rise["energy"] for e in value], "fall": [e.fall["energy"] for e in value]}
            charges["rise"].append(value[0].rise["charge"])
            charges["fall"].append(value[0].fall["charge"])
            continue
        _, _, out, _, positive = key
        timing = fig.timings.setdefault((pin, out), Timing(pin, out))
        timing.senses.add(positive)
        tables = {name: np.zeros(shape) for name in
                  ("cell_rise", "rise_transition", "cell_fall", "fall_transition", "rise_power", "fall_power")}
        for (i, j, _, load), edges in zip(grid.points(), value):
            for window in (edges.rise, edges.fall):
                out_rising, e = window[out]
                word = "rise" if out_rising else "fall"
                tables[f"cell_{word}"][i, j] = e.delay
                tables[f"{word}_transition"][i, j] = e.slew
                # the load's own CV2 comes from the supply on the output's rise
                tables[f"{word}_power"][i, j] = window["energy"] - (load * vdd2 if out_rising else 0.0)
            if i == 0 and j == 0:
                charges["rise"].append(edges.rise["charge"])
                charges["fall"].append(edges.fall["charge"])
        for name, table in tables.items():
            timing.tables.setdefault(name, []).append(table)
    return fig
