from __future__ import annotations

import math
import re
from pathlib import Path

import numpy as np
import pytest

from blstash.char import spice
from blstash.char.engine import read_wrdata
from blstash.char.spice import RunError
from blstash.upset import deck, engine, subject
from blstash.upset.deck import Strike

REPO = Path(__file__).resolve().parents[1]
LIMITS = REPO / "signoff" / "blstash.limits.toml"
CELL = "bl_rlat_r2_x1"

# design choices: a strike far shorter than the node's RC, and the band where Im(Y) / w is flat
FAST = (0.5e-12, 1e-12)
LOW, HIGH = 10e6, 100e6      # one decade apart


@pytest.fixture
def tt():
    return spice.pick(["tt"], LIMITS)[0]


def _subject(tmp_path):
    return subject.balloon_subject(CELL, tmp_path / "none", tmp_path)


def _columns(path: Path, names: list[str]) -> dict[str, np.ndarray]:
    """Named columns of a wrdata file, whatever its scale."""
    lines = path.read_text().splitlines()
    if len(lines) < 2:
        raise RunError(f"{path}: no data")
    head = [h.lower() for h in lines[0].split()]
    missing = [n for n in names if n.lower() not in head]
    if missing:
        raise RunError(f"{path}: no column {', '.join(missing)} in {head}")
    try:
        rows = np.array([[float(x) for x in line.split()] for line in lines[1:]])
    except ValueError:
        raise RunError(f"{path}: a value that is not a number") from None
    if rows.ndim != 2 or rows.shape[1] != len(head):
        raise RunError(f"{path}: rows of unequal length")
    return {n: rows[:, head.index(n.lower())] for n in names}


def capacitance(s: subject.Subject, corner: spice.Corner, net: str, d: int, folder: Path) -> tuple[float, float]:
    """Small-signal capacitance of one storage node in hold mode with D = d stored, at
    LOW and HIGH."""
    held = {n: s.expected(n, d) for n in s.nodes}
    probes = [f"v({deck.probe(n)})" for n in s.nodes]
    lines = [f"* {s.cell} {net} capacitance in hold mode, D = {d} stored, {corner.name}",
             *spice.model_lines(corner), f".include {s.netlist.resolve()}",
             f"Xdut {' '.join(s.ports)} {s.cell}",
             f"V{s.power} {s.power} 0 {{vdd}}", f"V{s.ground} {s.ground} 0 0",
             *(f"V{p} {p} 0 {{vdd}}" for p in s.others),
             f"V{s.gate} {s.gate} 0 0", f"V{s.d} {s.d} 0 {{{d}*vdd}}", f"C{s.q} {s.q} 0 {deck.Q_LOAD:g}",
             ".ic " + " ".join(f"v({deck.probe(n)})={{{'vdd' if v else '0'}}}" for n, v in held.items()),
             f"Iac 0 {deck.probe(net)} dc 0 ac 1",
             ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
             "op", f"wrdata op.txt {' '.join(probes)}",
             f"ac dec 1 {LOW:g} {HIGH:g}",
             # a 1 A source makes the node voltage the impedance
             f"let cap = imag(1/v({deck.probe(net)}))/(2*pi*real(frequency))",
             "wrdata cap.txt cap", ".endc", ".end", ""]
    spice.run(folder, "\n".join(lines), ["op.txt", "cap.txt"])

    op = _columns(folder / "op.txt", probes)
    for n, v in held.items():
        got = float(op[f"v({deck.probe(n)})"][0])
        assert abs(got - v * corner.vdd) <= engine.RAIL_TOL * corner.vdd, f"{n} at {got:.3f} V in the bias point"
    cap = _columns(folder / "cap.txt", ["cap"])["cap"]
    if len(cap) != 2:
        raise RunError(f"{folder}/cap.txt: {len(cap)} frequencies, expected {LOW:g} and {HIGH:g} Hz")
    return float(cap[0]), float(cap[1])


# critical charge of a fast strike against the node's charge to VDD/2

def test_critical_charge_of_a_fast_strike_is_c_times_half_vdd(tmp_path, tt):
    s = _subject(tmp_path)
    net, d = "N2", 0
    assert s.expected(net, d) == 1

    low, high = capacitance(s, tt, net, d, tmp_path / "cap")
    # Im(Y) is far below the on stack's conductance here, but AC is a direct linear solve
    # and reads it cleanly. Above the node's RC corner (some GHz) C falls, as the on stack's
    # inner diffusion no longer shares the node's charge.
    assert abs(high - low) <= 1e-3 * low, f"C is {low * 1e15:.4g} fF at {LOW:g} Hz, {high * 1e15:.4g} fF at {HIGH:g} Hz"

    found = engine.critical(s, tt, net, d, tmp_path / "qcrit", tau=FAST)
    assert found.failure is None, found.failure
    half = low * tt.vdd / 2
    ratio = found.charge / half
    assert abs(ratio - 1) <= 0.25, (f"{net} with D = {d}: Q_crit {found.charge * 1e15:.4g} fC, C_total {low * 1e15:.4g} fF, "
                                    f"C_total x VDD/2 {half * 1e15:.4g} fC, ratio {ratio:.3f}")


def test_capacitance_file_without_its_column_fails(tmp_path):
    path = tmp_path / "cap.txt"
    path.write_text(" frequency           other\n 1.0e+07  3.0e-15\n")
    with pytest.raises(RunError, match="no column cap"):
        _columns(path, ["cap"])
    path.write_text(" frequency           cap\n 1.0e+07  nan?\n")
    with pytest.raises(RunError, match="not a number"):
        _columns(path, ["cap"])


