from __future__ import annotations

import importlib.util
import math
import os
import re
from pathlib import Path

import numpy as np
import pytest

from blstash import balloon as bl
from blstash import schematic
from blstash.cells import rlat
from blstash.char import spice
from blstash.cli import main
from blstash.errors import BlstashError
from blstash.oracle import lists
from blstash.upset import deck, engine, report
from blstash.upset import subject as su
from blstash.upset.deck import Strike
from blstash.upset.engine import RAIL_TOL, RESAMPLE, CheckFailed, Critical, Outcome, Run, Rung

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
CELL = "bl_rlat_r2_x1"
CORNER = spice.pick(["tt"], ROOT / spice.LIMITS)[0]
VDD = CORNER.vdd
PS = 1e-12

# waveforms sampled every 0.05 ps, finer than the engine's grid
TIME = np.linspace(0.0, deck.STOP, 40001)

_spec = importlib.util.spec_from_file_location("upset_lists", ROOT / "tools" / "upset_lists.py")
upset_lists = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(upset_lists)


def _subject() -> su.Subject:
    return su.Subject("hand_latch", Path("hand_latch.spice"), "given", ("D", "GATE", "Q", "VDDR", "VSS"),
                      nodes={"N1": True, "N2": False}, controls={"GATEB1": "N1"})


def _waves(subject: su.Subject, strike: Strike, d: int, charge_scale: float = 1.0) -> dict:
    """Every net at rest on its rail, Q at d, each source a triangle carrying the strike's charge."""
    w = {"time": TIME}
    for net in {*subject.nodes, *subject.controls, *strike.nets}:
        w[f"v({deck.probe(net)})"] = np.full(len(TIME), subject.expected(net, d) * VDD)
    w[f"v({subject.q.lower()})"] = np.full(len(TIME), d * VDD)
    pulse = np.interp(TIME, [deck.STRIKE, deck.STRIKE + 10 * PS, deck.STRIKE + 50 * PS], [0.0, 1.0, 0.0])
    for k in range(len(strike.nets)):
        w[f"i(vs{k})"] = pulse * strike.charge * charge_scale / np.trapezoid(pulse, TIME)
    assert set(w) == {"time", *deck.waves(subject, strike)}
    return w


def _window(start: float, stop: float) -> np.ndarray:
    return (TIME >= deck.STRIKE + start) & (TIME < deck.STRIKE + stop)


def _strike(*nets: str, d: int = 1) -> Strike:
    subject = _subject()
    return Strike(nets, engine.LADDER[0], tuple(subject.expected(n, d) for n in nets))


def _judge(w: dict, strike: Strike, d: int = 1) -> Run:
    return engine.judge(w, _subject(), strike, d, VDD, "hand")


def _run(charge: float, crossed: bool = True, recovered: bool = True, q_dev: float = 0.0) -> Run:
    return Run(charge, crossed, 10 * PS if crossed else None, 10 * PS if crossed else 0.0, recovered,
               100 * PS if recovered else None, q_dev, (charge,))


# judge, at rest before the strike

@pytest.mark.parametrize("net, d", [("N1", 1), ("N1", 0), ("N2", 1), ("N2", 0)])
@pytest.mark.parametrize("share, passes", [(0.99, True), (1.01, False)])
def test_node_off_its_rail_before_the_strike(net, d, share, passes):
    s = _strike("N1", d=d)
    w = _waves(_subject(), s, d)
    rail = _subject().expected(net, d)
    toward_middle = -1 if rail else 1
    w[f"v({deck.probe(net)})"][TIME <= deck.STRIKE + PS] += toward_middle * share * RAIL_TOL * VDD
    if passes:
        assert _judge(w, s, d).recovered
    else:
        with pytest.raises(CheckFailed, match=f"{net} at .* before the strike"):
            _judge(w, s, d)


