from __future__ import annotations

import math
import re
from pathlib import Path

import numpy as np
import pytest

from blstash import balloon as bl
from blstash.canvas import nm
from blstash.cells import rdff, rlat
from blstash.char import spice
from blstash.errors import BlstashError

import retention_run as rr

BALLOON = bl.balloon(rdff.RECOVER)
VALUES = (0, 1)

# the deck's gated-domain load and pulse edges, checked against its text below
LOAD = 100e3
EDGE_PS = 50

# VDDV's grid in the floor's sweeps; the crossings are read by linear interpolation on it
FLOOR_STEP = 0.01
# The deck's op and the hand figures solve the same sum of currents at VDDV, split here into
# the switch's deck and the flop's at equal VDDV. With the load fitted VDDV sits at some uV,
# where neither current moves, so 1 %.
LOADED_BOUND = 0.01

# the SAVE sweep: widths on a 20 ps grid, five steps either side of the deck's figure
SWEEP_STEP_PS = 20
SWEEP_SPAN = 5
# the deck reads the balloon 4.5 ns after SAVE rises; a read counts within 10 % of VDD
SAVE_AT = 1e-9
SAVE_READ = 4.5e-9
RAIL_TOL = 0.1

RESTORE_AT = 0.3e-9
RESTORE_BOUND = 0.10
LEAKAGE_BOUND = 0.15


def _level(x) -> str:
    return "{vdd}" if x else "0"


def _mos(name: str, kind: str, d: str, g: str, s: str, b: str, w: int) -> str:
    return f"x{name} {d} {g} {s} {b} sg13_lv_{kind}mos w={w / 1000:g}u l={nm('Gat.a') / 1000:g}u ng=1 m=1"


def _series(prefix: str, kind: str, out: str, rail: str, gates: list[str], w: int) -> list[str]:
    """Devices in series from rail (first gate) to out (last gate)."""
    nets = [rail] + [f"{prefix}_{kind}{i}" for i in range(1, len(gates))] + [out]
    return [_mos(f"{prefix}_{kind}{i}", kind, nets[i + 1], g, nets[i], rail, w) for i, g in enumerate(gates)]


def _stage(prefix: str, out: str, rail: str, up: list[str], down: list[str], wn: int, wp: int) -> list[str]:
    return _series(prefix, "p", out, rail, up, wp) + _series(prefix, "n", out, "0", down, wn)


def _dc_control(vdd: float, names: list[str]) -> list[str]:
    return [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
            f"dc vvddv 0 {vdd:g} {FLOOR_STEP:g}", f"wrdata dc.txt {' '.join(names)}", ".endc", ".end"]


def columns(path: Path, names: list[str]) -> dict[str, np.ndarray]:
    """The sweep and the named vectors of a dc wrdata file."""
    lines = path.read_text().splitlines() if path.is_file() else []
    if len(lines) < 3:
        raise BlstashError(f"{path}: fewer than two points")
    head = [h.lower() for h in lines[0].split()]
    want = ["v-sweep", *[n.lower() for n in names]]
    if head != want:
        raise BlstashError(f"{path}: columns {head}, expected {want}")
    try:
        rows = np.array([[float(x) for x in line.split()] for line in lines[1:]])
    except ValueError:
        raise BlstashError(f"{path}: a value that is not a number") from None
    if rows.ndim != 2 or rows.shape[1] != len(want) or not np.all(np.isfinite(rows)):
        raise BlstashError(f"{path}: rows of unequal length or values that are not finite")
    return dict(zip(want, rows.T))


def measures(log: str, names: list[str], where: str) -> dict[str, float]:
    """Each of `names` printed once by meas, as a finite number."""
    lines = re.sub(r"^(\S+)\s+=\s+(\S+).*$", r"\1 = \2", log, flags=re.MULTILINE)
    return spice.printed(lines, names, where)


def crossing(volts, current, load: float = math.inf) -> float:
    """The lowest VDDV at which the current fed into VDDV meets the load's, by linear
    interpolation between sweep points."""
    excess = np.asarray(current) - np.asarray(volts) / load
    if excess[0] <= 0:
        raise BlstashError(f"VDDV's net current is {excess[0]:.4g} A at {volts[0]:g} V, so the floor is below the sweep")
    below = np.nonzero(excess <= 0)[0]
    if not len(below):
        raise BlstashError(f"VDDV's net current stays above 0 up to {volts[-1]:g} V")
    k = below[0]
    return float(volts[k - 1] + excess[k - 1] / (excess[k - 1] - excess[k]) * (volts[k] - volts[k - 1]))


