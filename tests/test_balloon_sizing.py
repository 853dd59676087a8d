from __future__ import annotations

import importlib.util
import json
import sys
from pathlib import Path

import numpy as np
import pytest

from blstash import balloon as bl
from blstash.char import spice

ROOT = Path(__file__).resolve().parents[1]
_spec = importlib.util.spec_from_file_location("balloon_sizing", ROOT / "tools" / "balloon_sizing.py")
sizing = importlib.util.module_from_spec(_spec)
sys.modules["balloon_sizing"] = sizing
_spec.loader.exec_module(sizing)

Point = sizing.Point
NARROW = Point(300, 420, 420, 420)
MIDDLE = Point(420, 640, 420, 420)
WIDE = Point(560, 840, 640, 640)
# made-up figures for the rules, not the kit's
KIT = {"least_fc": 5.0}


def figures(b=True, c=5.0, d=1.0, a=None) -> dict:
    return {"b": {"complete": b}, "c": {"least_fc": c}, "d": {"excess_na": d}, "a": a or {}}


def passed() -> dict:
    return {corner: {"recovered": 622, "states": 622} for corner in ("tt", "ss")}


def missed_at_tt() -> dict:
    return {"tt": {"recovered": 621, "states": 622}}


# the choice

def test_widths_rise_along_the_grid():
    assert NARROW.total < MIDDLE.total < WIDE.total
    assert sizing.by_width([WIDE, NARROW, MIDDLE]) == [NARROW, MIDDLE, WIDE]


def test_equal_totals_go_to_the_narrower_ces_in_either_order():
    # 20 nm off the NMOS of every CE device is 104 nm more on each TG device
    tie = Point(300, 400, 420, 420)
    wider_tg = Point(280, 400, 524, 524)
    assert tie.total == wider_tg.total
    assert sizing.by_width([tie, wider_tg]) == sizing.by_width([wider_tg, tie]) == [wider_tg, tie]
    figs = {tie: figures(), wider_tg: figures()}
    for order in ([tie, wider_tg], [wider_tg, tie]):
        assert sizing.next_a(order, figs, KIT) == wider_tg


def test_criteria_just_past_each_limit():
    assert sizing.meets_c({"least_fc": 5.0}, KIT)
    assert not sizing.meets_c({"least_fc": 4.999}, KIT)
    assert sizing.meets_d({"excess_na": sizing.FLOAT_LIMIT * 1e9 - 0.001})
    assert not sizing.meets_d({"excess_na": sizing.FLOAT_LIMIT * 1e9})
    assert not sizing.meets_b({"complete": False})


def test_a_tie_within_the_engines_tolerance_is_settled_by_the_finer_search():
    top = KIT["least_fc"]
    assert sizing.tied(top, top) and sizing.tied(top * 1.0099, top) and sizing.tied(top, top * 1.0099)
    assert not sizing.tied(top * 1.0101, top) and not sizing.tied(top, top * 1.0101)
    kit = {**KIT, "refined": {"least_fc": 4.99}}
    assert sizing.meets_c({"least_fc": 5.0, "refined": {"least_fc": 4.99}}, kit)
    assert not sizing.meets_c({"least_fc": 5.0, "refined": {"least_fc": 4.985}}, kit)
    assert sizing.meets_c({"least_fc": 5.0, "refined": {"least_fc": 4.995}}, kit)


def test_only_figures_that_tie_are_searched_again(monkeypatch, tmp_path):
    searched = []

    def refine(subject, corner, net, d, fc, folder):
        searched.append((net, d))
        return fc - 0.02

    monkeypatch.setattr(sizing, "refine", refine)
    c = {"charges": {"N2_d0": 5.06, "N3_d0": 5.04, "N1_d1": 5.0, "N4_d1": 5.2}}
    found = sizing.refine_ties(None, None, c, KIT["least_fc"], tmp_path, 1)
    assert sorted(searched) == [("N1", 1), ("N3", 0)]
    assert (found["node"], found["d"], found["least_fc"]) == ("N1", 1, 4.98)


def test_a_status():
    assert sizing.a_status({}) == "open"
    assert sizing.a_status(missed_at_tt()) == "missed"
    assert sizing.a_status({"tt": {"recovered": 622, "states": 622}}) == "open"
    assert sizing.a_status({**passed(), "ss": {"recovered": 0, "states": 622}}) == "missed"
    assert sizing.a_status(passed()) == "passed"


@pytest.mark.parametrize("order", [[NARROW, MIDDLE, WIDE], [WIDE, MIDDLE, NARROW]])
def test_a_runs_first_on_the_narrowest_point_that_meets_c(order):
    figs = {NARROW: figures(c=4.0), MIDDLE: figures(b=False, c=9.0), WIDE: figures(c=6.0)}
    assert sizing.candidates(order, figs, KIT) == [WIDE, NARROW]
    assert sizing.next_a(order, figs, KIT) == WIDE
    figs[WIDE]["a"] = passed()
    assert sizing.next_a(order, figs, KIT) is None
    assert sizing.choose(order, figs, KIT) == WIDE
    assert sizing.a_cell(NARROW, "tt", figs, KIT, order) == "not run: a point that meets (c) passed"