def test_struck_control_net_off_its_rail_before_the_strike():
    s = _strike("GATEB1")
    w = _waves(_subject(), s, 1)
    w["v(xdut.gateb1)"][TIME <= deck.STRIKE + PS] -= 1.01 * RAIL_TOL * VDD
    with pytest.raises(CheckFailed, match="GATEB1 at .* before the strike"):
        _judge(w, s)


# judge, delivered charge

@pytest.mark.parametrize("scale, passes", [(1.0099, True), (0.9901, True), (1.0101, False), (0.9899, False)])
def test_delivered_charge_against_the_stated(scale, passes):
    s = _strike("N1", "N2")
    w = _waves(_subject(), s, 1)
    w["i(vs1)"] = w["i(vs1)"] * scale
    if passes:
        r = _judge(w, s)
        assert r.delivered[0] == pytest.approx(s.charge, rel=1e-9)
        assert r.delivered[1] == pytest.approx(s.charge * scale, rel=1e-9)
    else:
        with pytest.raises(CheckFailed, match="source 1 delivered"):
            _judge(w, s)


# judge, back on the rails at the end

@pytest.mark.parametrize("net", ["N1", "N2"])
@pytest.mark.parametrize("share, recovered", [(0.99, True), (1.01, False)])
def test_node_off_its_rail_at_the_end(net, share, recovered):
    s = _strike("N1")
    w = _waves(_subject(), s, 1)
    toward_middle = -1 if _subject().expected(net, 1) else 1
    w[f"v({deck.probe(net)})"][_window(1000 * PS, deck.RECOVER + PS)] += toward_middle * share * RAIL_TOL * VDD
    r = _judge(w, s)
    assert r.recovered is recovered
    assert r.recovery == (0.0 if recovered else None)


# judge, Q held

@pytest.mark.parametrize("share, held", [(0.99, True), (1.01, False)])
@pytest.mark.parametrize("q_required", [True, False])
def test_q_deviation_counts_only_when_required(share, held, q_required):
    s = _strike("N1")
    w = _waves(_subject(), s, 1)
    w["v(xdut.n1)"][_window(10 * PS, 60 * PS)] = 0.0
    w["v(q)"][_window(20 * PS, 30 * PS)] -= share * RAIL_TOL * VDD
    r = _judge(w, s)
    assert r.crossed and r.recovered
    assert r.q_dev == pytest.approx(share * RAIL_TOL * VDD)
    rung = Rung("crossing", r, True)
    assert Outcome(("N1",), 1, [rung], q_required=q_required).rung_passed(rung, VDD) is (held or not q_required)


# judge, listed nets wrong together

@pytest.mark.parametrize("n2_start, together", [(40 * PS, 20 * PS), (70 * PS, 0.0)])
def test_two_nets_wrong_together(n2_start, together):
    s = _strike("N1", "N2")
    w = _waves(_subject(), s, 1)
    w["v(xdut.n1)"][_window(10 * PS, 60 * PS)] = 0.0
    w["v(xdut.n2)"][_window(n2_start, n2_start + 50 * PS)] = VDD
    r = _judge(w, s)
    assert r.crossed is (together > 0)
    assert abs(r.together - together) <= RESAMPLE
    if together:
        assert abs(r.crossing - 40 * PS) <= RESAMPLE
    else:
        assert r.crossing is None
    assert r.recovered
    assert abs(r.recovery - (n2_start + 50 * PS)) <= RESAMPLE


@pytest.mark.parametrize("keep", [TIME <= 0.9 * deck.STOP, TIME >= deck.STRIKE + PS])
def test_waveform_not_spanning_the_run_fails(keep):
    s = _strike("N1")
    w = {name: v[keep] for name, v in _waves(_subject(), s, 1).items()}
    with pytest.raises(CheckFailed, match="the waveform spans"):
        _judge(w, s)


# search

class Threshold:
    """A latch that crosses at `charge` and above."""

    def __init__(self, charge: float):
        self.charge = charge
        self.calls = []

    def __call__(self, q: float, k: int) -> Run:
        self.calls.append((q, k))
        return _run(q, q >= self.charge)


