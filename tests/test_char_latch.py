from __future__ import annotations

import re
import sys
from pathlib import Path

import numpy as np
import pytest

from blstash.cells import rlat
from blstash.char import latch, liberty, spice
from blstash.char.engine import Grid, Subject
from blstash.char.latch import LatchFigures, Roles
from blstash.char.measure import Thresholds
from blstash.char.spice import Corner, RunError
from blstash.errors import BlstashError

REPO = Path(__file__).resolve().parents[1]
LIMITS = REPO / "signoff" / "blstash.limits.toml"
SCHEMATIC = REPO / "spice" / "bl_rlat_r2_x1.spice"
NS, PF = 1e-9, 1e-12
TH = Thresholds()


# bisection

def test_bisect_closes_on_the_least_passing_value():
    calls = []

    def passes(x):
        calls.append(x)
        return x >= 0.3

    good, bad = latch.bisect(passes, 0.0, 1.0, 8, "made-up")
    assert bad < 0.3 <= good
    assert good - bad == pytest.approx(1.0 / 2 ** 8)
    assert len(calls) == 8 + 2


def test_bisect_fails_where_the_top_fails():
    with pytest.raises(BlstashError, match="fails even at 1000 ps"):
        latch.bisect(lambda x: x >= 2e-9, 0.0, 1e-9, 4, "made-up")


def test_bisect_fails_where_the_bottom_passes():
    with pytest.raises(BlstashError, match="passes even at -500 ps"):
        latch.bisect(lambda x: x >= -1e-9, -0.5e-9, 1e-9, 4, "made-up")


def _made_verdict(keeps_below: float, writes_above: float, calls: list):
    def verdict(x):
        calls.append(x)
        return latch.Verdict(kept=x < keeps_below, written=x > writes_above)
    return verdict


@pytest.mark.parametrize("keeps_below, writes_above", [(0.30, 0.30), (0.20, 0.55), (0.55, 0.56)])
def test_window_closes_on_both_edges(keeps_below, writes_above):
    calls = []
    (writes, not_written), (keeps, not_kept) = latch.window(_made_verdict(keeps_below, writes_above, calls),
                                                            0.0, 1.0, 8, "made-up")
    resolution = 1.0 / 2 ** 8
    assert not_written <= writes_above < writes and writes - not_written <= resolution * (1 + 1e-9)
    assert keeps < keeps_below <= not_kept and not_kept - keeps <= resolution * (1 + 1e-9)
    assert len(calls) <= 2 * 8 + 2


def test_window_fails_where_the_top_does_not_write_or_the_bottom_does_not_keep():
    with pytest.raises(BlstashError, match="not written even"):
        latch.window(_made_verdict(0.3, 2.0, []), 0.0, 1.0, 4, "made-up")
    with pytest.raises(BlstashError, match="not kept even"):
        latch.window(_made_verdict(-0.1, 0.3, []), 0.0, 1.0, 4, "made-up")


def test_window_refuses_a_run_that_both_keeps_and_writes():
    def verdict(x):
        return latch.Verdict(kept=x < 0.6, written=x > 0.4)
    with pytest.raises(BlstashError, match="both keeps and writes"):
        latch.window(verdict, 0.0, 1.0, 4, "made-up")


def test_capture_bracket_spans_zero_and_widens_with_either_ramp():
    fast, slow = latch.CONSTRAINT_SLEWS
    low, high = latch.capture_bracket(fast, fast, TH)
    assert low < 0 < high
    for d_slew, gate_slew in ((slow, fast), (fast, slow)):
        wide_low, wide_high = latch.capture_bracket(d_slew, gate_slew, TH)
        assert wide_low < low and wide_high > high


# the Liberty group of a latch

