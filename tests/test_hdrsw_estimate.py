from __future__ import annotations

import math
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from blstash.char import liberty, spice, switch

REPO = Path(__file__).resolve().parents[1]
LIMITS = REPO / "signoff" / "blstash.limits.toml"
CELL = "bl_hdrsw_x2"
LOAD_F = 10e-12          # the bench's cload
WAKE_SHARE = 0.95
# the bench's SLEEP ramp lasts 100 ps rail to rail, which is a 60 ps slew from 20 to 80%,
# and SLEEP_ACK carries 3 fF
ACK_SLEW_NS, ACK_LOAD_PF = 0.06, 0.003

# the signoff configuration's part that extraction reads, for this cell alone
CONFIG = """\
include = "limits.toml"

[library]
cells = ["bl_hdrsw_x2"]
layout = "build/gds/{cell}.gds"
schematic = "build/spice/{cell}.spice"
lef = ["build/lef/{cell}.lef", "build/lef/bl_site.lef"]
joined = ["VSS"]
bias = {VDDR = "vdd", VDDV = "vdd"}

[[cell]]
name = "bl_hdrsw_x2"
parasitics = "rc"
"""


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """The cell built and extracted with wire resistance in a folder of its own, then the
    bench and the estimate from one device at every corner."""
    root = tmp_path_factory.mktemp("hdrsw")
    blstash = Path(sys.executable).parent / "blstash"
    subprocess.run([str(blstash), "build", CELL, "--out", str(root / "build")], check=True,
                   capture_output=True, timeout=120)
    limits = LIMITS.read_text()
    # only the corners: the rows name benches that this folder lacks
    (root / "limits.toml").write_text(limits[:limits.index("[[spec]]")])
    (root / "config.toml").write_text(CONFIG)
    done = subprocess.run(["signoff", "extract", "config.toml", CELL], cwd=root, capture_output=True,
                          text=True, timeout=300, env={**os.environ, "OMP_NUM_THREADS": "1"})
    assert done.returncode == 0, done.stdout + done.stderr
    netlist = root / "build" / "extracted" / f"{CELL}.spice"

    def one(corner):
        folder = root / corner.name
        return corner.name, (switch.estimate(netlist, corner, folder / "device"),
                             switch.bench(REPO / "benches" / "hdrsw_x2.sp", netlist, corner, folder / "bench"))

    with ThreadPoolExecutor(2) as pool:
        return dict(pool.map(one, spice.pick(None, LIMITS)))


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_on_resistance_matches_the_estimate(runs, corner):
    estimate, bench = runs[corner]
    assert bench["ron_ohm"] == pytest.approx(estimate["ron_ohm"], rel=0.05)
    # the wires are a small part, never the larger
    assert 0 < estimate["wires_ohm"] < estimate["channel_ohm"] / 4


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_off_current_matches_the_estimate(runs, corner):
    estimate, bench = runs[corner]
    assert bench["ioff_na"] == pytest.approx(estimate["ioff_na"], rel=0.1)


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_wake_peak_under_the_on_current(runs, corner):
    # the peak comes while VDDV is still low; the straps' drop and the gate's ramp keep it
    # a little under the one-device current times the width
    estimate, bench = runs[corner]
    assert 0.8 * estimate["ion_ma"] < bench["wake_peak_ma"] <= estimate["ion_ma"]


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_wake_against_the_rc_estimate(runs, corner):
    # the switch starts in saturation, where it passes less than VDD / ron, and the buffers
    # add their delay, so the wake is longer than ron C ln 20, but by less than twice
    _, bench = runs[corner]
    rc = bench["ron_ohm"] * LOAD_F * math.log(1 / (1 - WAKE_SHARE)) * 1e9
    assert rc < bench["wake_ns"] < 2 * rc


def test_slow_corner_is_slower(runs):
    assert runs["ss"][1]["ron_ohm"] > runs["tt"][1]["ron_ohm"]
    assert runs["ss"][1]["wake_ns"] > runs["tt"][1]["wake_ns"]
    assert runs["ss"][1]["ioff_na"] > runs["tt"][1]["ioff_na"]


def _bilinear(table: liberty.Group, x: float, y: float) -> float:
    xs, ys, values = table.index("index_1"), table.index("index_2"), table.table()
    i = min(max(int(np.searchsorted(xs, x)) - 1, 0), len(xs) - 2)
    j = min(max(int(np.searchsorted(ys, y)) - 1, 0), len(ys) - 2)
    u = (x - xs[i]) / (xs[i + 1] - xs[i])
    v = (y - ys[j]) / (ys[j + 1] - ys[j])
    return float((1 - u) * (1 - v) * values[i, j] + u * (1 - v) * values[i + 1, j]
                 + (1 - u) * v * values[i, j + 1] + u * v * values[i + 1, j + 1])


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_sleep_to_ack_delays_match_the_liberty(runs, corner):
    # the characteriser's tables are a second simulation of the same arc
    _, group = liberty.read_cell(REPO / "lib" / f"blstash_{corner}.lib", CELL)
    timing = group.one("pin", "SLEEP_ACK").one("timing")
    _, bench = runs[corner]
    for edge in ("fall", "rise"):
        table = _bilinear(timing.one(f"cell_{edge}"), ACK_SLEW_NS, ACK_LOAD_PF) * 1e3
        assert bench[f"sleep_ack_{edge}_ps"] == pytest.approx(table, rel=0.05), edge