def test_search_halves_then_bisects_geometrically():
    top = engine.QCRIT_TOP
    attempt = Threshold(0.07 * top)
    hi, lo, used = engine.search(attempt, _run(top), 0.0, 8)

    charges = [q for q, _ in attempt.calls]
    assert charges[:4] == pytest.approx([top / 2, top / 4, top / 8, top / 16])
    assert charges[4] == pytest.approx(math.sqrt(top / 16 * top / 8))
    upper, lower = top, 0.0
    for q in charges:
        assert q == pytest.approx(upper / 2 if lower == 0 else math.sqrt(lower * upper))
        upper, lower = (q, lower) if q >= attempt.charge else (upper, q)
    assert (hi.charge, lo) == pytest.approx((upper, lower))
    assert [k for _, k in attempt.calls] == list(range(used))


def test_search_starts_geometric_above_a_known_charge():
    attempt = Threshold(120e-15)
    engine.search(attempt, _run(engine.LADDER[1]), engine.LADDER[0], 1)
    assert attempt.calls == [(pytest.approx(math.sqrt(engine.LADDER[0] * engine.LADDER[1])), 0)]


@pytest.mark.parametrize("share", [0.51, 0.07, 0.0013])
@pytest.mark.parametrize("steps", [1, 5, 12])
def test_search_keeps_to_its_steps_and_a_crossing_hi(share, steps):
    attempt = Threshold(share * engine.QCRIT_TOP)
    hi, lo, used = engine.search(attempt, _run(engine.QCRIT_TOP), 0.0, steps)
    assert used == len(attempt.calls) == steps
    assert hi.crossed and hi.charge >= attempt.charge > lo


@pytest.mark.parametrize("share", [0.51, 0.07, 0.0013])
def test_search_stops_within_tol(share):
    tol = engine.QCRIT_TOL
    attempt = Threshold(share * engine.QCRIT_TOP)
    hi, lo, used = engine.search(attempt, _run(engine.QCRIT_TOP), 0.0, 100, tol)
    assert used == len(attempt.calls) < 100
    assert hi.crossed and hi.charge >= attempt.charge > lo > 0
    assert hi.charge <= lo * (1 + tol)
    # one run fewer leaves the bracket wider than tol
    before = Threshold(attempt.charge)
    hi1, lo1, _ = engine.search(before, _run(engine.QCRIT_TOP), 0.0, used - 1, tol)
    assert lo1 == 0 or hi1.charge > lo1 * (1 + tol)


# critical

def _fake_strike(threshold: float, calls: list):
    def strike(subject, corner, nets, d, d_hold, charge, folder, senses=None, tau=None, header=None):
        calls.append(charge)
        return _run(charge, charge >= threshold)
    return strike


def test_critical_fails_when_the_top_does_not_cross(monkeypatch, tmp_path):
    calls = []
    monkeypatch.setattr(engine, "strike", _fake_strike(1.01 * engine.QCRIT_TOP, calls))
    c = engine.critical(_subject(), CORNER, "N1", 1, tmp_path)
    assert c.charge is None and c.runs == 0
    assert "does not cross VDD/2" in c.failure
    assert calls == [engine.QCRIT_TOP]


@pytest.mark.parametrize("short", [0, 1])
def test_critical_needs_enough_steps_for_its_tol(monkeypatch, tmp_path, short):
    threshold = 0.0123 * engine.QCRIT_TOP
    _, _, needed = engine.search(Threshold(threshold), _run(engine.QCRIT_TOP), 0.0, 100, engine.QCRIT_TOL)
    calls = []
    monkeypatch.setattr(engine, "strike", _fake_strike(threshold, calls))
    monkeypatch.setattr(engine, "QCRIT_STEPS", needed - short)
    c = engine.critical(_subject(), CORNER, "N1", 1, tmp_path)
    assert len(calls) == 1 + needed - short
    if short:
        assert c.charge is None and "not within 1%" in c.failure
    else:
        assert c.failure is None and c.runs == 1 + needed
        assert c.lo < threshold <= c.charge <= c.lo * (1 + engine.QCRIT_TOL)


