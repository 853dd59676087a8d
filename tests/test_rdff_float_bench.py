from __future__ import annotations

import re
import tomllib
from pathlib import Path

import pytest

from blstash import balloon as bl
from blstash import schematic
from blstash.cells import rdff
from blstash.char import spice

import floatbench
from floatbench import LOADS, LOST_NA, NAMES, expected, figures, read_waves, run

REPO = Path(__file__).resolve().parents[1]
DECK = REPO / "benches" / "rdff_r4_float.sp"
LIMITS = REPO / "signoff" / "blstash.limits.toml"
CELL = rdff.NAME
ROW = "rdff_r4_float_current"
NOT_HELD = "a stored state was not held through the sweep"


def deck(header: list[str], waves: str = "") -> str:
    return floatbench.deck(DECK, header, waves)


def row() -> dict:
    rows = {r["name"]: r for r in tomllib.loads(LIMITS.read_text())["spec"]}
    return rows[ROW]


# the printed figures, by name (spice.printed's errors: tests/test_char_spice.py)

LOG = "\n".join(f"{name} = 1.000000e+00" for name in NAMES) + "\n"


def test_figures_parse():
    assert figures(LOG, "run.out") == dict.fromkeys(NAMES, 1.0)


# the deck's wiring

def test_the_row_reads_the_decks_figure():
    assert row()["figure"] == f"{DECK.stem}.excess_na"
    assert row()["cell"] == CELL


def test_the_nodesets_are_the_balloons_stored_states():
    text = DECK.read_text().replace("\n+", " ")
    set_to = {(int(s), int(k)): {"0": 0, "{vdd}": 1}[level]
              for s, k, level in re.findall(r"v\(xstate(\d)\.n(\d+)\)=(\S+)", text)}
    b = bl.balloon(rdff.RECOVER)
    assert set_to == {(s, k): level for s in (0, 1) for k, level in b.stored(s).items()}
    assert re.findall(r"v\(xstate(\d)\.bq\)=(\S+)", text) == [("0", "0"), ("1", "{vdd}")]
    # the state check takes the nodes that store D from its first loop
    odd = " ".join(f"n{k}" for k, follows in sorted(b.follows_d.items()) if follows)
    even = " ".join(f"n{k}" for k, follows in sorted(b.follows_d.items()) if not follows)
    assert odd == " ".join(f"n{k}" for k in range(1, 24, 2))
    assert re.search(rf"^foreach node {odd}$", text, re.MULTILINE)
    assert re.search(rf"^foreach node {even}$", text, re.MULTILINE)
    assert "let held_states = (kept0 eq 25) + (kept1 eq 25)" in text


# N1 and N2 hold the state, each pulled through 1 kohm towards the inverse of the other, and
# the other nodes and BQ copy them. W has a 1 Mohm load, so the source on it carries V(W) / 1 Mohm.
# Each state draws its own current from VDDR, in nA, a + b W with a bump of p at W = 0.5 V
# that is gone 0.05 V either side. A moved node is pulled towards the other rail by a fraction
# of VDD at W = 0.5 V alone, in one state.
STAND_IN = """\
.subckt bl_rdff_r4_x1 D CLK SAVE RESTORE Q VDDR VDDV VSS
bone one VSS v = V(VDDR) / (1 + exp(40 * (V(N2) / V(VDDR) - 0.5)))
rone one N1 1k
btwo two VSS v = V(VDDR) / (1 + exp(40 * (V(N1) / V(VDDR) - 0.5)))
rtwo two N2 1k
rw W VSS 1meg
bout Q VSS v = 0
{copies}
bload VDDR VSS i = 1e-9 * (V(N2) / V(VDDR) * ({load0}) + V(N1) / V(VDDR) * ({load1}))
.ends
"""

BUMP = "max(0, 1 - abs(V(W) - 0.5) / 0.05)"
COPIES = tuple(f"N{k}" for k in range(3, 25)) + ("BQ",)


def stand_in(loads, moved=()) -> str:
    copies = []
    for node in COPIES:
        level = "V(N2)" if node != "BQ" and int(node[1:]) % 2 == 0 else "V(N1)"
        line = f"b{node.lower()} {node} VSS v = {level}"
        for name, state, fraction in moved:
            if name == node:
                holder = "V(N1)" if state else "V(N2)"
                line += (f" + {fraction} * (V(VDDR) - 2 * {level}) * {holder} / V(VDDR)"
                         " * (abs(V(W) - 0.5) < 0.01 ? 1 : 0)")
        copies.append(line)
    load0, load1 = (f"{a} + {b} * V(W) + {p} * {BUMP}" for a, b, p in loads)
    return STAND_IN.format(copies="\n".join(copies), load0=load0, load1=load1)