def least_passing(passed: dict[int, bool]) -> int:
    """The least passing width of a sweep whose widths fail below it and pass from it up."""
    widths = sorted(passed)
    if not any(passed.values()) or all(passed.values()):
        raise BlstashError(f"the sweep of {widths[0]} to {widths[-1]} ps does not bracket the least pulse")
    least = next(w for w in widths if passed[w])
    if any(passed[w] != (w >= least) for w in widths):
        raise BlstashError(f"the sweep passes out of order: {', '.join(f'{w} ps {passed[w]}' for w in widths)}")
    return least


def bisection_step_ps(text: str) -> float:
    """The searches' last bracket: the stated pulse halved `steps` times."""
    steps = re.findall(r"^set steps = (\d+)$", text, re.MULTILINE)
    tops = set(re.findall(r"^\s*set hi = ([0-9.e+-]+)$", text, re.MULTILINE))
    if len(steps) != 1 or len(tops) != 1:
        raise BlstashError(f"{rr.DECK}: steps {steps} and bracket tops {sorted(tops)}, where one of each is read")
    return float(tops.pop()) * 1e12 / 2 ** int(steps[0])


def _agree(hand: float, deck: float, bound: float) -> bool:
    return abs(hand - deck) <= bound * abs(deck)


@pytest.fixture(scope="module")
def tt():
    return rr.corner("tt")


@pytest.fixture(scope="module")
def flop(tmp_path_factory) -> Path:
    return rr.flop_schematic(tmp_path_factory.mktemp("flop"))


@pytest.fixture(scope="module")
def figures(retention_tt) -> dict[str, float]:
    _, found = retention_tt
    assert found["kept_states"] == 2
    assert "restore_to_q_ps" in found
    return found


# helpers

def test_crossing_interpolates_between_points():
    volts = np.array([0.0, 0.01, 0.02, 0.03])
    assert crossing(volts, [3e-11, 1e-11, -1e-11, -3e-11]) == pytest.approx(0.015)
    # with the load, 1e-11 A at 0 V meets 100 kohm at 1 uV
    assert crossing(volts, [1e-11, 1e-11, 1e-11, 1e-11], 1e5) == pytest.approx(1e-6, rel=1e-9)


@pytest.mark.parametrize("current", [[1e-11, 2e-11, 3e-11], [-1e-11, -2e-11, -3e-11], [0.0, 1e-11, 2e-11]])
def test_a_current_that_never_crosses_is_an_error(current):
    with pytest.raises(BlstashError, match="VDDV's net current"):
        crossing(np.array([0.0, 0.01, 0.02]), current)


def test_least_passing_reads_the_step_in_any_order():
    passed = {280: False, 300: False, 320: True, 340: True}
    assert least_passing(passed) == 320
    assert least_passing(dict(reversed(passed.items()))) == 320


@pytest.mark.parametrize("passed, message", [
    ({280: False, 300: True, 320: False}, "out of order"),
    ({280: True, 300: False, 320: True}, "out of order"),
    ({280: True, 300: True}, "does not bracket"),
    ({280: False, 300: False}, "does not bracket"),
])
def test_a_sweep_that_does_not_step_once_is_an_error(passed, message):
    with pytest.raises(BlstashError, match=message):
        least_passing(passed)


def test_measures_parse_and_refuse_missing_or_garbled_values():
    log = "t0                  =  1.331696e-10 targ=  4.581696e-10 trig=  3.250000e-10\nt1 = nan\n"
    assert measures(log, ["t0"], "run.out") == {"t0": 1.331696e-10}
    with pytest.raises(BlstashError, match=r"run.out: t2 printed 0 times"):
        measures(log, ["t2"], "run.out")
    with pytest.raises(BlstashError, match=r"run.out: t1 = 'nan' is not a number"):
        measures(log, ["t1"], "run.out")


def test_dc_columns_refuse_a_wrong_or_garbled_file(tmp_path):
    path = tmp_path / "dc.txt"
    path.write_text(" v-sweep  i(vvddv)\n 0.0  1e-11\n 0.01  2e-11\n")
    assert list(columns(path, ["i(vvddv)"])["i(vvddv)"]) == [1e-11, 2e-11]
    with pytest.raises(BlstashError, match=r"dc.txt: columns"):
        columns(path, ["i(vf0)"])
    path.write_text(" v-sweep  i(vvddv)\n 0.0  1e-11\n 0.01  x\n")
    with pytest.raises(BlstashError, match="not a number"):
        columns(path, ["i(vvddv)"])
    with pytest.raises(BlstashError, match="fewer than two points"):
        columns(tmp_path / "none.txt", ["i(vvddv)"])


