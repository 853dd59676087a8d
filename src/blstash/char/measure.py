"""Crossings, delays, slews and charges read from sampled waveforms."""
from __future__ import annotations

from dataclasses import dataclass

import numpy as np

from ..errors import BlstashError


class MeasureError(BlstashError):
    """A waveform that does not give the figure asked of it."""


@dataclass(frozen=True)
class Thresholds:
    """Shares of the swing, as the Liberty header states them."""
    delay: float = 0.5
    slew_lower: float = 0.2
    slew_upper: float = 0.8

    def ramp_per_slew(self) -> float:
        # a straight rail-to-rail ramp lasts this long for each second of table slew
        return 1.0 / (self.slew_upper - self.slew_lower)


def crossing(t: np.ndarray, v: np.ndarray, level: float, rising: bool,
             start: float, stop: float) -> float:
    """The last time in [start, stop] at which v crosses level in the given direction."""
    if len(t) != len(v) or len(t) < 2:
        raise MeasureError("a waveform needs matching time and value samples")
    if rising:
        hit = (v[:-1] < level) & (v[1:] >= level)
    else:
        hit = (v[:-1] > level) & (v[1:] <= level)
    hit &= (t[1:] >= start) & (t[:-1] < stop)
    found = np.flatnonzero(hit)
    if not len(found):
        edge = "rise" if rising else "fall"
        raise MeasureError(f"no {edge} through {level:.4g} V between {start:.4g} and {stop:.4g} s")
    i = found[-1]
    return float(t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i]))


@dataclass(frozen=True)
class Edge:
    delay: float
    slew: float


def edge(t, vin, vout, low: float, high: float, in_rising: bool, out_rising: bool,
         start: float, stop: float, th: Thresholds = Thresholds()) -> Edge:
    """Delay (input to output, each at th.delay of the swing) and output slew (between
    th.slew_lower and th.slew_upper) of one edge inside [start, stop]."""
    swing = high - low
    t_in = crossing(t, vin, low + th.delay * swing, in_rising, start, stop)
    t_out = crossing(t, vout, low + th.delay * swing, out_rising, start, stop)
    first, second = (th.slew_lower, th.slew_upper) if out_rising else (th.slew_upper, th.slew_lower)
    t1 = crossing(t, vout, low + first * swing, out_rising, start, stop)
    t2 = crossing(t, vout, low + second * swing, out_rising, start, stop)
    return Edge(t_out - t_in, t2 - t1)


def charge(t: np.ndarray, i: np.ndarray, start: float, stop: float) -> float:
    """The integral of i over [start, stop], by the trapezoid rule on the samples."""
    if stop <= start:
        raise MeasureError(f"empty window {start:.4g} to {stop:.4g} s")
    grid = np.concatenate(([start], t[(t > start) & (t < stop)], [stop]))
    return float(np.trapezoid(np.interp(grid, t, i), grid))


def value_at(t: np.ndarray, v: np.ndarray, when: float) -> float:
    return float(np.interp(when, t, v))


def settled(t, v, target: float, when: float, tolerance: float) -> bool:
    return abs(value_at(t, v, when) - target) <= tolerance


def worst(tables: list[np.ndarray]) -> np.ndarray:
    """The entrywise greatest of several tables of one shape (the slowest side state)."""
    if not tables:
        raise MeasureError("no table to take the worst of")
    shapes = {a.shape for a in tables}
    if len(shapes) != 1:
        raise MeasureError(f"tables of different shapes {sorted(shapes)}")
    return np.max(np.stack(tables), axis=0)


def largest(values: dict[str, float]) -> tuple[str, float]:
    """The key with the greatest value (the leakiest input state)."""
    if not values:
        raise MeasureError("no value to pick from")
    key = max(values, key=lambda k: values[k])
    return key, values[key]