# delivered charge against the double exponential's integral

def test_delivered_charge_is_the_integral_of_the_double_exponential(tmp_path, tt):
    s = _subject(tmp_path)
    charge = 20e-15
    run = engine.strike(s, tt, ("N2",), 0, 0, charge, tmp_path / "run")

    amplitude = Strike(("N2",), charge, (1,)).amplitude()
    span = deck.STOP - deck.STRIKE
    analytic = amplitude * (deck.TAU_F * (1 - math.exp(-span / deck.TAU_F))
                            - deck.TAU_R * (1 - math.exp(-span / deck.TAU_R)))
    (delivered,) = run.delivered
    message = (f"delivered {delivered * 1e15:.5g} fC, analytic {analytic * 1e15:.5g} fC, "
               f"stated {charge * 1e15:.5g} fC")
    assert abs(delivered - analytic) <= 2e-3 * analytic, message
    assert abs(analytic - charge) <= 2e-3 * charge, message


# a strike of the wrong sense

def _moved(w: dict, s: subject.Subject, d: int, vdd: float) -> list[str]:
    """Storage nodes that reach the far side of VDD/2 at any time in the run."""
    moved = []
    for n in s.nodes:
        v = w[f"v({deck.probe(n)})"]
        far = v <= vdd / 2 if s.expected(n, d) else v >= vdd / 2
        if far.any():
            moved.append(n)
    return moved


@pytest.mark.parametrize("nets", [("N2", "N7"), ("N7", "N2")])
def test_reversed_sense_moves_no_node(tmp_path, tt, nets):
    s = _subject(tmp_path)
    d, charge = 0, 200e-15
    right = tuple(s.expected(n, d) for n in nets)
    assert sorted(right) == [0, 1]
    reversed_ = tuple(1 - v for v in right)

    wrong = engine.strike(s, tt, nets, d, d, charge, tmp_path / "reversed", senses=reversed_)
    assert not wrong.crossed
    w = read_wrdata(tmp_path / "reversed" / "w.txt", deck.waves(s, Strike(nets, charge, reversed_)))
    assert _moved(w, s, d, tt.vdd) == []

    struck = engine.strike(s, tt, nets, d, d, charge, tmp_path / "right", senses=right)
    assert struck.crossed
    w = read_wrdata(tmp_path / "right" / "w.txt", deck.waves(s, Strike(nets, charge, right)))
    assert set(nets) <= set(_moved(w, s, d, tt.vdd))


# run count of a list that fails its own checks

def test_a_list_that_never_crosses_counts_its_runs(tmp_path, tt, monkeypatch):
    s = _subject(tmp_path)
    made = []

    def held(subject_, corner, nets, d, d_hold, charge, folder, **options):
        made.append(charge)
        return engine.Run(charge, False, None, 0.0, True, 0.0, 0.0, (charge,) * len(nets))

    monkeypatch.setattr(engine, "strike", held)
    out = engine.ladder(s, tt, ("N2", "N7"), 0, tmp_path / "ladder")
    assert "never wrong together" in out.failure
    assert out.runs == len(made) == len(engine.LADDER)


# the engine's waveform figures against ngspice's own measures of the same run

def _measures(log: str) -> dict[str, float]:
    found = {}
    for name, value in re.findall(r"^(\w+)\s*=\s*([-+0-9.eE]+)", log, re.M):
        found[name.lower()] = float(value)
    return found


def test_waveform_figures_against_ngspice_measures(tmp_path, tt):
    s = _subject(tmp_path)
    net, d, charge = "N2", 0, 20e-15
    assert s.expected(net, d) == 1
    folder = tmp_path / "run"
    run = engine.strike(s, tt, (net,), d, d, charge, folder)
    assert run.crossed and run.recovered

    half, band = tt.vdd / 2, engine.RAIL_TOL * tt.vdd
    window = f"from={deck.STRIKE:g} to={deck.STOP:g}"
    lines = [f"meas tran qmax max v(q) {window}",
             f"meas tran tdown when v({deck.probe(net)})={half:g} fall=1 {window}",
             f"meas tran tup when v({deck.probe(net)})={half:g} rise=1 {window}"]
    # the last time each storage node that left its band came back (a measure that finds
    # no crossing is an error in ngspice, so the nodes that stayed in are left out)
    w = read_wrdata(folder / "w.txt", deck.waves(s, Strike((net,), charge, (1,))))
    after = w["time"] >= deck.STRIKE
    left = []
    for n in s.nodes:
        rail = s.expected(n, d) * tt.vdd
        v = w[f"v({deck.probe(n)})"][after]
        for side, level in (("low", rail - band), ("high", rail + band)):
            if np.min(v) < level < np.max(v):
                left.append(f"back_{n.lower()}_{side}")
                lines.append(f"meas tran {left[-1]} when v({deck.probe(n)})={level:g} cross=last {window}")
    text = (folder / "run.sp").read_text().replace(".endc", "\n".join(lines) + "\n.endc")
    got = _measures(spice.run(tmp_path / "meas", text, ["w.txt"]))

    # Q rests at 0 with D = 0, so its deviation is its maximum
    assert got["qmax"] == pytest.approx(run.q_dev, rel=1e-3, abs=1e-4)
    assert got["tdown"] - deck.STRIKE == pytest.approx(run.crossing, abs=2 * engine.RESAMPLE)
    assert got["tup"] - got["tdown"] == pytest.approx(run.together, abs=2 * engine.RESAMPLE)
    assert left, "no storage node left its band"
    backs = [got[key] for key in left]
    assert max(backs) - deck.STRIKE == pytest.approx(run.recovery, abs=2 * engine.RESAMPLE)
