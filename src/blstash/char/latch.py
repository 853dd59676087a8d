"""A latch's Liberty figures at one corner: D to Q, GATE to Q, setup and hold against GATE
falling, the least GATE pulse, pin capacitances and leakage in each stored state."""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from ..errors import BlstashError
from . import logic, measure
from .cell import Figures, Timing
from .engine import (DRIVE_GUESS, RETRIES, SETTLED, STEPS_PER_EDGE, Edges, Grid, NotSettled, Pace, Subject,
                     _delivered, _energy, _leak_power, _num, _settle, read_wrdata, sweep_settled)
from .measure import Thresholds
from .spice import Corner, RunError, model_lines, run

# design choices: the latch's tables take every second index of the kit's 7x7 (4x4), and
# its setup, hold and pulse tables the two ends of the kit's CONSTRAINT_4x4 (s), because a
# time point of its RC netlist costs about 4 ms. A write of the balloon goes on drawing
# current for about 2 ns after Q has moved, so a table whose input writes it gives each edge
# 2 ns and 15 ps a fF (its Q stage drives about 3 kohm) to settle, and the others 1 ns, with
# a step of at most 10 ps; the state is set up by edges of the grid's first slew PRE apart.
EVERY = 2
CONSTRAINT_SLEWS = (0.0186e-9, 2.5074e-9)
PACE = Pace(settle=2e-9, settle_per_f=15e3, least_step=10e-12)
QUIET_PACE = Pace(settle=1e-9, settle_per_f=15e3, least_step=10e-12)
PRE = 1.0e-9
# design choices: a constraint run starts CONSTRAINT_PRE after its operating point and ends
# SETTLE_AFTER past its last edge, where Q and every storage node must lie within RAIL of
# VDD of their rails
CONSTRAINT_PRE = 0.1e-9
SETTLE_AFTER = 3.0e-9
RAIL = 0.1
CONSTRAINT_STEP = 20e-12
# Bisections take BISECT_STEPS runs after the two at the ends of their bracket. The bracket
# of D's edge against GATE falling (D's 50% point before GATE's) is a base plus the shares of
# each ramp below; that of the GATE pulse is 0 to PULSE_TOP plus half GATE's ramp.
BISECT_STEPS = 8
CAPTURE_LOW = (-0.5e-9, -0.25, -0.5)     # s, share of D's ramp, share of GATE's ramp
CAPTURE_HIGH = (0.5e-9, 0.5, 0.25)
PULSE_TOP = 0.8e-9


def coarse(grid: Grid) -> Grid:
    return Grid(grid.slews[::EVERY], grid.loads[::EVERY])


@dataclass(frozen=True)
class Roles:
    """What the characteriser must know of a latch beyond its pins."""
    d: str
    gate: str
    q: str
    nodes: dict                 # net inside the cell -> True where it stores D, for .nodeset

    def levels(self, stored: int) -> dict[str, int]:
        return {self.q: stored, **{f"xdut.{n}": stored if f else 1 - stored for n, f in self.nodes.items()}}


@dataclass
class LatchFigures(Figures):
    roles: Roles | None = None
    slews: tuple = CONSTRAINT_SLEWS
    setup: dict = field(default_factory=dict)     # "rise"/"fall" (D's edge) -> [D slew, GATE slew] s
    hold: dict = field(default_factory=dict)
    pulse: np.ndarray | None = None               # GATE high, per GATE slew, s


def bisect(passes, lo: float, hi: float, steps: int, what: str) -> tuple[float, float]:
    """The least passing value: passes(hi) holds and passes(lo) does not, then `steps`
    halvings. Returns (passing, failing), `(hi - lo) / 2**steps` apart."""
    if not passes(hi):
        raise BlstashError(f"{what}: fails even at {hi * 1e12:.0f} ps, the top of its range")
    if passes(lo):
        raise BlstashError(f"{what}: passes even at {lo * 1e12:.0f} ps, the bottom of its range")
    for _ in range(steps):
        mid = 0.5 * (lo + hi)
        if passes(mid):
            hi = mid
        else:
            lo = mid
    return hi, lo


