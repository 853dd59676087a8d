from __future__ import annotations

import math
from pathlib import Path

import numpy as np
import pytest

from blstash.char import cell, characterise, engine, liberty, spice
from blstash.char.engine import Grid, Subject
from blstash.char.measure import Thresholds
from blstash.errors import BlstashError

REPO = Path(__file__).resolve().parents[1]
LIMITS = REPO / "signoff" / "blstash.limits.toml"
NS, PF, PW = 1e-9, 1e-12, 1e-12
OHMS = 10e3


@pytest.fixture(scope="module")
def tt():
    return spice.pick(["tt"], LIMITS)[0]


@pytest.fixture(scope="module")
def kit_grid(tt):
    return characterise.kit_grid(tt)


def _resistor_cell(folder: Path, ohms: float) -> Subject:
    """A "cell" that is one resistor from A to Y: with the load on Y it is an RC step
    response, 50 % after ln 2 RC and 20-80 % in ln 4 RC."""
    path = folder / "made_rc.spice"
    path.write_text(f".subckt made_rc A Y VDD VSS\nR1 A Y {ohms:g}\n.ends\n")
    return Subject("made_rc", path, ("A",), ("Y",), {"Y": "A"}, ("VSS",), ("VDD",)).with_ports()


# sweep of a resistor

def test_resistor_cell_gives_the_rc_delay_and_slew(tt, kit_grid, tmp_path):
    slew, load = kit_grid.slews[0], kit_grid.loads[-1]
    rc = OHMS * load
    # the hand figures hold for a step; the input ramp must be far shorter than RC
    assert slew * Thresholds().ramp_per_slew() < rc / 50

    (edges,) = engine.sweep_settled(_resistor_cell(tmp_path, OHMS), tt, tmp_path / "run", "A", {}, {"Y": 1}, "Y",
                                    [(0, 0, slew, load)], Thresholds())

    for window, rising in ((edges.rise, True), (edges.fall, False)):
        out_rising, edge = window["Y"]
        assert out_rising is rising
        assert edge.delay == pytest.approx(math.log(2) * rc, rel=0.01)
        assert edge.slew == pytest.approx(math.log(4) * rc, rel=0.01)
    # the input charges the load through the resistor, and the supply gives nothing
    assert edges.rise["charge"] == pytest.approx(load * tt.vdd, rel=0.02)
    assert edges.fall["charge"] == pytest.approx(-load * tt.vdd, rel=0.02)
    assert edges.rise["energy"] == pytest.approx(0.0, abs=1e-18)


# sweep of an ideal switch inverter

SWITCHES = """.subckt made_inv A Y VDD VSS
.model made_up sw vt=-0.6 vh=0 ron=1k roff=1e12
.model made_down sw vt=0.6 vh=0 ron=1k roff=1e12
S1 VDD Y VSS A made_up
S2 Y VSS A VSS made_down
C1 Y VSS {inner:g}
.ends
"""


def test_switch_inverter_energy_is_the_inner_cv2(tt, kit_grid, tmp_path):
    inner, load = 10e-15, kit_grid.loads[1]
    path = tmp_path / "made_inv.spice"
    path.write_text(SWITCHES.format(inner=inner))
    subject = Subject("made_inv", path, ("A",), ("Y",), {"Y": "!A"}, ("VSS",), ("VDD",)).with_ports()

    (edges,) = engine.sweep_settled(subject, tt, tmp_path / "run", "A", {}, {"Y": -1}, "Y",
                                    [(0, 0, kit_grid.slews[0], load)], Thresholds())

    # the supply charges inner and load on the output's rise (the input's fall), and
    # gives nothing on its fall; Liberty's rise_power takes the load's share off
    cv2 = tt.vdd ** 2
    assert edges.fall["energy"] == pytest.approx((inner + load) * cv2, rel=0.02)
    assert edges.rise["energy"] == pytest.approx(0.0, abs=0.01 * inner * cv2)
    grid = Grid((kit_grid.slews[0],), (load,))
    fig = cell.assemble(subject, tt, grid, {("arc", "A", "Y", (), False): [edges], ("leakage",): {}})
    timing = fig.timings["A", "Y"]
    assert timing.worst("rise_power")[0, 0] == pytest.approx(inner * cv2, rel=0.05)
    assert timing.worst("fall_power")[0, 0] == pytest.approx(0.0, abs=0.01 * inner * cv2)