@pytest.mark.parametrize("hand, deck, within", [(1.1499, 1.0, True), (1.1501, 1.0, False), (0.8501, 1.0, True),
                                                (0.8499, 1.0, False), (-1.1499, -1.0, True), (-1.1501, -1.0, False)])
def test_agreement_is_relative_to_the_decks_figure(hand, deck, within):
    assert _agree(hand, deck, 0.15) is within


def test_the_hand_decks_read_the_decks_own_settings():
    text = rr.DECK.read_text()
    assert re.search(r"^\.param rdomain = 100k ", text, re.MULTILINE)
    assert f".param edge = {EDGE_PS}p" in text
    assert "meas tran x find v($p$k) at=15n" in text and "10.5n 0 {10.5n + esave}" in text
    assert bisection_step_ps(text) == pytest.approx(1000 / 256)
    with pytest.raises(BlstashError, match="steps"):
        bisection_step_ps(text.replace("set steps = 8", "set steps = eight"))


# VDDV's floor: the switch's off current and the flop's own current into VDDV

@pytest.fixture(scope="module")
def floor(tt, flop, tmp_path_factory) -> dict[str, np.ndarray]:
    folder = tmp_path_factory.mktemp("floor")
    switch = [f"{rr.CELLS[0].stem} off current: SLEEP high, VDDV swept", *spice.model_lines(tt),
              f".include {rr.CELLS[0]}",
              "vvddr vddr 0 {vdd}", "vsleep sleep 0 {vdd}", "xsw sleep ack vddr vddv 0 bl_hdrsw_x2", "vvddv vddv 0 0",
              *_dc_control(tt.vdd, ["i(vvddv)"])]
    spice.run(folder / "switch", "\n".join(switch) + "\n", ["dc.txt"])

    # Each flop with its iso cell on Q and D = !V, its VDDV through an ammeter. Its balloon
    # is held at V: at VDDV = 0 the operating point needs gmin stepping, which drops the
    # nodesets and can lose a stored 1. VDDV rises from 0, so that the slave takes the state
    # the leakage gives it, as the collapsed domain does.
    cells = [f"{rdff.NAME} current into VDDV, both retained values, VDDV swept", *spice.model_lines(tt),
             f".include {flop}", f".include {rr.CELLS[1]}",
             "vvddr vddr 0 {vdd}", "viso iso 0 {vdd}", "vvddv vddv 0 0"]
    for v in VALUES:
        cells += [f"xff{v} d{v} 0 0 0 q{v} vddr vddv{v} 0 {rdff.NAME}", f"vd{v} d{v} 0 {_level(1 - v)}",
                  f"xiso{v} q{v} iso y{v} vddr vddv{v} 0 bl_iso_and_x1", f"vf{v} vddv{v} vddv 0",
                  *(f"vhold{v}_{k} xff{v}.n{k} 0 {_level(x)}" for k, x in BALLOON.stored(v).items())]
    cells += _dc_control(tt.vdd, [f"i(vf{v})" for v in VALUES])
    spice.run(folder / "flop", "\n".join(cells) + "\n", ["dc.txt"])

    out = columns(folder / "switch" / "dc.txt", ["i(vvddv)"])
    flops = columns(folder / "flop" / "dc.txt", [f"i(vf{v})" for v in VALUES])
    assert np.array_equal(out["v-sweep"], flops["v-sweep"])
    out.update(flops)
    return out


def test_loaded_vddv_floor_is_the_leakage_into_vddv_times_the_load(figures, floor):
    volts, switch = floor["v-sweep"], floor["i(vvddv)"]
    hand = {v: crossing(volts, switch + floor[f"i(vf{v})"], LOAD) * 1e3 for v in VALUES}
    alone = switch[0] * LOAD * 1e3
    message = (f"hand {max(hand.values()):.5g} mV (stored 0: {hand[0]:.5g}, stored 1: {hand[1]:.5g}; the switch "
               f"alone {alone:.5g}), deck {figures['vddv_floor_mv']:.5g} mV")
    assert _agree(max(hand.values()), figures["vddv_floor_mv"], LOADED_BOUND), message


# the least SAVE pulse: a plain sweep on a simpler bench