@pytest.mark.parametrize("order", [[NARROW, MIDDLE, WIDE], [WIDE, MIDDLE, NARROW]])
def test_without_a_pass_among_the_points_that_meet_c_the_others_follow(order):
    figs = {NARROW: figures(c=4.0), MIDDLE: figures(c=9.0), WIDE: figures(c=6.0, a=missed_at_tt())}
    assert sizing.next_a(order, figs, KIT) == MIDDLE
    figs[MIDDLE]["a"] = {"tt": {"recovered": 622, "states": 622}, "ss": {"recovered": 620, "states": 622}}
    assert sizing.next_a(order, figs, KIT) == NARROW
    assert sizing.choose(order, figs, KIT) is None
    figs[NARROW]["a"] = passed()
    assert sizing.next_a(order, figs, KIT) is None
    assert sizing.choose(order, figs, KIT) == NARROW


@pytest.mark.parametrize("order", [[NARROW, MIDDLE, WIDE], [WIDE, MIDDLE, NARROW]])
def test_a_point_that_misses_at_tt_hands_on_to_the_next(order):
    figs = {NARROW: figures(a=missed_at_tt()), MIDDLE: figures(d=7.0), WIDE: figures()}
    assert sizing.next_a(order, figs, KIT) == WIDE
    assert sizing.choose(order, figs, KIT) is None
    figs[WIDE]["a"] = passed()
    assert sizing.next_a(order, figs, KIT) is None
    assert sizing.choose(order, figs, KIT) == WIDE
    assert sizing.a_cell(NARROW, "ss", figs, KIT, order) == "not run: missed at tt"
    assert sizing.a_cell(MIDDLE, "tt", figs, KIT, order) == "not run: misses (d)"


def test_no_point_meets_c_chooses_the_narrowest_that_passes_a():
    order = [NARROW, MIDDLE, WIDE]
    figs = {NARROW: figures(c=1.0, a=passed()), MIDDLE: figures(c=2.0), WIDE: figures(c=3.0)}
    assert sizing.next_a(order, figs, KIT) is None
    assert sizing.choose(order, figs, KIT) == NARROW
    assert sizing.a_cell(WIDE, "tt", figs, KIT, order) == "not run: a narrower candidate passed"


def test_no_candidate_chooses_nothing():
    order = [NARROW, WIDE]
    figs = {NARROW: figures(b=False), WIDE: figures(d=9.0)}
    assert sizing.next_a(order, figs, KIT) is None
    assert sizing.choose(order, figs, KIT) is None


# checkpoints

def test_checkpoint_round_trip(tmp_path):
    path = tmp_path / "p_d.json"
    data = {"excess_na": 0.5, "largest_na": 1.0, "states": {}}
    sizing.save(path, "d", NARROW.key, data)
    assert sizing.load(path, "d", NARROW.key)["excess_na"] == 0.5


def test_missing_checkpoint_fails(tmp_path):
    with pytest.raises(sizing.SizingError, match="no such checkpoint"):
        sizing.load(tmp_path / "none.json", "d", NARROW.key)


@pytest.mark.parametrize("text", ["{\"kind\": \"d\", \"point\": ", "[1, 2]",
                                  json.dumps({"kind": "d", "point": "ce300x420_tg420x420", "excess_na": 1.0}),
                                  json.dumps({"kind": "d", "point": "ce420x640_tg420x420", "excess_na": 1.0,
                                              "largest_na": 1.0, "states": {}})])
def test_garbled_checkpoint_fails_and_is_not_measured_over(tmp_path, text):
    path = tmp_path / "p_d.json"
    path.write_text(text)

    def measure():
        raise AssertionError("measured over a checkpoint that is there")
    with pytest.raises(sizing.SizingError):
        sizing.cached(path, "d", NARROW.key, measure)
    assert path.read_text() == text


def test_figures_that_lack_a_field_are_not_kept(tmp_path):
    with pytest.raises(sizing.SizingError, match="largest_na"):
        sizing.save(tmp_path / "p_d.json", "d", NARROW.key, {"excess_na": 1.0, "states": {}})
    assert not (tmp_path / "p_d.json").exists()


# the floating-D arithmetic

def test_float_excess_of_a_hump():
    vdd = 0.2
    d = np.array([0.0, 0.05, 0.1, 0.15, 0.2])
    current = np.array([2.0, 3.0, 7.5, 4.0, 1.5]) * 1e-9
    excess, largest = sizing.float_excess(d, current, vdd)
    assert excess == pytest.approx(6e-9) and largest == pytest.approx(7.5e-9)
    excess, largest = sizing.float_excess(d, current[::-1], vdd)
    assert excess == pytest.approx(6e-9) and largest == pytest.approx(7.5e-9)