# least

@pytest.mark.parametrize("order", [1, -1])
def test_least_picks_the_least_charge(order):
    found = [Critical("N3", 0, 9e-15, 8.95e-15, 12), Critical("N2", 1, 7e-15, 6.95e-15, 12)][::order]
    low = engine.least(found)
    assert (low.net, low.d, low.charge) == ("N2", 1, 7e-15)


def test_least_fails_on_a_failed_search():
    found = [Critical("N3", 0, 9e-15, 8.95e-15, 12), Critical("N2", 1, None, 0.0, 0, "search failed here")]
    with pytest.raises(CheckFailed, match="search failed here"):
        engine.least(found)
    with pytest.raises(CheckFailed, match="no critical charge"):
        engine.least([])


# node list files

NETS = ["N1", "N2", "N3", "GATEB1"]


def test_read_nets_in_the_order_of_the_nets(tmp_path):
    path = tmp_path / "good.txt"
    path.write_text("# lists\nGATEB1, N2\n\nN3   # alone\nN2, N1,\n")
    assert lists.read_nets(path, NETS) == [("N2", "GATEB1"), ("N3",), ("N1", "N2")]


@pytest.mark.parametrize("text, match", [
    ("N1\nN1, N9\n", r":2: unknown node 'N9'"),
    ("N1\n\nN1; N2\n", r":3: not a node list: 'N1; N2'"),
    ("GATEB1, N1, GATEB1\n", r":1: a node appears twice"),
    ("# nothing\n\n", r": no node lists"),
])
def test_read_nets_bad_file_is_named(tmp_path, text, match):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(BlstashError, match=re.escape(str(path)) + match):
        lists.read_nets(path, NETS)


def test_read_nets_missing_or_not_text(tmp_path):
    with pytest.raises(BlstashError, match=re.escape(str(tmp_path / "none.txt")) + ": cannot read"):
        lists.read_nets(tmp_path / "none.txt", NETS)
    path = tmp_path / "binary.txt"
    path.write_bytes(b"N1\n\xff\xfe\n")
    with pytest.raises(BlstashError, match=re.escape(str(path)) + ": the node lists are not UTF-8"):
        lists.read_nets(path, NETS)


# subjects

def _schematic_text() -> str:
    return schematic.spice(rlat.netlist(bl.CELLS[CELL]))


def test_balloon_subject_writes_the_schematic(tmp_path):
    s = su.balloon_subject(CELL, tmp_path / "extracted", tmp_path / "work")
    assert s.source == "schematic"
    assert s.netlist == tmp_path / "work" / f"{CELL}.schematic.spice"
    assert s.netlist.read_text() == _schematic_text()
    b = bl.balloon(2)
    assert list(s.nodes) == [f"N{k}" for k in b.nodes]
    assert s.controls == {f"GATEB{k}": f"N{k}" for k in b.written}


def test_balloon_subject_prefers_the_extracted(tmp_path):
    (tmp_path / "extracted").mkdir()
    path = tmp_path / "extracted" / f"{CELL}.spice"
    path.write_text(_schematic_text())
    s = su.balloon_subject(CELL, tmp_path / "extracted", tmp_path / "work")
    assert (s.source, s.netlist) == ("extracted", path)
    assert not (tmp_path / "work").exists()


def test_balloon_subject_takes_a_given_netlist(tmp_path):
    (tmp_path / "extracted").mkdir()
    (tmp_path / "extracted" / f"{CELL}.spice").write_text(_schematic_text())
    given = tmp_path / "given.spice"
    given.write_text(_schematic_text())
    s = su.balloon_subject(CELL, tmp_path / "extracted", tmp_path / "work", given)
    assert (s.source, s.netlist) == ("given", given)