@pytest.mark.parametrize("vdd", [1.2, 1.08])
@pytest.mark.parametrize("case", LOADS)
def test_figures_on_the_stand_in(case, vdd, tmp_path):
    loads = LOADS[case]
    log, found = run(tmp_path, deck([f".param vdd={vdd}", stand_in(loads)], "v(w) i(vw0) i(vw1)"))
    assert found["held_states"] == 2 and NOT_HELD not in log
    for name, value in expected(loads, vdd).items():
        assert found[name] == pytest.approx(value, rel=1e-6, abs=1e-6), name
    waves = read_waves(tmp_path / "sweep.txt")
    assert waves["v(w)"][0] == 0 and waves["v(w)"][-1] == pytest.approx(vdd, abs=1e-9)
    # each source drives its own flop's W and nothing else
    for state in (0, 1):
        assert waves[f"i(vw{state})"] == pytest.approx([-w / 1e6 for w in waves["v(w)"]], rel=1e-6, abs=1e-15)


# Excess just either side of the row's limit, in each state: the other state rises 0.5 nA/V
# and the bump sits on a slope of 0.5 nA/V, so the excess is the bump plus 0.25 nA.
@pytest.mark.parametrize("state", [0, 1])
@pytest.mark.parametrize("margin", [-0.01, 0.01])
def test_excess_either_side_of_the_limit(state, margin, tmp_path):
    limit = row()["max"]
    near = (1.0, 0.5, limit + margin - 0.25)
    loads = (near, (1.0, 0.5, 0.0)) if state == 0 else ((1.0, 0.5, 0.0), near)
    _, found = run(tmp_path, deck([".param vdd=1.2", stand_in(loads)]))
    assert expected(loads, 1.2)[f"excess_{state}_na"] == pytest.approx(limit + margin)
    assert found["excess_na"] == pytest.approx(limit + margin, rel=1e-6)
    assert found[f"excess_{state}_na"] == found["excess_na"]
    assert (found["excess_na"] <= limit) == (margin < 0)


@pytest.mark.parametrize("node", ["BQ", "N3", "N24"])
@pytest.mark.parametrize("state", [0, 1])
@pytest.mark.parametrize("fraction, held", [(0.09, True), (0.11, False)])
def test_a_node_off_its_level_at_one_point(node, state, fraction, held, tmp_path):
    loads = LOADS["bump_in_state1"]
    stand = stand_in(loads, [(node, state, fraction)])
    log, found = run(tmp_path, deck([".param vdd=1.2", stand], f"v(xstate{state}.{node.lower()})"))
    right = expected(loads, 1.2)
    assert found["held_states"] == (2 if held else 1)
    assert found["excess_na"] == pytest.approx(right["excess_na"] + (0 if held else LOST_NA), rel=1e-6)
    assert (NOT_HELD in log) != held
    level = 1.2 if (state == 1) == (node != "N24") else 0.0
    wave = read_waves(tmp_path / "sweep.txt")[f"v(xstate{state}.{node.lower()})"]
    off = [abs(v - level) for v in wave]
    assert max(off) == pytest.approx(fraction * 1.2, rel=1e-6)
    assert off.index(max(off)) == 10


def test_both_states_not_held(tmp_path):
    loads = LOADS["bump_in_state0"]
    stand = stand_in(loads, [("BQ", 0, 0.11), ("BQ", 1, 0.11)])
    _, found = run(tmp_path, deck([".param vdd=1.08", stand]))
    assert found["held_states"] == 0
    assert found["excess_na"] == pytest.approx(expected(loads, 1.08)["excess_na"] + 2 * LOST_NA, rel=1e-6)


# the schematic on the kit's models at tt

WAVES = ("v(w) i(vvddr0) i(vvddr1) i(vw0) i(vw1) v(xstate0.bq) v(xstate1.bq) v(xstate0.n1) v(xstate1.n1)"
         " v(xstate0.n24) v(xstate1.n24)")


@pytest.fixture(scope="module")
def tt():
    return spice.pick(["tt"], LIMITS)[0]


@pytest.fixture(scope="module")
def netlist(tmp_path_factory) -> Path:
    path = tmp_path_factory.mktemp("cell") / f"{CELL}.spice"
    path.write_text(schematic.spice(rdff.netlist()))
    return path


def kit_header(corner, netlist: Path, *more: str) -> list[str]:
    return [*spice.model_lines(corner), f".include {netlist}", *more]


@pytest.fixture(scope="module")
def kit_sweep(tt, netlist, tmp_path_factory):
    folder = tmp_path_factory.mktemp("sweep")
    log, found = run(folder, deck(kit_header(tt, netlist), WAVES), ("sweep.txt",))
    return log, found, read_waves(folder / "sweep.txt")


