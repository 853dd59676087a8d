from __future__ import annotations

import math
from pathlib import Path

import numpy as np
import pytest

from blstash.char import engine, measure
from blstash.char.measure import MeasureError, Thresholds

RC = 1e-9
LOW, HIGH = 0.2, 1.4          # made-up rails, the lower one off zero
RISE = (0.0, 10 * RC)         # windows that end before the next input edge
FALL = (11 * RC, 20 * RC)


def _rc_pulse():
    """An input step up at RC and down at 11 RC, and the RC response to it, sampled every
    RC / 2000."""
    t = np.linspace(0.0, 20 * RC, 40001)
    up, down = RC, FALL[0]
    swing = HIGH - LOW
    vin = np.where((t >= up) & (t < down), HIGH, LOW)
    vout = np.full_like(t, LOW)
    rising = (t >= up) & (t < down)
    vout[rising] = LOW + swing * (1 - np.exp(-(t[rising] - up) / RC))
    top = LOW + swing * (1 - math.exp(-(down - up) / RC))
    falling = t >= down
    vout[falling] = LOW + (top - LOW) * np.exp(-(t[falling] - down) / RC)
    return t, vin, vout


# delay and slew of an RC step response

@pytest.mark.parametrize("th", [Thresholds(), Thresholds(0.3, 0.1, 0.9)])
def test_rc_step_delay_and_slew_on_both_edges(th):
    t, vin, vout = _rc_pulse()

    rise = measure.edge(t, vin, vout, LOW, HIGH, True, True, *RISE, th)
    fall = measure.edge(t, vin, vout, LOW, HIGH, False, False, *FALL, th)

    # the output rises to a share x of the swing after RC ln(1 / (1 - x)) and falls to it after RC ln(1 / x)
    assert rise.delay == pytest.approx(RC * math.log(1 / (1 - th.delay)), rel=0.01)
    assert fall.delay == pytest.approx(RC * math.log(1 / th.delay), rel=0.01)
    width = math.log((1 - th.slew_lower) / (1 - th.slew_upper))
    assert rise.slew == pytest.approx(RC * width, rel=0.01)
    assert fall.slew == pytest.approx(RC * width, rel=0.01)


def test_default_thresholds_give_ln2_and_ln4():
    t, vin, vout = _rc_pulse()

    for e in (measure.edge(t, vin, vout, LOW, HIGH, True, True, *RISE),
              measure.edge(t, vin, vout, LOW, HIGH, False, False, *FALL)):
        assert e.delay == pytest.approx(0.693 * RC, rel=0.01)
        assert e.slew == pytest.approx(1.386 * RC, rel=0.01)


@pytest.mark.parametrize("in_rising, out_rising, window", [
    (True, False, "rise"),        # output asked to fall while it rises
    (False, True, "rise"),        # input asked to fall while it rises
    (False, True, "fall"),
    (True, False, "fall"),
])
def test_wrong_direction_raises(in_rising, out_rising, window):
    t, vin, vout = _rc_pulse()
    start, stop = RISE if window == "rise" else FALL

    with pytest.raises(MeasureError, match="no (rise|fall) through"):
        measure.edge(t, vin, vout, LOW, HIGH, in_rising, out_rising, start, stop)


def test_crossing_takes_the_last_in_the_window():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 1.0, 0.0, 1.0, 0.0])

    assert measure.crossing(t, v, 0.5, True, 0.0, 4.0) == pytest.approx(2.5)
    assert measure.crossing(t, v, 0.5, True, 0.0, 1.0) == pytest.approx(0.5)
    assert measure.crossing(t, v, 0.5, False, 0.0, 4.0) == pytest.approx(3.5)


def test_crossing_of_mismatched_samples_raises():
    with pytest.raises(MeasureError, match="matching"):
        measure.crossing(np.array([0.0, 1.0, 2.0]), np.array([0.0, 1.0]), 0.5, True, 0.0, 2.0)