@pytest.mark.parametrize("edit, match", [
    (lambda t: re.sub(r"\bN3\b", "M3", t), "no net N3 in .subckt"),
    (lambda t: t.replace(f".subckt {CELL} ", ".subckt other_latch "), f"no .subckt {CELL}"),
    (lambda t: t.replace(" VDDR VDDV VSS\n", " VDDR VSS\n", 1),
     f".subckt {CELL} has pins D GATE Q VDDR VSS, expected D GATE Q VDDR VDDV VSS"),
])
def test_balloon_subject_bad_netlist_fails(tmp_path, edit, match):
    path = tmp_path / "bad.spice"
    path.write_text(edit(_schematic_text()))
    assert path.read_text() != _schematic_text()
    with pytest.raises(BlstashError, match=re.escape(str(path)) + ": " + re.escape(match)):
        su.balloon_subject(CELL, tmp_path / "extracted", tmp_path / "work", path)


def test_subject_missing_netlist_or_cell_fails(tmp_path):
    with pytest.raises(BlstashError, match="none.spice: cannot read the netlist"):
        su.balloon_subject(CELL, tmp_path, tmp_path / "work", tmp_path / "none.spice")
    with pytest.raises(BlstashError, match="'nokit_latch' has no balloon netlist"):
        su.balloon_subject("nokit_latch", tmp_path, tmp_path / "work")
    with pytest.raises(BlstashError, match="sg13g2_dlhq_1.spice: no such netlist"):
        su.kit_subject("sg13g2_dlhq_1", tmp_path)
    with pytest.raises(BlstashError, match="no kit latch 'nokit_latch'"):
        su.kit_subject("nokit_latch", tmp_path)


def test_oracle_leaves_q_out_of_the_closure(tmp_path):
    s = su.balloon_subject(CELL, tmp_path, tmp_path / "work")
    assert s.oracle(("N2", "N4"), 1) == (True, ("N2", "N4", "N5"))
    assert s.q_node() == "N1"


@pytest.mark.parametrize("d", [0, 1])
def test_oracle_control_net_forces_its_node(tmp_path, d):
    s = su.balloon_subject(CELL, tmp_path, tmp_path / "work")
    assert s.oracle(("GATEB1",), d) == s.oracle(("N1",), d)
    assert s.oracle(("GATEB1",), d)[1] == ("N1",)


# balloon netlists

@pytest.mark.parametrize("recover", bl.RECOVER)
def test_rlat_netlist_devices(recover):
    b = bl.balloon(recover)
    n = rlat.netlist(recover)
    devices = {m.name: m for m in n.devices}
    assert len(devices) == len(n.devices)
    ces = {re.match(r"M[NP]_CE(\d+)_", m).group(1) for m in devices if "_CE" in m}
    assert len(ces) == len(b.nodes)
    if recover == 2:
        assert len(ces) == 8
    ungated = len(b.nodes) - len(b.gated)
    assert len(n.devices) == 4 * ungated + 6 * len(b.gated) + 4 * len(b.written) + 4

    assert all(m.g != "D" for m in n.devices)
    assert all(m.b == ("VDDR" if m.kind == "p" else "VSS") for m in n.devices)
    assert all("VDDV" not in (m.d, m.g, m.s, m.b) for m in n.devices)

    for k in b.written:
        assert devices[f"MP_TG{k}"].g == rlat.gateb(k)
        assert devices[f"MN_TG{k}"].g == "GATE"
        drivers = [m for m in n.devices if rlat.gateb(k) in (m.d, m.s)]
        assert sorted(m.name for m in drivers) == [f"MN_INV{k}", f"MP_INV{k}"]
        assert all(m.g == "GATE" for m in drivers)
    for k in b.nodes:
        up = {m.g for m in n.devices if m.name.startswith(f"MP_CE{k}_")}
        down = {m.g for m in n.devices if m.name.startswith(f"MN_CE{k}_")}
        if k in b.gated:
            assert "GATE" in up and rlat.gateb(k) in down
        else:
            assert "GATE" not in up and not any(g.startswith("GATEB") for g in down)


# report