def _ramp(slew: float, th: Thresholds) -> float:
    return slew * th.ramp_per_slew()


def _header(subject: Subject, corner: Corner, title: str) -> list[str]:
    return [f"* blstash char: {title}", *model_lines(corner),
            f".include {subject.netlist.resolve()}", f"Xdut {' '.join(subject.ports)} {subject.name}",
            *[f"V{p} {p} 0 {{vdd}}" for p in subject.powers], *[f"V{g} {g} 0 0" for g in subject.grounds]]


def _level(bit: int) -> str:
    return "{vdd}" if bit else "0"


# tables: one ngspice process each, the moving pin set up, then rising at t0 and falling at t1

def _toggle_sources(roles: Roles, moving: str, start: int, other: int) -> list[str]:
    """The latch is first written with GATE high and D at `start`. For D moving, GATE falls
    at ta and D goes low at tb; for GATE moving, D goes to `other` at tb."""
    toggle = "{t0} 0 {t0+ramp} {vdd} {t1} {vdd} {t1+ramp} 0"
    first = _level(start)
    if moving == roles.d:
        return [f"V{roles.gate} {roles.gate} 0 pwl(0 {{vdd}} {{ta}} {{vdd}} {{ta+edge}} 0)",
                f"V{roles.d} {roles.d} 0 pwl(0 {first} {{tb}} {first} {{tb+edge}} 0 {toggle})"]
    return [f"V{roles.d} {roles.d} 0 pwl(0 {first} {{tb}} {first} {{tb+edge}} {_level(other)})",
            f"V{roles.gate} {roles.gate} 0 pwl(0 {{vdd}} {{ta}} {{vdd}} {{ta+edge}} 0 {toggle})"]


def _toggle_plan(points, th: Thresholds, edge: float, stretch: int, pace: Pace):
    runs = []
    ta = PRE
    tb = ta + edge + PRE
    t0 = tb + edge + PRE
    for _, _, slew, load in points:
        ramp = _ramp(slew, th)
        settle = _settle(load, stretch, pace)
        t1 = t0 + ramp + settle
        tstop = t1 + ramp + settle
        tmax = max(pace.least_step, DRIVE_GUESS * load / STEPS_PER_EDGE)
        runs.append(dict(ta=ta, tb=tb, t0=t0, t1=t1, ramp=ramp, cload=load, edge=edge, tstop=tstop, tmax=tmax))
    return runs