def _figures(corner: Corner) -> LatchFigures:
    grid = Grid((0.02e-9, 0.5e-9), (1e-15, 0.1e-12))
    subject = Subject("made_latch", Path("made_latch.spice"), ("D", "GATE"), ("Q",), {}, ("VSS",), ("VDDR",),
                      ("D", "GATE", "Q", "VDDR", "VSS"))
    roles = Roles("D", "GATE", "Q", {"N1": True})
    fig = LatchFigures(subject, corner, grid, roles=roles)
    tables = {name: [np.full((2, 2), value)] for name, value in
              (("cell_rise", 0.3e-9), ("cell_fall", 0.2e-9), ("rise_transition", 0.05e-9),
               ("fall_transition", 0.04e-9), ("rise_power", 1e-15), ("fall_power", 2e-15))}
    from blstash.char.cell import Timing
    fig.timings[("D", "Q")] = Timing("D", "Q", {True}, dict(tables))
    fig.timings[("GATE", "Q")] = Timing("GATE", "Q", {True, False}, {k: [v[0] * 2] for k, v in tables.items()})
    fig.charges = {"D": {"rise": [2e-15 * corner.vdd], "fall": [-2e-15 * corner.vdd]},
                   "GATE": {"rise": [3e-15 * corner.vdd], "fall": [-3e-15 * corner.vdd]}}
    fig.quiet = {("D", "!GATE&Q"): {"rise": [1e-15, 1e-15], "fall": [1e-15, 1e-15]},
                 ("GATE", "D&Q"): {"rise": [2e-15, 2e-15], "fall": [2e-15, 2e-15]}}
    fig.leakage = {"D&GATE&Q": 300e-12, "!D&!GATE&Q": 200e-12}
    fig.setup = {"rise": np.array([[0.15e-9, 0.12e-9], [0.9e-9, 1.1e-9]]), "fall": np.full((2, 2), 0.08e-9)}
    fig.hold = {"rise": np.array([[-0.14e-9, -0.11e-9], [-0.8e-9, -1.0e-9]]), "fall": np.full((2, 2), -0.07e-9)}
    fig.pulse = np.array([0.34e-9, 1.1e-9])
    return fig


@pytest.fixture(scope="module")
def tt():
    return spice.pick(["tt"], LIMITS)[0]


def _lib(corner):
    fig = _figures(corner)
    extra = liberty.Extra(area=10.0, pg_types={"VDDR": "backup_power", "VSS": "primary_ground"},
                          related_power="VDDR", related_ground="VSS")
    return liberty.parse(liberty.library("made", corner, [(fig, extra)], "a test")), fig


def test_latch_cell_states_the_latch_and_its_constraints(tt):
    lib, fig = _lib(tt)
    cell = lib.one("cell", "made_latch")
    group = cell.one("latch", "IQ")
    assert group.args == ["IQ", "IQN"] and group.attrs["enable"] == "GATE" and group.attrs["data_in"] == "D"
    assert cell.one("pin", "Q").attrs["function"] == "IQ"
    assert cell.one("pin", "GATE").attrs["clock"] == "true"

    kinds = {t.attrs["timing_type"]: t for t in cell.one("pin", "D").all("timing")}
    assert set(kinds) == {"setup_falling", "hold_falling"}
    setup = kinds["setup_falling"].one("rise_constraint").table()
    np.testing.assert_allclose(setup, fig.setup["rise"] / NS)
    np.testing.assert_allclose(kinds["hold_falling"].one("rise_constraint").table(), fig.hold["rise"] / NS)
    (pulse,) = cell.one("pin", "GATE").all("timing")
    assert pulse.attrs["timing_type"] == "min_pulse_width"
    np.testing.assert_allclose(pulse.one("rise_constraint").table().ravel(), fig.pulse / NS)


def test_latch_tables_carry_their_own_index(tt):
    lib, fig = _lib(tt)
    q = lib.one("cell", "made_latch").one("pin", "Q")
    arcs = {t.attrs["related_pin"]: t for t in q.all("timing")}
    assert arcs["D"].attrs["timing_type"] == "combinational"
    assert arcs["GATE"].attrs["timing_type"] == "rising_edge" and arcs["GATE"].attrs["timing_sense"] == "non_unate"
    rise = arcs["GATE"].one("cell_rise")
    np.testing.assert_allclose(rise.index("index_1"), np.array(fig.grid.slews) / NS)
    np.testing.assert_allclose(rise.index("index_2"), np.array(fig.grid.loads) / PF)
    np.testing.assert_allclose(rise.table(), 0.6)


def test_specify_of_a_latch_takes_the_greater_edge(tt):
    lib, fig = _lib(tt)
    lines = latch.specify(lib.one("cell", "made_latch"), fig.roles)
    assert "    (D => Q) = (0.300, 0.200);" in lines
    assert "    (posedge GATE => (Q : D)) = (0.600, 0.400);" in lines
    assert "    $setuphold(negedge GATE, D, 0.150, -0.070);" in lines
    assert "    $width(posedge GATE, 0.340);" in lines


def test_specify_of_a_latch_without_its_pulse_fails(tt):
    text = liberty.library("made", tt, [(_figures(tt), liberty.Extra(
        area=10.0, pg_types={"VDDR": "backup_power", "VSS": "primary_ground"},
        related_power="VDDR", related_ground="VSS"))], "a test")
    start = text.index("        timing_type : min_pulse_width;")
    lib = liberty.parse(text.replace("min_pulse_width", "minimum_period", 1))
    assert start > 0
    with pytest.raises(BlstashError, match="min_pulse_width"):
        latch.specify(lib.one("cell", "made_latch"), _figures(tt).roles)