def test_unsettled_cell_fails_after_every_retry(tt, kit_grid, tmp_path, monkeypatch):
    stretches = []
    sweep = engine.sweep

    def counted(*args, stretch=0, **kw):
        stretches.append(stretch)
        return sweep(*args, stretch=stretch, **kw)

    monkeypatch.setattr(engine, "sweep", counted)
    # 1 Gohm into the kit's largest load is an RC of a fraction of a second
    subject = _resistor_cell(tmp_path, 1e9)
    with pytest.raises(BlstashError, match="did not settle") as error:
        engine.sweep_settled(subject, tt, tmp_path / "run", "A", {}, {"Y": 1}, "Y",
                             [(0, 0, kit_grid.slews[0], kit_grid.loads[-1])], Thresholds())
    assert not isinstance(error.value, engine.NotSettled)
    assert stretches == list(range(engine.RETRIES + 1))


def test_unsettled_cell_by_keywords_fails_after_every_retry(tt, tmp_path, monkeypatch):
    def never(*args, **kw):
        raise engine.NotSettled("made up")

    monkeypatch.setattr(engine, "sweep", never)
    with pytest.raises(BlstashError, match="did not settle"):
        engine.sweep_settled(subject=_resistor_cell(tmp_path, OHMS), corner=tt, folder=tmp_path / "run",
                             moving="A", side={}, outputs={"Y": 1}, loaded="Y",
                             points=[(0, 0, 20e-12, 1e-15)], th=Thresholds())


# leakage of resistors

LEAKY = """\
.subckt made_leaky A Y VDD VSS
R1 VDD VSS 1meg
R2 A VSS 2meg
R3 Y VSS 1meg
.ends
"""


def test_leakage_of_resistors_in_each_state(tt, tmp_path):
    path = tmp_path / "made_leaky.spice"
    path.write_text(LEAKY)
    subject = Subject("made_leaky", path, ("A",), ("Y",), {"Y": "A"}, ("VSS",), ("VDD",)).with_ports()

    power = engine.leakage(subject, tt, tmp_path / "leakage")
    assert power == pytest.approx({"!A": tt.vdd ** 2 / 1e6, "A": tt.vdd ** 2 / 1e6 + tt.vdd ** 2 / 2e6}, rel=1e-5)


# a whole cell into Liberty and back

def test_characterise_a_resistor_into_liberty(tt, kit_grid, tmp_path):
    grid = Grid(kit_grid.slews[:2], kit_grid.loads[-2:])
    subject = _resistor_cell(tmp_path, OHMS)

    figures, seconds = characterise.characterise([subject], [tt], grid, tmp_path / "runs", 2, Thresholds())
    fig = figures["made_rc", "tt"]
    assert len(seconds["made_rc", "tt"]) == 2          # one table, one leakage run
    timing = fig.timings["A", "Y"]
    assert timing.sense == "positive_unate"

    # rows are slews and columns loads: the delay follows the load only
    rc = OHMS * np.array(grid.loads)
    for i in range(len(grid.slews)):
        for name in ("cell_rise", "cell_fall"):
            assert timing.worst(name)[i] == pytest.approx(math.log(2) * rc, rel=0.01)
        for name in ("rise_transition", "fall_transition"):
            assert timing.worst(name)[i] == pytest.approx(math.log(4) * rc, rel=0.01)
    assert fig.capacitance("A")["both"] == pytest.approx(grid.loads[0], rel=0.02)
    assert fig.leakage == pytest.approx({"!A": 0.0, "A": 0.0}, abs=1e-15)

    extra = liberty.Extra(area=1.0, pg_types={"VDD": "primary_power", "VSS": "primary_ground"},
                          related_power="VDD", related_ground="VSS")
    lib = liberty.parse(liberty.library("made_tt", tt, [(fig, extra)], characterise.GENERATOR))
    cell = lib.one("cell", "made_rc")
    group = cell.one("pin", "Y").one("timing")
    assert group.attrs["related_pin"] == "A"
    assert group.attrs["timing_sense"] == "positive_unate"
    for name in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
        assert group.one(name).table() * NS == pytest.approx(timing.worst(name), rel=1e-5)
    assert float(cell.one("pin", "A").attrs["capacitance"]) * PF == pytest.approx(fig.capacitance("A")["both"], rel=1e-5)
