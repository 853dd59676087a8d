"""Strikes on a latch in hold mode, judged from their waveforms: the crossing search, the
ladder of charges, and the critical charge of each node."""
from __future__ import annotations

import math
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from ..char.engine import read_wrdata
from ..char.spice import Corner, RunError, run
from ..errors import BlstashError
from . import deck
from .deck import Strike
from .subject import Subject

# every storage node back within this share of VDD of its rail by the end of the run, and
# Q within it throughout where the oracle leaves Q's node alone
RAIL_TOL = 0.10
# the charge a run delivers, against the stated one
CHARGE_TOL = 0.01
LADDER = (50e-15, 200e-15)
# search limits, in runs
CROSS_STEPS = 7
QCRIT_STEPS = 20
QCRIT_TOL = 0.01
QCRIT_TOP = 200e-15
# design choice: waveforms are read on this uniform grid
RESAMPLE = 0.1e-12


class CheckFailed(BlstashError):
    """A run that failed its own checks: its verdict cannot be read."""


@dataclass(frozen=True)
class Run:
    charge: float
    crossed: bool
    crossing: float | None         # s from the strike to the first instant every net is wrong
    together: float                # s every listed net stayed wrong together
    recovered: bool
    recovery: float | None         # s from the strike to the last excursion of a storage node
    q_dev: float                   # V, Q's largest distance from its rail after the strike
    delivered: tuple[float, ...]   # C, each source


def judge(w: dict, subject: Subject, strike: Strike, d: int, vdd: float, where: str) -> Run:
    """A run's figures from its waveforms; a latch not at rest before the strike or a
    delivered charge off by more than CHARGE_TOL fails."""
    t = w["time"]
    if t[0] > deck.STRIKE or t[-1] < deck.STOP * (1 - 1e-9):
        raise CheckFailed(f"{where}: the waveform spans {t[0]:.3g} to {t[-1]:.3g} s, not the run")
    held = {n: subject.expected(n, d) * vdd for n in {*subject.nodes, *strike.nets}}

    def wave(net):
        return w[f"v({deck.probe(net)})"]

    # at rest before the strike
    for net, rail in held.items():
        v = float(np.interp(deck.STRIKE, t, wave(net)))
        if abs(v - rail) > RAIL_TOL * vdd:
            raise CheckFailed(f"{where}: {net} at {v:.3f} V before the strike, not at its rail {rail:.2f} V")

    delivered = []
    for k in range(len(strike.nets)):
        q = float(np.trapezoid(w[f"i(vs{k})"], t))
        if abs(q - strike.charge) > CHARGE_TOL * strike.charge:
            raise CheckFailed(f"{where}: source {k} delivered {q * 1e15:.4g} fC, not {strike.charge * 1e15:.4g} fC "
                              f"within {CHARGE_TOL:.0%}")
        delivered.append(q)

    grid = np.arange(deck.STRIKE, deck.STOP, RESAMPLE)
    wrong = np.ones(len(grid), bool)
    for net in strike.nets:
        v = np.interp(grid, t, wave(net))
        wrong &= (v < vdd / 2) if held[net] else (v > vdd / 2)
    crossed = bool(wrong.any())
    crossing = float(grid[np.argmax(wrong)] - deck.STRIKE) if crossed else None

    outside = np.zeros(len(grid), bool)
    for net in subject.nodes:
        outside |= np.abs(np.interp(grid, t, wave(net)) - held[net]) > RAIL_TOL * vdd
    ends = {net: float(wave(net)[-1]) for net in subject.nodes}
    recovered = all(abs(v - held[net]) <= RAIL_TOL * vdd for net, v in ends.items())
    recovery = None
    if recovered:
        recovery = float(grid[np.flatnonzero(outside)[-1]] - deck.STRIKE + RESAMPLE) if outside.any() else 0.0

    q = w[f"v({subject.q.lower()})"]
    after = t >= deck.STRIKE
    q_dev = float(np.max(np.abs(q[after] - d * vdd)))
    return Run(strike.charge, crossed, crossing, float(wrong.sum() * RESAMPLE), recovered, recovery,
               q_dev, tuple(delivered))


def strike(subject: Subject, corner: Corner, nets: tuple[str, ...], d: int, d_hold: int, charge: float,
           folder: Path, senses: tuple[int, ...] | None = None, tau: tuple[float, float] | None = None,
           header: list[str] | None = None) -> Run:
    """One run: write d, hold with D = d_hold, strike every net of `nets` with `charge`.
    senses default to the values the nets hold, so that each is pushed the wrong way."""
    senses = tuple(subject.expected(n, d) for n in nets) if senses is None else senses
    tau_r, tau_f = tau if tau is not None else (deck.TAU_R, deck.TAU_F)
    s = Strike(tuple(nets), charge, senses, tau_r, tau_f)
    title = f"{subject.cell} {' '.join(nets)} at D = {d}, {charge * 1e15:.4g} fC, {corner.name}"
    run(folder, deck.deck(subject, corner, s, d, d_hold, title, header), ["w.txt"])
    w = read_wrdata(folder / "w.txt", deck.waves(subject, s))
    return judge(w, subject, s, d, corner.vdd, str(folder))


def search(attempt, hi: Run, lo: float, steps: int, tol: float | None = None) -> tuple[Run, float, int]:
    """The least crossing charge below hi (a run that crossed) and above lo (a charge that did
    not): halve while nothing below is known, then bisect geometrically. attempt(q, k) runs
    step k at charge q. Stops after `steps` runs, or once hi is within tol of lo."""
    used = 0
    for k in range(steps):
        if tol is not None and lo > 0 and hi.charge <= lo * (1 + tol):
            break
        q = hi.charge / 2 if lo == 0 else math.sqrt(lo * hi.charge)
        r = attempt(q, k)
        used += 1
        if r.crossed:
            hi = r
        else:
            lo = q
    return hi, lo, used