def test_float_excess_at_an_end_is_the_ends_difference():
    d = np.array([0.0, 0.05, 0.08])
    excess, largest = sizing.float_excess(d, np.array([3.0, 2.0, 1.0]), 0.08)
    assert (excess, largest) == (2.0, 3.0)


@pytest.mark.parametrize("d", [[0.0, 0.05, 0.1], [0.01, 0.05, 0.12], [0.0, 0.06, 0.12], [0.0, 0.1, 0.05, 0.12]])
def test_a_sweep_that_misses_an_end_or_a_step_fails(d):
    with pytest.raises(sizing.SizingError):
        sizing.float_excess(np.array(d), np.ones(len(d)), 0.12)


def test_float_sweep_reaches_vdd_at_each_corner():
    for corner in spice.pick(["tt", "ss"]):
        top, end = sizing.float_points(corner.vdd)
        last = end if end is not None else top
        assert last == pytest.approx(corner.vdd)
        assert 0 <= corner.vdd - top < sizing.FLOAT_STEP


def test_read_sweep_refuses_other_columns(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text(" time v(a)\n 0 1\n")
    with pytest.raises(sizing.SizingError, match="columns"):
        sizing.read_sweep(path, ["v(a)"])
    path.write_text(" v-sweep v(a)\n 0 x\n")
    with pytest.raises(sizing.SizingError):
        sizing.read_sweep(path, ["v(a)"])


def test_float_bench_holds_its_state(tmp_path):
    ss = spice.pick(["ss"])[0]
    path = sizing.netlist_file(tmp_path, NARROW, sizing.FLOAT_RECOVER)
    found = sizing.measure_float(NARROW, path, ss, tmp_path / "float")
    for state in found["states"].values():
        assert 0 < state["excess_na"] <= state["largest_na"]
        assert state["largest_na"] >= max(state["at_0_na"], state["at_vdd_na"])


# the write bench

def test_write_deck_starts_from_the_other_state(tmp_path):
    ss = spice.pick(["ss"])[0]
    path = sizing.netlist_file(tmp_path, NARROW, sizing.RECOVER)
    deck = sizing.write_deck(path, ss, 1, "a write")
    assert deck.splitlines()[0] == "* blstash sizing: a write"
    old = bl.balloon(sizing.RECOVER).stored(0)
    ic = next(line for line in deck.splitlines() if line.startswith(".ic "))
    for k, value in old.items():
        assert f"v(xdut.n{k})={{{'vdd' if value else '0'}}}" in ic.split()


def test_crossing_in_both_senses():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    assert sizing.crossing(t, np.array([0.0, 0.0, 1.0, 1.0]), 0.5, 0.5, rising=True) == pytest.approx(1.5)
    assert sizing.crossing(t, np.array([1.0, 1.0, 0.0, 0.0]), 0.25, 0.5, rising=False) == pytest.approx(1.75)
    assert sizing.crossing(t, np.array([1.0, 1.0, 0.8, 0.8]), 0.5, 0.5, rising=False) is None


def test_doc_without_its_markers_fails(tmp_path):
    doc = tmp_path / "sizing.md"
    doc.write_text("# Balloon sizing\n")
    with pytest.raises(sizing.SizingError, match="marker"):
        sizing.write_doc(doc, ["x"])
    doc.write_text(f"# Balloon sizing\n\n{sizing.DOC_START}\nold\n{sizing.DOC_END}\n\nafter\n")
    sizing.write_doc(doc, [sizing.DOC_START, "new", sizing.DOC_END])
    assert doc.read_text() == f"# Balloon sizing\n\n{sizing.DOC_START}\nnew\n{sizing.DOC_END}\n\nafter\n"


def test_fight_time_against_ngspice_measure(tmp_path):
    # the chosen point at ss, a write of 1 over 0: the tool's N11 crossing against ngspice's own
    ss = spice.pick(["ss"])[0]
    path = sizing.netlist_file(tmp_path, MIDDLE, sizing.RECOVER)
    rise, _ = sizing.write_times()
    deck = sizing.write_deck(path, ss, 1, "a write of 1 with a measure")
    node = sizing.probe(sizing.FIGHT_NODE)
    deck = deck.replace(".endc", f"meas tran tfight when {node}={ss.vdd / 2:g} rise=1 from={rise:g}\n.endc")
    log = spice.run(tmp_path / "write", deck, ["w.txt"])
    w = sizing.read_wrdata(tmp_path / "write" / "w.txt", sizing.write_waves())
    found = sizing.judge_write(w, 1, ss.vdd, "write")

    measured = [float(line.split("=")[1].split()[0]) for line in log.splitlines() if line.startswith("tfight")]
    assert len(measured) == 1, log[-2000:]
    assert found["complete"]
    assert found["fight_ps"] == pytest.approx((measured[0] - rise) * 1e12, abs=1.0)
