"""What the floating-input benches' tests share (benches/rlat_r2_float.sp and
benches/rdff_r4_float.sp): their printed figures, the deck with signoff's part in front,
the sweep's points and waves, and the made-up loads of their stand-ins."""
from __future__ import annotations

import math
from pathlib import Path

from blstash.char import spice

NAMES = ("excess_na", "vddr_max_na", "excess_0_na", "excess_1_na", "vddr_max_0_na", "vddr_max_1_na",
         "held_states")
STEP = 0.05
# the decks' own addition to excess_na for each state not held
LOST_NA = 1e6


def figures(log: str, where: str) -> dict[str, float]:
    return spice.printed(log, NAMES, where)


def deck(path: Path, header: list[str], waves: str = "") -> str:
    """The bench with signoff's part in front of its body, and a wrdata of waves after its
    own figures."""
    title, *body = path.read_text().splitlines()
    end = body.index(".endc")
    extra = []
    if waves:
        extra = ["set wr_singlescale", "set wr_vecnames", "option numdgt=12", f"wrdata sweep.txt {waves}"]
    return "\n".join([title, *header, *body[:end], *extra, *body[end:]]) + "\n"


def run(folder: Path, text: str, outputs: tuple[str, ...] = ()) -> tuple[str, dict[str, float]]:
    log = spice.run(folder, text, list(outputs))
    return log, figures(log, str(folder / "run.out"))


def read_waves(path: Path) -> dict[str, list[float]]:
    head, *rows = path.read_text().splitlines()
    columns = list(zip(*[[float(x) for x in row.split()] for row in rows]))
    return {name.lower(): list(column) for name, column in zip(head.split(), columns)}


def sweep_points(vdd: float) -> list[float]:
    """0 to VDD in 0.05 V steps, VDD itself the last point."""
    points = [k * STEP for k in range(math.floor(vdd / STEP + 1e-9) + 1)]
    return points if points[-1] > vdd - 1e-9 else points + [vdd]


def expected(loads, vdd: float) -> dict[str, float]:
    """The figures of a stand-in whose states draw a + b x + a bump of p at x = 0.5 V, in nA,
    x the swept input."""
    found = {}
    for state, (a, b, p) in enumerate(loads):
        current = [a + b * x + p * max(0.0, 1 - abs(x - 0.5) / 0.05) for x in sweep_points(vdd)]
        found[f"vddr_max_{state}_na"] = max(current)
        found[f"excess_{state}_na"] = max(current) - min(current[0], current[-1])
    found["excess_na"] = max(found["excess_0_na"], found["excess_1_na"])
    found["vddr_max_na"] = max(found["vddr_max_0_na"], found["vddr_max_1_na"])
    return found


LOADS = {
    # one state rises to its end at VDD, the other falls to it and peaks at the bump
    "bump_in_state1": ((1.0, 0.5, 0.0), (2.0, -1.0, 3.0)),
    "bump_in_state0": ((2.0, -1.0, 3.0), (1.0, 0.5, 0.0)),
    # the state with the larger current has the smaller excess
    "flat_high_state0": ((10.0, 0.0, 0.0), (1.0, 0.0, 2.0)),
    "flat_high_state1": ((1.0, 0.0, 2.0), (10.0, 0.0, 0.0)),
}