def test_a_printed_q_level_that_cannot_be_read_fails():
    with pytest.raises(RunError, match="no level of Q"):
        latch._q_level("q 0 nan-ish\n", 0, 1.2, Path("made"))
    with pytest.raises(RunError, match="no level of Q"):
        latch._q_level("nothing here\n", 0, 1.2, Path("made"))
    assert latch._q_level("q 1 1.19\n", 1, 1.2, Path("made")) == 1
    assert latch._q_level("q 1 0.6\n", 1, 1.2, Path("made")) is None


# second simulations on the schematic: the bisections against plain sweeps, GATE to Q
# against a hand-written deck

@pytest.fixture(scope="module")
def schematic():
    return Subject("bl_rlat_r2_x1", SCHEMATIC, ("D", "GATE"), ("Q",), {}, ("VSS",), ("VDDR", "VDDV")).with_ports()


def _roles():
    return Roles("D", "GATE", "Q", rlat.storage(2))


def _sweep(tt, folder: Path, lags: list[float]) -> dict[float, tuple[bool, bool]]:
    """(kept, written) of each run of a plain deck: 0 stored with GATE high, GATE falls at
    1 ns and D rises `lag` after it (50% points, fast edges); judged 2.5 ns after."""
    ramp = latch.CONSTRAINT_SLEWS[0] * TH.ramp_per_slew()
    nodes = rlat.storage(2)
    deck = "\n".join([
        "* plain sweep of D's edge against GATE falling",
        *spice.model_lines(tt),
        f".include {SCHEMATIC}",
        "Xdut D GATE Q VDDR VDDV VSS bl_rlat_r2_x1",
        "VVDDR VDDR 0 {vdd}", "VVDDV VDDV 0 {vdd}", "VVSS VSS 0 0",
        f".param lag=0 r={ramp:.6g}",
        "VD D 0 pwl(0 0 {1n + lag - r/2} 0 {1n + lag + r/2} {vdd})",
        "VGATE GATE 0 pwl(0 {vdd} {1n - r/2} {vdd} {1n + r/2} 0)",
        "CQ Q 0 1f",
        ".control",
        f"foreach lag {' '.join(f'{x:.6g}' for x in lags)}",
        "  alterparam lag = $lag",
        "  reset",
        "  tran 2.5p 3.5n 0 10p",
        "  meas tran qmax max v(q)",
        "  meas tran qend find v(q) at=3.49n",
        *[f"  meas tran end{n} find v(xdut.{n}) at=3.49n" for n in nodes],
        "  echo sweep $lag $&qmax $&qend" + "".join(f" $&end{n}" for n in nodes),
        "  destroy all",
        "end",
        ".endc", ".end", ""])
    log = spice.run(folder, deck, [])
    found = {}
    for m in re.finditer(r"^sweep (.*)$", log, re.M):
        lag, qmax, q, *levels = (float(x) for x in m.group(1).split())
        after = dict(zip(nodes, levels))

        def ends_in(state):
            return abs(q - state * tt.vdd) <= 0.1 * tt.vdd and all(
                abs(after[n] - (state if f else 1 - state) * tt.vdd) <= 0.1 * tt.vdd for n, f in nodes.items())
        found[lag] = (ends_in(0) and qmax < 0.5 * tt.vdd, ends_in(1))
    assert len(found) == len(lags), log[-2000:]
    return found


SWEEP_STEP = 20e-12


@pytest.fixture(scope="module")
def captured(tt, schematic, tmp_path_factory):
    """The characteriser's window for D rising at the fastest slews, and the plain sweep."""
    fast = latch.CONSTRAINT_SLEWS[0]
    low, high = latch.capture_bracket(fast, fast, TH)
    folder = tmp_path_factory.mktemp("capture")
    count = iter(range(2 * latch.BISECT_STEPS + 2))
    found = latch.window(lambda x: latch.capture(schematic, tt, _roles(), folder / f"r{next(count)}", 1, x,
                                                 fast, fast, TH, 1e-15),
                         low, high, latch.BISECT_STEPS, "D rising")
    lags = [-k * SWEEP_STEP for k in range(16)]
    return found, _sweep(tt, folder / "sweep", lags), (high - low) / 2 ** latch.BISECT_STEPS


def test_setup_of_d_rising_against_a_plain_sweep(captured):
    ((writes, _), _), sweep, resolution = captured
    # a lead is a negative lag
    least = min(-lag for lag, (_, written) in sweep.items() if written)
    assert all(written for lag, (_, written) in sweep.items() if -lag > least)
    assert abs(writes - least) <= SWEEP_STEP + resolution


def test_hold_of_d_rising_against_a_plain_sweep(captured):
    (_, (keeps, _)), sweep, resolution = captured
    # with 0 stored, D rises after GATE falls: the least lag that keeps 0
    least = min(lag for lag, (kept, _) in sweep.items() if kept)
    assert all(kept for lag, (kept, _) in sweep.items() if lag > least)
    assert abs(-keeps - least) <= SWEEP_STEP + resolution