# charge

def test_charge_of_a_ramp_between_samples():
    t = np.linspace(0.0, 10e-9, 11)
    slope = 1e-3 / 1e-9          # A/s

    # the window ends fall between samples; a linear current is integrated exactly
    start, stop = 2.5e-9, 7.25e-9
    assert measure.charge(t, slope * t, start, stop) == pytest.approx(slope * (stop ** 2 - start ** 2) / 2, rel=1e-12)


def test_charge_of_an_empty_window_raises():
    t = np.linspace(0.0, 1e-9, 5)
    with pytest.raises(MeasureError, match="empty window"):
        measure.charge(t, np.ones_like(t), 0.5e-9, 0.5e-9)


# worst and largest

def test_worst_takes_the_greater_in_either_order():
    small = np.array([[1.0, 2.0], [3.0, 4.0]])
    large = small + 0.5

    assert np.array_equal(measure.worst([large, small]), large)
    assert np.array_equal(measure.worst([small, large]), large)


def test_worst_is_entrywise():
    first = np.array([1.0, 5.0, 2.0])
    second = np.array([4.0, 3.0, 2.5])

    assert np.array_equal(measure.worst([first, second]), [4.0, 5.0, 2.5])
    assert np.array_equal(measure.worst([second, first]), [4.0, 5.0, 2.5])


def test_largest_takes_the_greater_in_either_order():
    assert measure.largest({"A&ISO": 3e-12, "!A&ISO": 1e-12}) == ("A&ISO", 3e-12)
    assert measure.largest({"!A&ISO": 1e-12, "A&ISO": 3e-12}) == ("A&ISO", 3e-12)


def test_worst_and_largest_of_nothing_raise():
    with pytest.raises(MeasureError):
        measure.worst([])
    with pytest.raises(MeasureError):
        measure.largest({})


def test_worst_of_different_shapes_raises():
    with pytest.raises(MeasureError, match="different shapes"):
        measure.worst([np.zeros((2, 2)), np.zeros((2, 3))])


# settling tolerance

@pytest.mark.parametrize("target", [0.0, 1.2])
def test_settled_just_inside_and_just_past_the_tolerance(target):
    t = np.array([0.0, 1e-9])
    tolerance = engine.SETTLED * 1.2
    for sign in (1, -1):
        inside = np.full(2, target + sign * 0.99 * tolerance)
        past = np.full(2, target + sign * 1.01 * tolerance)
        assert measure.settled(t, inside, target, 1e-9, tolerance)
        assert not measure.settled(t, past, target, 1e-9, tolerance)


def test_point_whose_output_stops_short_of_its_rail_is_not_settled():
    vdd, t1, tstop = 1.2, 1e-9, 2e-9
    t = np.linspace(0, tstop, 2001)
    vin = np.interp(t, [0, 0.1e-9, 0.11e-9, t1, t1 + 0.01e-9], [0, 0, vdd, vdd, 0])
    # the output rises, then falls only to 1.5% of vdd by the end
    vout = np.interp(t, [0, 0.2e-9, 0.4e-9, t1, t1 + 0.3e-9, tstop], [0, 0, vdd, vdd, 0.015 * vdd, 0.015 * vdd])
    zero = np.zeros_like(t)
    w = {"time": t, "v(a)": vin, "v(y)": vout, "i(vvdd)": zero, "i(va)": zero}
    subject = engine.Subject("made", Path("made.spice"), ("A",), ("Y",), {"Y": "A"}, ("VSS",), ("VDD",))
    with pytest.raises(engine.NotSettled):
        engine._read_point(w, subject, "A", {"Y": 1}, vdd, (0.01e-9, 1e-15, t1, tstop, 1e-12), Thresholds())
    vout[-1] = vout[-2] = 0.005 * vdd
    engine._read_point(w, subject, "A", {"Y": 1}, vdd, (0.01e-9, 1e-15, t1, tstop, 1e-12), Thresholds())
