from __future__ import annotations

import math
import os
import re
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
def extracted(tmp_path_factory) -> Path:
    """The cell built and extracted with wire resistance in a folder of its own."""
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
    return root / "build" / "extracted" / f"{CELL}.spice"


@pytest.fixture(scope="module")
def runs(extracted, tmp_path_factory):
    """The bench and the estimate from one device at every corner."""
    root, netlist = tmp_path_factory.mktemp("runs"), extracted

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


# SLEEP to SLEEP_ACK with every piece of VSS held at the pin, as a row's follow-pins hold
# both rails, against the Liberty at three of its grid points: (slew, load) in ns and pF
TIED_POINTS = [(0.0966, 0.0234), (0.174, 0.039), (0.6408, 0.108)]
TIE_OHM = 0.5
TIED_DECK = """\
hdrsw_x2 rails at vss: SLEEP to SLEEP_ACK at slew {slew} ns and load {load} pf
* SLEEP is a straight ramp whose 20 to 80% time is the slew; VDDV is held at VDD
xdut sleep ack vddr vddr 0 bl_hdrsw_x2
vvddr vddr 0 {{vdd}}
vsleep sleep 0 pwl(0 0 1n 0 {rise_end}n {{vdd}} 5n {{vdd}} {fall_end}n 0)
cack ack 0 {load}p

.control
tran 2p 10n
let half = v(vddr)[0] / 2
let low = v(vddr)[0] * 0.2
let high = v(vddr)[0] * 0.8
meas tran rise_delay trig v(sleep) val=$&half rise=1 targ v(ack) val=$&half rise=1 > /dev/null
meas tran fall_delay trig v(sleep) val=$&half fall=1 targ v(ack) val=$&half fall=1 > /dev/null
meas tran rise_slew trig v(ack) val=$&low rise=1 targ v(ack) val=$&high rise=1 > /dev/null
meas tran fall_slew trig v(ack) val=$&high fall=1 targ v(ack) val=$&low fall=1 > /dev/null
let cell_rise_ps = rise_delay * 1e12
let cell_fall_ps = fall_delay * 1e12
let rise_transition_ps = rise_slew * 1e12
let fall_transition_ps = fall_slew * 1e12
print cell_rise_ps cell_fall_ps rise_transition_ps fall_transition_ps
.endc
.end
"""


def tie_vss(text: str) -> str:
    """The extracted subcircuit with a resistor of TIE_OHM from every other piece of VSS
    to the VSS pin."""
    pieces = sorted(set(re.findall(r"\bVSS__\w+", text)))
    if not pieces or text.count(".ends") != 1:
        raise ValueError("not one subcircuit with pieces of VSS")
    ties = "".join(f"Rtie{k} {piece} VSS {TIE_OHM}\n" for k, piece in enumerate(pieces))
    return text.replace(".ends", ties + ".ends")


def within_arcs(got: float, want: float) -> bool:
    """Within 5% or 2 ps, as signoff's arcs check holds a table entry (ps)."""
    return abs(got - want) <= max(0.05 * want, 2.0)


@pytest.mark.parametrize("got, want, ok", [
    (105.0, 100.0, True), (105.1, 100.0, False), (94.9, 100.0, False),
    (12.0, 10.0, True), (12.1, 10.0, False), (7.9, 10.0, False)])
def test_within_arcs_at_its_limits(got, want, ok):
    assert within_arcs(got, want) == ok


def test_tie_vss_joins_every_piece():
    text = ".subckt c A VSS\nR1 VSS__n1 VSS__t2 10\nM1 A A VSS__t2 VSS__n1 n\n.ends\n"
    tied = tie_vss(text)
    assert "Rtie0 VSS__n1 VSS 0.5\nRtie1 VSS__t2 VSS 0.5\n.ends" in tied


@pytest.mark.parametrize("text", [".subckt c A VSS\nR1 A VSS 1\n.ends\n", "R1 VSS__n1 VSS 1\n"])
def test_tie_vss_of_a_netlist_without_pieces_or_subcircuit_fails(text):
    with pytest.raises(ValueError):
        tie_vss(text)


@pytest.mark.parametrize("rails", ["at_vss", "alone"])
@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_sleep_ack_matches_the_liberty_with_both_rails_at_vss(extracted, corner, rails, tmp_path):
    # signoff's arcs check runs the netlist alone, where the upper rail reaches the pin
    # only through the cell; in a row both rails sit at VSS. The cell alone is the deck's
    # check against the characteriser.
    (corner_,) = spice.pick([corner], LIMITS)
    tied = tmp_path / f"{CELL}.spice"
    tied.write_text(tie_vss(extracted.read_text()) if rails == "at_vss" else extracted.read_text())
    _, group = liberty.read_cell(REPO / "lib" / f"blstash_{corner}.lib", CELL)
    timing = group.one("pin", "SLEEP_ACK").one("timing")
    misses = []
    for slew, load in TIED_POINTS:
        deck = tmp_path / f"tied_{slew}_{load}.sp"
        ramp = slew / 0.6
        deck.write_text(TIED_DECK.format(slew=slew, load=load, rise_end=f"{1 + ramp:.4f}",
                                         fall_end=f"{5 + ramp:.4f}"))
        figures = switch.bench(deck, tied, corner_, tmp_path / deck.stem)
        for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            table = timing.one(name)
            i = list(table.index("index_1")).index(slew)
            j = list(table.index("index_2")).index(load)
            want, got = table.table()[i, j] * 1e3, figures[f"{name}_ps"]
            if not within_arcs(got, want):
                misses.append(f"{name} at {slew} ns, {load} pF: {got:.1f} ps, Liberty {want:.1f} ps")
    assert not misses, "\n".join(misses)