def test_gate_to_q_against_a_hand_written_deck(tt, schematic, tmp_path):
    slew, load = 0.0966e-9, 23.4e-15
    edge = latch.CONSTRAINT_SLEWS[0] * TH.ramp_per_slew()
    (edges,) = latch.toggle_settled(schematic, tt, _roles(), tmp_path / "char", "GATE", 0, 1, 1, None,
                                    [(0, 0, slew, load)], TH, edge)
    rising, measured = edges.rise["Q"]
    assert rising

    ramp = slew * TH.ramp_per_slew()
    deck = "\n".join([
        "* GATE to Q: 0 stored, D to 1 with GATE low, then GATE rises",
        *spice.model_lines(tt),
        f".include {SCHEMATIC}",
        "Xdut D GATE Q VDDR VDDV VSS bl_rlat_r2_x1",
        "VVDDR VDDR 0 {vdd}", "VVDDV VDDV 0 {vdd}", "VVSS VSS 0 0",
        "VD D 0 pwl(0 0 0.5n 0 0.53n {vdd})",
        f"VGATE GATE 0 pwl(0 {{vdd}} 0.1n {{vdd}} 0.13n 0 1n 0 {1e-9 + ramp:.6g} {{vdd}})",
        f"CQ Q 0 {load:.6g}",
        ".control",
        "tran 1p 3n 0 5p",
        f"meas tran delay trig v(gate) val={tt.vdd / 2:g} rise=1 targ v(q) val={tt.vdd / 2:g} rise=1",
        "echo hand $&delay",
        ".endc", ".end", ""])
    log = spice.run(tmp_path / "hand", deck, [])
    hand = float(re.search(r"^hand (\S+)$", log, re.M).group(1))
    assert measured.delay == pytest.approx(hand, rel=0.03)


# the kit's latch

def test_kit_latch_roles_come_from_its_liberty(tt):
    from blstash.char import characterise
    roles = characterise.kit_roles("sg13g2_dlhq_1", tt)
    assert (roles.d, roles.gate, roles.q) == ("D", "GATE", "Q")
    assert roles.nodes == {"qint": True, "qint_b": False}
    assert characterise.kit_roles("sg13g2_and2_1", tt) is None


def test_our_indices_are_found_in_the_kits_or_refused():
    from blstash.char import characterise
    kit = np.array([0.0186, 0.0966, 0.174, 0.3294]) * NS
    assert characterise._entries(kit, (0.0186e-9, 0.174e-9)) == [0, 2]
    assert characterise._entries(kit, (0.174e-9, 0.0186e-9)) == [2, 0]
    assert characterise._entries(kit, (0.0186e-9, 0.175e-9)) is None


# the datasheet's table against the kit latch

def _write_latch_lib(path: Path, name: str, corner, scale: float):
    fig = _figures(corner)
    fig.subject = Subject(name, Path(f"{name}.spice"), ("D", "GATE"), ("Q",), {}, ("VSS",), ("VDDR",),
                          ("D", "GATE", "Q", "VDDR", "VSS"))
    fig.setup = {k: v * scale for k, v in fig.setup.items()}
    extra = liberty.Extra(area=10.0 * scale, pg_types={"VDDR": "backup_power", "VSS": "primary_ground"},
                          related_power="VDDR", related_ground="VSS")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(liberty.library(path.stem, corner, [(fig, extra)], "a test"))


def test_latch_compare_puts_ours_beside_the_kits(tt, tmp_path):
    sys_path = str(REPO / "tools")
    sys.path.insert(0, sys_path)
    try:
        import latch_compare
    finally:
        sys.path.remove(sys_path)
    for corner in ("tt", "ss"):
        _write_latch_lib(tmp_path / "ours" / f"blstash_{corner}.lib", "bl_rlat_r2_x1", tt, 2.0)
        _write_latch_lib(tmp_path / "kit" / corner / "sg13g2_dlhq_1.lib", "sg13g2_dlhq_1", tt, 1.0)
    text = latch_compare.table(tmp_path / "ours", tmp_path / "kit")
    assert "| area (um2) | 20 | 10 | 20 | 10 |" in text
    assert "| setup, D rise (ps) | 300 | 150 | 300 | 150 |" in text
    assert "| GATE to Q, Q rise (ps) | 600 | 600 | 600 | 600 |" in text
    (tmp_path / "kit" / "ss" / "sg13g2_dlhq_1.lib").unlink()
    assert latch_compare.main(["--ours", str(tmp_path / "ours"), "--kit", str(tmp_path / "kit")]) == 1