@dataclass
class Rung:
    name: str
    run: Run
    counted: bool                  # False for a fixed rung under the list's crossing charge


@dataclass
class Outcome:
    """One list in one stored state, on the ladder."""
    nets: tuple[str, ...]
    d: int
    rungs: list[Rung] = field(default_factory=list)
    oracle: bool | None = None     # the oracle's verdict on the nodes the list forces
    q_required: bool = False       # the oracle's closure leaves Q's node alone
    failure: str | None = None     # why the list's runs failed their own checks
    runs: int = 0                  # ngspice runs made

    def rung_passed(self, rung: Rung, vdd: float) -> bool:
        r = rung.run
        return r.crossed and r.recovered and (not self.q_required or r.q_dev <= RAIL_TOL * vdd)

    def recovered(self, vdd: float) -> bool:
        return self.failure is None and all(self.rung_passed(r, vdd) for r in self.rungs if r.counted)


def run_name(nets: tuple[str, ...], d: int) -> str:
    return f"{'-'.join(nets)}_d{d}"


def ladder(subject: Subject, corner: Corner, nets: tuple[str, ...], d: int, folder: Path,
           header: list[str] | None = None) -> Outcome:
    # a control net is struck with D opposite the stored value, so that its TG would write
    d_hold = 1 - d if any(n in subject.controls for n in nets) else d
    out = Outcome(tuple(nets), d)
    verdict = subject.oracle(out.nets, d)
    if verdict is not None:
        out.oracle = verdict[0]
        out.q_required = subject.q_node() not in verdict[1]

    def attempt(q, where):
        out.runs += 1
        return strike(subject, corner, nets, d, d_hold, q, folder / where, header=header)

    try:
        fixed = [attempt(q, f"q{q * 1e15:03.0f}") for q in LADDER]
        crossing = [r for r in fixed if r.crossed]
        if not fixed[-1].crossed:
            raise CheckFailed(f"{folder}: {' '.join(nets)} never wrong together at {LADDER[-1] * 1e15:g} fC")
        below = max([r.charge for r in fixed if not r.crossed], default=0.0)
        least, _, _ = search(lambda q, k: attempt(q, f"s{k}"), crossing[0], below, CROSS_STEPS)
    except (CheckFailed, RunError) as e:
        out.failure = str(e)
        return out
    out.rungs = [Rung("crossing", least, True)]
    out.rungs += [Rung(f"{r.charge * 1e15:g} fC", r, r.charge >= least.charge) for r in fixed]
    return out


@dataclass
class Critical:
    net: str
    d: int
    charge: float | None           # the least charge that crossed
    lo: float                      # the most that did not
    runs: int
    failure: str | None = None


def critical(subject: Subject, corner: Corner, net: str, d: int, folder: Path,
             tau: tuple[float, float] | None = None, header: list[str] | None = None) -> Critical:
    """The least charge that moves one node past VDD/2, to QCRIT_TOL within QCRIT_STEPS runs
    after the run at QCRIT_TOP."""
    try:
        top = strike(subject, corner, (net,), d, d, QCRIT_TOP, folder / "top", tau=tau, header=header)
        if not top.crossed:
            raise CheckFailed(f"{folder}: {net} does not cross VDD/2 at {QCRIT_TOP * 1e15:g} fC, the top of the range")
        hi, lo, used = search(lambda q, k: strike(subject, corner, (net,), d, d, q, folder / f"s{k}", tau=tau,
                                                  header=header),
                              top, 0.0, QCRIT_STEPS, QCRIT_TOL)
        if lo == 0 or hi.charge > lo * (1 + QCRIT_TOL):
            raise CheckFailed(f"{folder}: bisection of {net} not within {QCRIT_TOL:.0%} after {QCRIT_STEPS} runs "
                              f"({lo * 1e15:.4g} to {hi.charge * 1e15:.4g} fC)")
    except (CheckFailed, RunError) as e:
        return Critical(net, d, None, 0.0, 0, str(e))
    return Critical(net, d, hi.charge, lo, used + 1)


def least(found: list[Critical]) -> Critical:
    """The node and state of the least critical charge; a failed search fails this too."""
    failed = [c for c in found if c.failure]
    if failed or not found:
        raise CheckFailed(failed[0].failure if failed else "no critical charge was found")
    return min(found, key=lambda c: (c.charge, c.net.lower(), c.d))


def pool(tasks, jobs: int):
    """Run each callable of tasks on `jobs` threads (each ngspice run is a process of its
    own), in order."""
    if jobs < 1:
        raise BlstashError(f"upset: jobs={jobs}: at least 1")
    with ThreadPoolExecutor(jobs) as ex:
        return list(ex.map(lambda task: task(), tasks))


def upsets(subject: Subject, corner: Corner, lists, folder: Path, jobs: int,
           header: list[str] | None = None) -> list[Outcome]:
    tasks = [(lambda nets=nets, d=d: ladder(subject, corner, nets, d, folder / run_name(nets, d), header))
             for nets in lists for d in (0, 1)]
    return pool(tasks, jobs)


def criticals(subject: Subject, corner: Corner, folder: Path, jobs: int,
              header: list[str] | None = None) -> list[Critical]:
    tasks = [(lambda net=net, d=d: critical(subject, corner, net, d, folder / run_name((net,), d), header=header))
             for net in subject.nodes for d in (0, 1)]
    return pool(tasks, jobs)