def _outcome(counted: bool) -> Outcome:
    least = _run(100e-15)
    rungs = [Rung("crossing", least, True), Rung("50 fC", _run(50e-15, crossed=False), counted),
             Rung("200 fC", _run(200e-15), True)]
    return Outcome(("N1", "N2"), 1, rungs, oracle=True)


def test_rows_of_a_failed_list():
    o = Outcome(("N1",), 0, failure="hand: source 0 delivered too little")
    found = report.rows(_subject(), "tt", VDD, [o])
    assert len(found) == 1
    assert found[0]["check"] == "hand: source 0 delivered too little"
    assert found[0]["list_recovered"] == "no" and "rung" not in found[0]
    assert report.misses([o], VDD) == []


def test_rung_under_the_crossing_charge_is_marked_and_not_counted():
    o = _outcome(counted=False)
    found = report.rows(_subject(), "tt", VDD, [o])
    assert [r["rung"] for r in found] == ["crossing", "50 fC (under the crossing charge)", "200 fC"]
    assert all(r["list_recovered"] == "yes" and r["check"] == "ok" for r in found)
    assert report.misses([o], VDD) == []

    counted = _outcome(counted=True)
    assert not counted.recovered(VDD)
    assert report.misses([counted], VDD) == [
        "not recovered: N1 N2 with D = 1 stored; 50 fC: never wrong together (oracle: recovers)"]


def test_misses_names_why():
    o = Outcome(("N1",), 0, [Rung("crossing", _run(9e-15, recovered=False), True),
                             Rung("50 fC", _run(50e-15, q_dev=1.01 * RAIL_TOL * VDD), True)], q_required=True)
    line, = report.misses([o], VDD)
    assert "crossing: stayed upset, 50 fC: Q moved" in line
    assert report.rows(_subject(), "tt", VDD, [o])[1]["q_held"] == "no"


# command line

def _upset(monkeypatch, tmp_path, *args) -> int:
    monkeypatch.chdir(ROOT)
    return main(["upset", *args, "--out", str(tmp_path / "out"), "--extracted", str(tmp_path / "extracted")])


def _list_file(tmp_path, text: str) -> str:
    path = tmp_path / "one.txt"
    path.write_text(text)
    return str(path)


@pytest.mark.parametrize("args, text, match", [
    (("nokit_latch", "--corner", "tt", "--lists"), "N2\n", "'nokit_latch' has no balloon netlist"),
    (("--kit", "nokit_latch", "--corner", "tt", "--qcrit"), None, "no kit latch 'nokit_latch'"),
    ((CELL, "--corner", "nocorner", "--lists"), "N2\n", "corner 'nocorner' is not in"),
    ((CELL, "--corner", "tt", "--lists"), "N2 N4\n", "one.txt:1: not a node list"),
    ((CELL, "--corner", "tt", "--lists"), "N2\nN9\n", "one.txt:2: unknown node 'N9'"),
    ((CELL, "--corner", "tt"), None, "give --lists FILE or --qcrit"),
    ((CELL, "--corner", "tt", "--qcrit", "--lists"), "N2\n", "give --lists FILE or --qcrit"),
    (("--kit", "sg13g2_dlhq_1", "--corner", "tt", "--lists"), "N2\n", "a kit latch takes --qcrit only"),
    (("--kit", "sg13g2_dlhq_1", "--corner", "tt", "--qcrit", "--netlist"), "* not read\n",
     "a kit latch takes --qcrit only"),
    ((CELL, "--corner", "tt", "-j", "-1", "--lists"), "N2\n", "jobs=-1: at least 1"),
])
def test_bad_input_exits_2(monkeypatch, tmp_path, capsys, args, text, match):
    args = (*args, _list_file(tmp_path, text)) if text is not None else args
    assert _upset(monkeypatch, tmp_path, *args) == 2
    err = capsys.readouterr().err
    assert err.startswith("blstash: error: ") and match in err
    assert not list(tmp_path.rglob("*.csv"))