def _save_deck(tt, flop: Path, width_ps: int) -> str:
    lines = [f"{rdff.NAME} SAVE pulse of {width_ps} ps, both values, VDDV ideal", *spice.model_lines(tt),
             f".include {flop}", "vvddr vddr 0 {vdd}", "vvddv vddv 0 {vdd}",
             f".param tsave = {width_ps}p edge = {EDGE_PS}p",
             f"vsave save 0 pwl(0 0 {SAVE_AT:g} 0 {{{SAVE_AT:g} + edge}} {{vdd}} {{{SAVE_AT:g} + tsave}} {{vdd}}"
             f" {{{SAVE_AT:g} + tsave + edge}} 0)"]
    for v in VALUES:
        lines += [f"xff{v} d{v} 0 save 0 q{v} vddr vddv 0 {rdff.NAME}", f"vd{v} d{v} 0 {_level(1 - v)}",
                  ".ic " + " ".join(f"v(xff{v}.n{k})={_level(x)}" for k, x in BALLOON.stored(v).items())
                  + f" v(xff{v}.sa)={_level(1 - v)} v(xff{v}.sb)={_level(v)}"]
    lines += [".control", f"tran 100p {SAVE_AT + SAVE_READ:g}"]
    lines += [f"meas tran {when}_{v}_{k} find v(xff{v}.n{k}) at={at:g}"
              for when, at in (("before", SAVE_AT - 0.1e-9), ("after", SAVE_AT + SAVE_READ))
              for v in VALUES for k in BALLOON.nodes]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def test_least_save_pulse_against_a_plain_sweep(tt, flop, figures, tmp_path):
    centre = round(figures["save_least_ps"] / SWEEP_STEP_PS) * SWEEP_STEP_PS
    widths = [centre + k * SWEEP_STEP_PS for k in range(-SWEEP_SPAN, SWEEP_SPAN + 1)]
    # the deck's pulses keep their full edges down to two edges' width
    assert widths[0] >= 2 * EDGE_PS
    passed = {}
    for width in widths:
        folder = tmp_path / f"w{width}"
        log = spice.run(folder, _save_deck(tt, flop, width), [])
        names = [f"{when}_{v}_{k}" for when in ("before", "after") for v in VALUES for k in BALLOON.nodes]
        read = measures(log, names, str(folder / "run.out"))
        for v in VALUES:
            start = [k for k, x in BALLOON.stored(v).items()
                     if abs(read[f"before_{v}_{k}"] - x * tt.vdd) > RAIL_TOL * tt.vdd]
            assert not start, f"{width} ps: the balloon keeping {v} did not start at {v} (N{start[0]})"
        passed[width] = all(abs(read[f"after_{v}_{k}"] - x * tt.vdd) <= RAIL_TOL * tt.vdd
                            for v in VALUES for k, x in BALLOON.stored(1 - v).items())
    least = least_passing(passed)
    bound = SWEEP_STEP_PS + bisection_step_ps(rr.DECK.read_text())
    assert abs(least - figures["save_least_ps"]) <= bound, \
        f"sweep {least} ps, deck {figures['save_least_ps']:.5g} ps, bound {bound:.4g} ps"


# RESTORE to Q: the restore path and the slave written out as devices