def _toggle_deck(subject: Subject, corner: Corner, roles: Roles, title: str, sources: list[str], runs) -> str:
    names = ("ta", "tb", "t0", "t1", "ramp", "cload", "edge")
    lines = [*_header(subject, corner, title), ".param " + " ".join(f"{n}={_num(runs[0][n])}" for n in names),
             *sources, f"C{roles.q} {roles.q} 0 {{cload}}"]
    probes = _toggle_probes(subject, roles)
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=12"]
    for k, r in enumerate(runs):
        lines += [*[f"alterparam {n}={_num(r[n])}" for n in names], "reset",
                  f"tran {_num(r['tmax'] / 4)} {_num(r['tstop'])} 0 {_num(r['tmax'])}",
                  f"wrdata p{k}.txt {' '.join(probes)}", "destroy all"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def _toggle_probes(subject: Subject, roles: Roles) -> list[str]:
    return ([f"v({p})" for p in (roles.d, roles.gate, roles.q)]
            + [f"i(V{p})" for p in (*subject.powers, roles.d, roles.gate)])


def toggle(subject: Subject, corner: Corner, roles: Roles, folder: Path, moving: str, start: int, other: int,
           q_rise: int | None, q_fall: int | None, points, th: Thresholds, edge: float, stretch: int = 0,
           pace: Pace = PACE) -> list[Edges]:
    """One table: `moving` rises at t0 and falls at t1 at every point. q_rise, q_fall: the
    level Q goes to in each window, or None where it must stay where it was."""
    runs = _toggle_plan(points, th, edge, stretch, pace)
    title = f"{subject.name} {moving} toggled with {'D' if moving == roles.gate else 'GATE'} set, {corner.name}"
    deck = _toggle_deck(subject, corner, roles, title, _toggle_sources(roles, moving, start, other), runs)
    files = [f"p{k}.txt" for k in range(len(runs))]
    run(folder, deck, files)
    probes = _toggle_probes(subject, roles)
    found = []
    vdd = corner.vdd
    for k, r in enumerate(runs):
        w = read_wrdata(folder / files[k], probes)
        t, vin, vq = w["time"], w[f"v({moving.lower()})"], w[f"v({roles.q.lower()})"]
        before = measure.value_at(t, vq, r["t0"])
        if min(abs(before), abs(before - vdd)) > SETTLED * vdd:
            raise BlstashError(f"{folder}/p{k}.txt: Q at {before:.3f} V before the measured edge, at no rail")
        edges = Edges()
        level = round(before / vdd)
        for window, rising, (start_t, stop_t), target in ((edges.rise, True, (r["t0"], r["t1"]), q_rise),
                                                          (edges.fall, False, (r["t1"], r["tstop"]), q_fall)):
            goal = level if target is None else target
            if not measure.settled(t, vq, goal * vdd, stop_t, SETTLED * vdd):
                raise NotSettled(f"Q not within {SETTLED:.0%} of {goal * vdd:.2f} V at {stop_t:.4g} s")
            if goal != level:
                window[roles.q] = (bool(goal), measure.edge(t, vin, vq, 0.0, vdd, rising, bool(goal),
                                                            start_t, stop_t, th))
            window["energy"] = _energy(w, subject, vdd, start_t, stop_t)
            window["charge"] = _delivered(w, moving, start_t, stop_t)
            level = goal
        found.append(edges)
    return found


def toggle_settled(subject: Subject, corner: Corner, roles: Roles, folder: Path, moving: str, *args,
                   **kwargs) -> list[Edges]:
    """toggle, with twice the settling time after a table whose Q did not settle, at most
    RETRIES times."""
    for stretch in range(RETRIES + 1):
        try:
            return toggle(subject, corner, roles, folder, moving, *args, **kwargs, stretch=stretch)
        except NotSettled as e:
            last = e
    raise BlstashError(f"{subject.name} {moving}: Q did not settle after {RETRIES} longer runs ({last})")


# constraints: one ngspice process a run, judged by the state Q and the balloon end in

def _constraint_deck(subject: Subject, corner: Corner, roles: Roles, title: str, d_pwl: str, gate_pwl: str,
                     load: float, stop: float) -> str:
    return "\n".join([*_header(subject, corner, title), f"V{roles.d} {roles.d} 0 pwl({d_pwl})",
                      f"V{roles.gate} {roles.gate} 0 pwl({gate_pwl})", f"C{roles.q} {roles.q} 0 {_num(load)}",
                      ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
                      f"tran {_num(CONSTRAINT_STEP / 4)} {_num(stop)} 0 {_num(CONSTRAINT_STEP)}",
                      f"wrdata q.txt {' '.join(_state_probes(roles))}", ".endc", ".end", ""])


def _state_probes(roles: Roles) -> list[str]:
    return [f"v({roles.q})", *[f"v(xdut.{n})" for n in roles.nodes]]


@dataclass(frozen=True)
class Verdict:
    kept: bool          # Q and every storage node end in the old state, and Q never moved half its swing
    written: bool       # Q and every storage node end in the new state


def _verdict(folder: Path, roles: Roles, vdd: float, stop: float, old: int) -> Verdict:
    probes = _state_probes(roles)
    w = read_wrdata(folder / "q.txt", probes)
    if w["time"][-1] < stop * (1 - 1e-5):
        raise RunError(f"{folder}/q.txt: ends at {w['time'][-1]:.4g} s, before {stop:.4g} s")

    def ends_in(state: int) -> bool:
        levels = roles.levels(state)
        return all(abs(float(w[p.lower()][-1]) - levels[p[2:-1]] * vdd) <= RAIL * vdd for p in probes)

    q = w[f"v({roles.q.lower()})"]
    still = float(np.max(np.abs(q - old * vdd))) < 0.5 * vdd
    return Verdict(kept=ends_in(old) and still, written=ends_in(1 - old))


def _pwl(points) -> str:
    return " ".join(f"{_num(t)} {_num(v)}" for t, v in points)


def capture(subject: Subject, corner: Corner, roles: Roles, folder: Path, value: int, lead: float,
            d_slew: float, gate_slew: float, th: Thresholds, load: float) -> Verdict:
    """One run: with !value stored and GATE high, D goes to value `lead` before GATE falls
    (50% points; negative is after)."""
    vdd = corner.vdd
    rd, rg = _ramp(d_slew, th), _ramp(gate_slew, th)
    gate_mid = CONSTRAINT_PRE + max(0.5 * rg, lead + 0.5 * rd)
    d_start = gate_mid - lead - 0.5 * rd
    gate_start = gate_mid - 0.5 * rg
    stop = max(d_start + rd, gate_start + rg) + SETTLE_AFTER
    d_pwl = _pwl([(0, (1 - value) * vdd), (d_start, (1 - value) * vdd), (d_start + rd, value * vdd)])
    gate_pwl = _pwl([(0, vdd), (gate_start, vdd), (gate_start + rg, 0)])
    title = f"{subject.name} D to {value} {lead * 1e12:.2f} ps before GATE falls, {corner.name}"
    run(folder, _constraint_deck(subject, corner, roles, title, d_pwl, gate_pwl, load, stop), ["q.txt"])
    return _verdict(folder, roles, vdd, stop, 1 - value)


def capture_bracket(d_slew: float, gate_slew: float, th: Thresholds) -> tuple[float, float]:
    rd, rg = _ramp(d_slew, th), _ramp(gate_slew, th)
    return tuple(base + share_d * rd + share_g * rg for base, share_d, share_g in (CAPTURE_LOW, CAPTURE_HIGH))


def window(verdict, lo: float, hi: float, steps: int, what: str) -> tuple[tuple[float, float], tuple[float, float]]:
    """The least lead that writes and the greatest that keeps, each to (hi - lo) / 2**steps,
    by halving whichever bracket is wider; at most 2 * steps runs after the two at the ends.
    Returns ((writes, does not), (keeps, does not))."""
    top, bottom = verdict(hi), verdict(lo)
    if not top.written:
        raise BlstashError(f"{what}: D is not written even {hi * 1e12:.0f} ps before GATE falls, the top of its range")
    if not bottom.kept:
        raise BlstashError(f"{what}: the old value is not kept even with D {-lo * 1e12:.0f} ps after GATE falls, "
                           "the bottom of its range")
    resolution = (hi - lo) / 2 ** steps
    write, keep = [lo, hi], [lo, hi]       # [does not write, writes], [keeps, does not keep]
    for _ in range(2 * steps):
        if max(write[1] - write[0], keep[1] - keep[0]) <= resolution * (1 + 1e-9):
            break
        probe = write if write[1] - write[0] >= keep[1] - keep[0] else keep
        x = 0.5 * (probe[0] + probe[1])
        v = verdict(x)
        if v.kept and v.written:
            raise BlstashError(f"{what}: a run at {x * 1e12:.1f} ps both keeps and writes")
        if v.written:
            write[1] = min(write[1], x)
            keep[1] = min(keep[1], x)
        elif v.kept:
            keep[0] = max(keep[0], x)
            write[0] = max(write[0], x)
        else:
            write[0] = max(write[0], x)
            keep[1] = min(keep[1], x)
    else:
        if max(write[1] - write[0], keep[1] - keep[0]) > resolution * (1 + 1e-9):
            raise BlstashError(f"{what}: brackets not within {resolution * 1e12:.1f} ps after {2 * steps} runs")
    return (write[1], write[0]), (keep[0], keep[1])


def pulse(subject: Subject, corner: Corner, roles: Roles, folder: Path, value: int, width: float,
          gate_slew: float, th: Thresholds, load: float) -> bool:
    """One GATE high pulse of `width` (50% to 50%) with D at value and !value stored; passes
    if Q and every storage node take the new state. A pulse shorter than its ramp is a
    triangle of the same width."""
    vdd = corner.vdd
    rg, edge = _ramp(gate_slew, th), _ramp(CONSTRAINT_SLEWS[0], th)
    ta = CONSTRAINT_PRE
    tb = ta + edge + CONSTRAINT_PRE
    t0 = tb + edge + CONSTRAINT_PRE
    if width >= rg:
        shape = [(t0, 0), (t0 + rg, vdd), (t0 + width, vdd), (t0 + width + rg, 0)]
    else:
        top = 0.5 * (width + rg)
        shape = [(t0, 0), (t0 + top, vdd * top / rg), (t0 + width + rg, 0)]
    stop = t0 + width + rg + SETTLE_AFTER
    gate_pwl = _pwl([(0, vdd), (ta, vdd), (ta + edge, 0), *shape])
    d_pwl = _pwl([(0, (1 - value) * vdd), (tb, (1 - value) * vdd), (tb + edge, value * vdd)])
    title = f"{subject.name} GATE pulse of {width * 1e12:.2f} ps writing {value}, {corner.name}"
    run(folder, _constraint_deck(subject, corner, roles, title, d_pwl, gate_pwl, load, stop), ["q.txt"])
    return _verdict(folder, roles, vdd, stop, 1 - value).written


# leakage: operating points with the stored state set by .nodeset

def leakage(subject: Subject, corner: Corner, roles: Roles, folder: Path) -> dict[str, float]:
    """Standing power (W) in each state of D, GATE and the stored Q."""
    found = {}
    for stored in (0, 1):
        states = [{roles.d: stored, roles.gate: 1}, {roles.d: 0, roles.gate: 0}, {roles.d: 1, roles.gate: 0}]
        nodeset = " ".join(f"v({n})={_level(v)}" for n, v in roles.levels(stored).items())
        sources = [*subject.powers, roles.d, roles.gate]
        lines = [*_header(subject, corner, f"{subject.name} leakage with {stored} stored, {corner.name}"),
                 f"V{roles.d} {roles.d} 0 0", f"V{roles.gate} {roles.gate} 0 0", f"C{roles.q} {roles.q} 0 1e-15",
                 f".nodeset {nodeset}", ".control"]
        for k, state in enumerate(states):
            lines += [f"alter V{p} dc={_num(corner.vdd * level)}" for p, level in state.items()]
            lines += ["op", f"echo begin {k}", f"print {' '.join(f'i(V{s})' for s in sources)}", f"echo end {k}",
                      f"echo q {k} $&v({roles.q})"]
        lines += [".endc", ".end", ""]
        log = run(folder / f"stored{stored}", "\n".join(lines), [])
        for k, state in enumerate(states):
            q = _q_level(log, k, corner.vdd, folder / f"stored{stored}")
            if q != stored:
                raise BlstashError(f"{folder}/stored{stored}: state {logic.when(state)} holds {q}, not {stored}")
            found[logic.when({**state, roles.q: stored})] = _leak_power(log, k, state, subject, corner.vdd)
    return found


def _q_level(log: str, k: int, vdd: float, where: Path) -> int | None:
    for line in log.splitlines():
        parts = line.split()
        if len(parts) == 3 and parts[:2] == ["q", str(k)]:
            try:
                v = float(parts[2])
            except ValueError:
                break
            return next((bit for bit in (0, 1) if abs(v - bit * vdd) <= RAIL * vdd), None)
    raise RunError(f"{where}: no level of Q printed for state {k}")


# one corner

def tasks(subject: Subject, corner: Corner, roles: Roles, grid: Grid, folder: Path, th: Thresholds):
    """(key, callable) for every table, bisection and the leakage of one latch at one
    corner, on the coarse grid of `grid`."""
    grid = coarse(grid)
    edge = _ramp(grid.slews[0], th)
    load0 = grid.loads[0]
    quiet_points = [p for p in grid.points() if p[1] == 0]
    found = [(("d_q",), lambda: sweep_settled(subject, corner, folder / "d_q", roles.d, {roles.gate: 1},
                                               {roles.q: 1}, roles.q, grid.points(), th, QUIET_PACE))]
    for value in (0, 1):
        found.append((("gate_q", value), lambda value=value: toggle_settled(
            subject, corner, roles, folder / f"gate_q{value}", roles.gate, 1 - value, value, value, None,
            grid.points(), th, edge)))
        found.append((("quiet", roles.d, value), lambda value=value: toggle_settled(
            subject, corner, roles, folder / f"d_quiet{value}", roles.d, value, 0, None, None,
            quiet_points, th, edge, pace=QUIET_PACE)))
        found.append((("quiet", roles.gate, value), lambda value=value: toggle_settled(
            subject, corner, roles, folder / f"gate_quiet{value}", roles.gate, value, value, None, None,
            quiet_points, th, edge, pace=QUIET_PACE)))
    for word, value in (("rise", 1), ("fall", 0)):
        for i, d_slew in enumerate(CONSTRAINT_SLEWS):
            for j, gate_slew in enumerate(CONSTRAINT_SLEWS):
                where = folder / f"capture_{word}_{i}{j}"
                what = f"{subject.name} D {word} against GATE falling at slews {i}, {j}, {corner.name}"

                def task(value=value, d_slew=d_slew, gate_slew=gate_slew, where=where, what=what):
                    count = iter(range(2 * BISECT_STEPS + 2))
                    low, high = capture_bracket(d_slew, gate_slew, th)
                    return window(lambda x: capture(subject, corner, roles, where / f"r{next(count)}", value, x,
                                                    d_slew, gate_slew, th, load0),
                                  low, high, BISECT_STEPS, what)
                found.append((("capture", word, i, j), task))
    for j, gate_slew in enumerate(CONSTRAINT_SLEWS):
        for value in (0, 1):
            where = folder / f"pulse{value}_{j}"
            what = f"{subject.name} GATE pulse writing {value} at slew {j}, {corner.name}"

            def task(value=value, gate_slew=gate_slew, where=where, what=what):
                count = iter(range(BISECT_STEPS + 2))
                top = PULSE_TOP + 0.5 * _ramp(gate_slew, th)
                return bisect(lambda x: pulse(subject, corner, roles, where / f"r{next(count)}", value, x,
                                              gate_slew, th, load0),
                              0.0, top, BISECT_STEPS, what)
            found.append((("pulse", value, j), task))
    found.append((("leakage",), lambda: leakage(subject, corner, roles, folder / "leakage")))
    return found


def _timing(fig: LatchFigures, related: str, out: str, sense: set, rises, falls) -> Timing:
    """rises, falls: the windows, one a table point, in which Q goes up and down."""
    grid, vdd2 = fig.grid, fig.corner.vdd ** 2
    shape = (len(grid.slews), len(grid.loads))
    timing = Timing(related, out, senses=set(sense))
    tables = {name: np.zeros(shape) for name in
              ("cell_rise", "rise_transition", "cell_fall", "fall_transition", "rise_power", "fall_power")}
    for word, windows in (("rise", rises), ("fall", falls)):
        for (i, j, _, load), window in zip(grid.points(), windows):
            out_rising, e = window[out]
            if out_rising != (word == "rise"):
                raise BlstashError(f"{fig.subject.name} {related}>{out}: Q moved the wrong way")
            tables[f"cell_{word}"][i, j] = e.delay
            tables[f"{word}_transition"][i, j] = e.slew
            tables[f"{word}_power"][i, j] = window["energy"] - (load * vdd2 if out_rising else 0.0)
    for name, table in tables.items():
        timing.tables[name] = [table]
    return timing


def assemble(subject: Subject, corner: Corner, roles: Roles, grid: Grid, results: dict) -> LatchFigures:
    fig = LatchFigures(subject, corner, coarse(grid), roles=roles)
    d_q = results[("d_q",)]
    fig.timings[(roles.d, roles.q)] = _timing(fig, roles.d, roles.q, {True},
                                              [e.rise for e in d_q], [e.fall for e in d_q])
    up, down = results[("gate_q", 1)], results[("gate_q", 0)]
    fig.timings[(roles.gate, roles.q)] = _timing(fig, roles.gate, roles.q, {True, False},
                                                 [e.rise for e in up], [e.rise for e in down])
    # pin charge at the first table point, every state
    charges = {pin: {"rise": [], "fall": []} for pin in (roles.d, roles.gate)}
    for pin, first in ((roles.d, d_q[0]), (roles.gate, up[0]), (roles.gate, down[0])):
        charges[pin]["rise"].append(first.rise["charge"])
        charges[pin]["fall"].append(first.fall["charge"])
    for value in (0, 1):
        for pin, side in ((roles.d, {roles.gate: 0, roles.q: value}), (roles.gate, {roles.d: value, roles.q: value})):
            runs = results[("quiet", pin, value)]
            fig.quiet[(pin, logic.when(side))] = {"rise": [e.rise["energy"] for e in runs],
                                                  "fall": [e.fall["energy"] for e in runs]}
            charges[pin]["rise"].append(runs[0].rise["charge"])
            charges[pin]["fall"].append(runs[0].fall["charge"])
    fig.charges = charges
    # setup is the least lead of D's edge that writes, hold the least lag that keeps
    n = len(CONSTRAINT_SLEWS)
    for word in ("rise", "fall"):
        found = [[results[("capture", word, i, j)] for j in range(n)] for i in range(n)]
        fig.setup[word] = np.array([[writes for (writes, _), _ in row] for row in found])
        fig.hold[word] = np.array([[-keeps for _, (keeps, _) in row] for row in found])
    fig.pulse = np.array([max(results[("pulse", value, j)][0] for value in (0, 1)) for j in range(n)])
    fig.leakage = results[("leakage",)]
    return fig


def specify(cell, roles: Roles) -> list[str]:
    """Specify lines from a latch's Liberty group: delays at SPECIFY_POINT, setup and hold
    at the fastest slews, the greater of D's two edges, and the least GATE pulse."""
    from .characterise import SPECIFY_POINT
    i, j = SPECIFY_POINT
    q = cell.one("pin", roles.q)
    delay = {}
    for timing in q.all("timing"):
        delay[timing.attrs.get("related_pin")] = (timing.one("cell_rise").table()[i, j],
                                                  timing.one("cell_fall").table()[i, j])
    limits = {}
    for timing in cell.one("pin", roles.d).all("timing"):
        kind = timing.attrs.get("timing_type")
        limits[kind] = max(timing.one(f"{edge}_constraint").table()[0, 0] for edge in ("rise", "fall"))
    for timing in cell.one("pin", roles.gate).all("timing"):
        limits[timing.attrs.get("timing_type")] = timing.one("rise_constraint").table().ravel()[0]
    missing = [k for k in ("setup_falling", "hold_falling", "min_pulse_width") if k not in limits]
    missing += [p for p in (roles.d, roles.gate) if p not in delay]
    if missing:
        raise BlstashError(f"{cell.name}: the Liberty lacks {', '.join(missing)}")
    (dr, df), (gr, gf) = delay[roles.d], delay[roles.gate]
    return [f"    ({roles.d} => {roles.q}) = ({dr:.3f}, {df:.3f});",
            f"    (posedge {roles.gate} => ({roles.q} : {roles.d})) = ({gr:.3f}, {gf:.3f});",
            f"    $setuphold(negedge {roles.gate}, {roles.d}, {limits['setup_falling']:.3f}, "
            f"{limits['hold_falling']:.3f});",
            f"    $width(posedge {roles.gate}, {limits['min_pulse_width']:.3f});"]