def test_jobs_0_is_the_default(monkeypatch, tmp_path, capsys):
    # -j 0 is the parser's default, so it means every core this process may use
    used = []
    monkeypatch.setattr(engine, "upsets",
                        lambda subject, corner, node_lists, work, jobs, header=None: used.append(jobs) or [])
    assert _upset(monkeypatch, tmp_path, CELL, "--corner", "tt", "-j", "0", "--lists",
                  _list_file(tmp_path, "N2\n")) == 0
    assert used == [len(os.sched_getaffinity(0))]


def test_one_list_recovers_and_exits_0(monkeypatch, tmp_path, capsys):
    lists_file = _list_file(tmp_path, "N2\n")
    assert _upset(monkeypatch, tmp_path, CELL, "--corner", "tt", "-j", "2", "--lists", lists_file) == 0
    out = capsys.readouterr().out
    assert f"{CELL}: netlist schematic " in out
    assert "recovered = 2" in out and "runs = 2" in out
    path = tmp_path / "out" / "upset" / CELL / "one" / "tt.csv"
    assert f"wrote {path}" in out
    rows = path.read_text().splitlines()
    assert rows[0].split(",") == list(report.COLUMNS)
    assert len(rows) == 1 + 2 * (1 + len(engine.LADDER))
    assert all(row.endswith(",yes,ok") for row in rows[1:])


def test_ngspice_failure_exits_1(monkeypatch, tmp_path, capsys):
    text = _schematic_text()
    line = next(x for x in text.splitlines() if x.startswith("XMN_CE2_0 "))
    broken = tmp_path / "broken.spice"
    broken.write_text(text.replace(line, line.replace("sg13_lv_nmos", "nokit_nmos")))
    lists_file = _list_file(tmp_path, "N2\n")
    assert _upset(monkeypatch, tmp_path, CELL, "--corner", "tt", "-j", "2", "--lists", lists_file,
                  "--netlist", str(broken)) == 1
    captured = capsys.readouterr()
    assert f"{CELL}: netlist given {broken}" in captured.out
    assert captured.out.count("check failed: ") == 2 and "run.sp: " in captured.out
    assert "upset: 2 searches or lists failed their own checks" in captured.err
    assert "runs = 2" in captured.out and "recovered = 0" in captured.out
    logs = list((tmp_path / "out").rglob("run.out"))
    assert len(logs) == 2
    assert all(re.search(r"unknown subckt: .*nokit_nmos", log.read_text()) for log in logs)


# list files

def test_list_files_are_what_the_tool_writes(tmp_path, capsys):
    upset_lists.main(tmp_path)
    names = ["r2_lists.txt", "r2_sets3.txt", "r2_control_lists.txt", "r4_pairs.txt"]
    assert sorted(p.name for p in tmp_path.iterdir()) == sorted(names)
    for name in names:
        assert (tmp_path / name).read_text() == (CASES / name).read_text(), name

    r2 = su.balloon_subject(CELL, tmp_path / "extracted", tmp_path / "work")
    r2_nets = [*r2.nodes, *r2.controls]
    counts = [len(lists.read_nets(CASES / name, r2_nets)) for name in names[:3]]
    counts.append(len(lists.read(CASES / "r4_pairs.txt", bl.balloon(4))))
    assert counts == [36, 92, 27, 300]


@pytest.mark.parametrize("order", [(6.1e-15, 5.2e-15), (5.2e-15, 6.1e-15)])
def test_qcrit_least_over_corners_in_both_orders(monkeypatch, tmp_path, capsys, order):
    by_corner = dict(zip(("tt", "ss"), order))

    def found(subject, corner, work, jobs, header=None):
        return [Critical(net, d, by_corner[corner.name] * (1 + k / 10), by_corner[corner.name], 5)
                for k, (net, d) in enumerate((n, d) for n in subject.nodes for d in (0, 1))]
    monkeypatch.setattr(engine, "criticals", found)
    assert _upset(monkeypatch, tmp_path, CELL, "--corner", "tt", "ss", "--qcrit") == 0
    assert "qcrit_least_fc = 5.2\n" in capsys.readouterr().out