def _restore_path(v: int) -> list[str]:
    """Flop v's restore path on VDDR, its slave with CLK = 0 and Q's buffer on VDDV; the
    balloon's N9 and the read node and the master's MA are ideal at their levels."""
    s, p = rdff.SIZES, f"f{v}_"
    return [
        f"v{p}n{BALLOON.q} {p}n{BALLOON.q} 0 {_level(v)}", f"v{p}n{rdff.READ} {p}n{rdff.READ} 0 {_level(v)}",
        f"v{p}ma {p}ma 0 {_level(v)}",
        # read c-element, bq and the restore tg
        *_stage(f"{p}read", f"{p}rd", "vddr", [f"{p}n{BALLOON.q}", f"{p}n{rdff.READ}"],
                [f"{p}n{BALLOON.q}", f"{p}n{rdff.READ}"], s.read_n, s.read_p),
        *_stage(f"{p}bq", f"{p}bq", "vddr", [f"{p}rd"], [f"{p}rd"], s.bq_n, s.bq_p),
        *_stage(f"{p}restoreb", f"{p}restoreb", "vddr", ["restore"], ["restore"], s.inv_n, s.inv_p),
        _mos(f"{p}restore_n", "n", f"{p}sa", "restore", f"{p}bq", "0", s.restore_n),
        _mos(f"{p}restore_p", "p", f"{p}sa", f"{p}restoreb", f"{p}bq", "vddr", s.restore_p),
        # slave: its input stage shut by CLK = 0, its feedback opened by RESTORE
        *_stage(f"{p}rv", f"{p}rv", "vddv", ["restore"], ["restore"], s.inv_n, s.inv_p),
        *_stage(f"{p}sin", f"{p}sa", "vddv", [f"{p}ma", "ckb"], [f"{p}ma", "ck"], s.logic_n, s.logic_p),
        *_stage(f"{p}sfb", f"{p}sa", "vddv", [f"{p}sb", "restore", "ck"], [f"{p}sb", f"{p}rv", "ckb"],
                s.logic_n, s.logic_p),
        *_stage(f"{p}sb", f"{p}sb", "vddv", [f"{p}sa"], [f"{p}sa"], s.logic_n, s.logic_p),
        *_stage(f"{p}q", f"{p}q", "vddv", [f"{p}sb"], [f"{p}sb"], s.q_n, s.q_p),
        # the save path's first two stages load SA
        *_stage(f"{p}wb", f"{p}wb", "vddv", [f"{p}sa"], [f"{p}sa"], s.w1_n, s.w1_p),
        *_stage(f"{p}w", f"{p}w", "vddv", [f"{p}wb"], [f"{p}wb"], s.w2_n, s.w2_p),
        f"x{p}iso {p}q iso {p}y vddr vddv 0 bl_iso_and_x1",
        f".ic v({p}sa)={_level(1 - v)} v({p}sb)={_level(v)}",
    ]


def test_restore_to_q_against_a_hand_deck(tt, figures, tmp_path):
    half = tt.vdd / 2
    lines = [f"{rdff.NAME} restore path, its devices listed one by one, both values, VDDV ideal", *spice.model_lines(tt),
             f".include {rr.CELLS[1]}", "vvddr vddr 0 {vdd}", "vvddv vddv 0 {vdd}", "vck ck 0 0",
             "vckb ckb 0 {vdd}", "viso iso 0 {vdd}",
             f".param edge = {EDGE_PS}p",
             f"vrestore restore 0 pwl(0 0 {RESTORE_AT:g} 0 {{{RESTORE_AT:g} + edge}} {{vdd}})",
             *_restore_path(0), *_restore_path(1),
             ".control", f"tran 2p {RESTORE_AT + 1e-9:g}",
             f"meas tran delay_0 trig v(restore) val={half:g} rise=1 targ v(f0_q) val={half:g} fall=1",
             f"meas tran delay_1 trig v(restore) val={half:g} rise=1 targ v(f1_q) val={half:g} rise=1",
             *(f"meas tran {when}_{v} find v(f{v}_q) at={at:g}" for when, at in
               (("before", RESTORE_AT - 0.1e-9), ("after", RESTORE_AT + 1e-9)) for v in VALUES),
             ".endc", ".end"]
    folder = tmp_path / "restore"
    log = spice.run(folder, "\n".join(lines) + "\n", [])
    read = measures(log, [f"{name}_{v}" for name in ("delay", "before", "after") for v in VALUES],
                    str(folder / "run.out"))
    for v in VALUES:
        for when, level in (("before", 1 - v), ("after", v)):
            q = read[f"{when}_{v}"]
            assert abs(q - level * tt.vdd) <= RAIL_TOL * tt.vdd, f"Q at {q:.3f} V {when} restoring {v}"
    hand = max(read["delay_0"], read["delay_1"]) * 1e12
    assert _agree(hand, figures["restore_to_q_ps"], RESTORE_BOUND), \
        (f"hand {hand:.4g} ps (restoring 0: {read['delay_0'] * 1e12:.4g}, 1: {read['delay_1'] * 1e12:.4g}), "
         f"deck {figures['restore_to_q_ps']:.4g} ps")


# the sleep's VDDR current: every stage on VDDR in its own circuit, summed