def test_schematic_holds_both_states_at_every_point(tt, kit_sweep):
    log, found, waves = kit_sweep
    assert found["held_states"] == 2 and NOT_HELD not in log
    assert waves["v(w)"][-1] == pytest.approx(tt.vdd, abs=1e-9)
    for state in (0, 1):
        for name, level in ((f"v(xstate{state}.bq)", state), (f"v(xstate{state}.n1)", state),
                            (f"v(xstate{state}.n24)", 1 - state)):
            assert all(abs(v - level * tt.vdd) < 0.01 * tt.vdd for v in waves[name]), name
        # W's driver has its PMOS drain in VDDV's NWell, so W at VDD over VDDV at 0 draws
        # diode current: the sources reach the cell's own W
        assert abs(waves[f"i(vw{state})"][-1]) > 1e-6


def test_schematic_figures_are_the_sweeps(kit_sweep):
    _, found, waves = kit_sweep
    for state in (0, 1):
        current = [-i * 1e9 for i in waves[f"i(vvddr{state})"]]
        assert found[f"vddr_max_{state}_na"] == pytest.approx(max(current), rel=1e-5)
        assert found[f"excess_{state}_na"] == pytest.approx(max(current) - min(current[0], current[-1]),
                                                            rel=1e-5, abs=1e-6)
    assert found["excess_na"] == max(found["excess_0_na"], found["excess_1_na"])
    assert found["vddr_max_na"] == max(found["vddr_max_0_na"], found["vddr_max_1_na"])
    assert 0 <= found["excess_na"] < found["vddr_max_na"]


@pytest.mark.parametrize("state", [0, 1])
def test_schematic_current_at_half_vdd_against_an_op(state, tt, netlist, kit_sweep, tmp_path):
    _, _, waves = kit_sweep
    half = tt.vdd / 2
    at = [k for k, w in enumerate(waves["v(w)"]) if abs(w - half) < 1e-9]
    assert len(at) == 1, f"no sweep point at {half} V"
    swept = -waves[f"i(vvddr{state})"][at[0]]

    levels = {**{f"n{k}": level for k, level in bl.balloon(rdff.RECOVER).stored(state).items()}, "bq": state}
    nodesets = " ".join(f"v(x1.{name})={'{vdd}' if level else '0'}" for name, level in levels.items())
    op = "\n".join([f"rdff_r4_float at one point: {CELL} holding {state}, w at vdd/2, by op",
                    *kit_header(tt, netlist),
                    f"x1 d clk save restore q vddr vddv 0 {CELL}",
                    "vvddr vddr 0 {vdd}", "vvddv vddv 0 0", "vd d 0 0", "vclk clk 0 0", "vsave save 0 0",
                    "vrestore restore 0 0", "vw x1.w 0 {vdd / 2}",
                    f".nodeset {nodesets}",
                    ".control", "op", "option numdgt=12", "let vddr_pa = -i(vvddr) * 1e12",
                    "let bq_mv = v(x1.bq) * 1e3", "print vddr_pa bq_mv", ".endc", ".end", ""])
    log = spice.run(tmp_path, op, [])
    values = dict(re.findall(r"^(vddr_pa|bq_mv) = (\S+)$", log, re.MULTILINE))
    assert set(values) == {"vddr_pa", "bq_mv"}, log
    assert abs(float(values["bq_mv"]) - state * tt.vdd * 1e3) < 0.1 * tt.vdd * 1e3
    single = float(values["vddr_pa"]) * 1e-12
    assert abs(swept - single) <= 0.01 * abs(single), (swept, single)


# 1 kohm to the other rail on N1 for the points at 0.35, 0.40 and 0.45 V pulls N1 off its
# level there, whether or not the balloon flips
FORCE = {
    0: "bforce 0 xstate0.n1 i = (v(step) > 0.32 && v(step) < 0.48) ? (v(vddr0) - v(xstate0.n1)) / 1k : 0",
    1: "bforce xstate1.n1 0 i = (v(step) > 0.32 && v(step) < 0.48) ? v(xstate1.n1) / 1k : 0",
}


@pytest.mark.parametrize("state", [0, 1])
def test_schematic_forced_off_fails_the_figure(state, tt, netlist, tmp_path):
    log, found = run(tmp_path, deck(kit_header(tt, netlist, FORCE[state]), WAVES), ("sweep.txt",))
    assert found["held_states"] < 2 and NOT_HELD in log
    assert found["excess_na"] >= LOST_NA
    waves = read_waves(tmp_path / "sweep.txt")
    n1 = waves[f"v(xstate{state}.n1)"]
    assert abs(n1[0] - state * tt.vdd) < 0.1 * tt.vdd
    forced = [k for k, w in enumerate(waves["v(w)"]) if 0.32 < w < 0.48]
    assert forced and all(abs(n1[k] - state * tt.vdd) > 0.1 * tt.vdd for k in forced)