def stages(v: int) -> dict[str, tuple[list[str], dict[str, int | None]]]:
    """Each VDDR stage's devices and inputs. An input's level is 0 or 1 where a VDDR net
    drives it, so that the current it draws comes from VDDR, and None where it comes from
    outside or from the VDDV side, held at 0."""
    stored = BALLOON.stored(v)
    b, f = rlat.SIZES, rdff.SIZES
    found = {}
    for k in BALLOON.nodes:
        name = f"ce{k}"
        a, c = BALLOON.inputs[k]
        inputs = {f"{name}_a": stored[a], f"{name}_c": stored[c]}
        up, down = [f"{name}_a", f"{name}_c"], [f"{name}_a", f"{name}_c"]
        if k in BALLOON.gated:
            up.insert(0, f"{name}_save")
            down.insert(0, f"{name}_saveb")
            inputs |= {f"{name}_save": None, f"{name}_saveb": 1}
        found[name] = (_stage(name, f"{name}_out", f"{name}_vddr", up, down, b.ce_n, b.ce_p), inputs)
    for k in BALLOON.written:
        name = f"tg{k}"
        found[name] = ([_mos(f"{name}_n", "n", f"{name}_node", f"{name}_save", f"{name}_w", "0", b.tg_n),
                        _mos(f"{name}_p", "p", f"{name}_node", f"{name}_saveb", f"{name}_w", f"{name}_vddr", b.tg_p)],
                       {f"{name}_node": stored[k], f"{name}_save": None, f"{name}_saveb": 1, f"{name}_w": None})
        name = f"saveb{k}"
        found[name] = (_stage(name, f"{name}_out", f"{name}_vddr", [f"{name}_save"], [f"{name}_save"], b.inv_n, b.inv_p),
                       {f"{name}_save": None})
    found["read"] = (_stage("read", "read_out", "read_vddr", ["read_a", "read_c"], ["read_a", "read_c"],
                            f.read_n, f.read_p),
                     {"read_a": stored[BALLOON.q], "read_c": stored[rdff.READ]})
    found["bq"] = (_stage("bq", "bq_out", "bq_vddr", ["bq_rd"], ["bq_rd"], f.bq_n, f.bq_p), {"bq_rd": 1 - v})
    found["restoreb"] = (_stage("restoreb", "restoreb_out", "restoreb_vddr", ["restoreb_in"], ["restoreb_in"],
                                f.inv_n, f.inv_p), {"restoreb_in": None})
    found["restore"] = ([_mos("restore_n", "n", "restore_sa", "restore_gate", "restore_bq", "0", f.restore_n),
                         _mos("restore_p", "p", "restore_sa", "restore_gateb", "restore_bq", "restore_vddr", f.restore_p)],
                        {"restore_bq": v, "restore_gate": None, "restore_gateb": 1, "restore_sa": None})
    return found


def test_every_vddr_stage_is_counted_once():
    devices = rdff.netlist().devices
    island = [m for m in devices if re.match(r"M[NP]_(CE|TG|INV|READ|BQ|RESTORE)", m.name)]
    assert {m.name for m in devices if "VDDR" in (m.d, m.s, m.b)} <= {m.name for m in island}
    for v in VALUES:
        written = [line for lines, _ in stages(v).values() for line in lines]
        for kind in "np":
            assert sum(f" sg13_lv_{kind}mos " in line for line in written) == sum(m.kind == kind for m in island)


def test_sleep_vddr_current_is_the_stages_leakage_summed(tt, figures, tmp_path):
    hand = {}
    for v in VALUES:
        found = stages(v)
        lines = [f"{rdff.NAME} VDDR stages one by one, stored {v}, VDDV side at 0", *spice.model_lines(tt)]
        for name, (devices, inputs) in found.items():
            lines += devices + [f"v{name}_vddr {name}_vddr 0 {{vdd}}"]
            lines += [f"v{net} {net} 0 {_level(level)}" for net, level in inputs.items()]
        drawn = [f"v{name}_vddr" for name in found]
        drawn += [f"v{net}" for _, inputs in found.values() for net, level in inputs.items() if level]
        lines += [".control", "op", *(f"let drawn_{source} = -i({source})" for source in drawn),
                  f"print {' '.join(f'drawn_{source}' for source in drawn)}", ".endc", ".end"]
        folder = tmp_path / f"stored{v}"
        log = spice.run(folder, "\n".join(lines) + "\n", [])
        read = measures(log, [f"drawn_{source}" for source in drawn], str(folder / "run.out"))
        hand[v] = sum(read.values()) * 1e9
    total = max(hand.values())
    assert _agree(total, figures["sleep_vddr_na"], LEAKAGE_BOUND), \
        (f"hand {total:.4g} nA (stored 0: {hand[0]:.4g}, stored 1: {hand[1]:.4g}), "
         f"deck {figures['sleep_vddr_na']:.4g} nA")
