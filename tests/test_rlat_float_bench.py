from __future__ import annotations

import re
import tomllib
from pathlib import Path

import pytest

from blstash import balloon as bl
from blstash import schematic
from blstash.cells import rlat
from blstash.char import spice

import floatbench
from floatbench import LOADS, LOST_NA, NAMES, expected, figures, read_waves, run

REPO = Path(__file__).resolve().parents[1]
DECK = REPO / "benches" / "rlat_r2_float.sp"
CONFIG = REPO / "signoff" / "blstash.toml"
LIMITS = REPO / "signoff" / "blstash.limits.toml"
CELL = rlat.name(2)
NOT_HELD = "a stored state was not held through the sweep"


def deck(header: list[str], waves: str = "") -> str:
    return floatbench.deck(DECK, header, waves)


# the printed figures, by name (spice.printed's errors: tests/test_char_spice.py)

LOG = "\n".join(f"{name} = 1.000000e+00" for name in NAMES) + "\n"


def test_figures_parse():
    assert figures(LOG, "run.out") == dict.fromkeys(NAMES, 1.0)


# the deck's wiring

def test_signoff_runs_the_deck_for_the_row():
    benches = tomllib.loads(CONFIG.read_text())["bench"]
    assert [b["name"] for b in benches if b.get("deck") == "benches/rlat_r2_float.sp"] == ["rlat_r2_float"]
    rows = {row["name"]: row for row in tomllib.loads(LIMITS.read_text())["spec"]}
    assert rows["rlat_r2_float_current"]["figure"] == "rlat_r2_float.excess_na"
    assert rows["rlat_r2_float_current"]["cell"] == CELL


def test_the_nodesets_are_the_balloons_stored_states():
    text = DECK.read_text().replace("\n+", " ")
    set_to = {(int(s), int(k)): {"0": 0, "{vdd}": 1}[level]
              for s, k, level in re.findall(r"v\(xstate(\d)\.n(\d+)\)=(\S+)", text)}
    b = bl.balloon(2)
    assert set_to == {(s, k): level for s in (0, 1) for k, level in b.stored(s).items()}
    # the state check takes the nodes that store D from its first loop
    assert re.search(r"^foreach node n1 n3 n5 n7$", text, re.MULTILINE)
    assert re.search(r"^foreach node n2 n4 n6 n8$", text, re.MULTILINE)
    assert [k for k, follows in sorted(b.follows_d.items()) if follows] == [1, 3, 5, 7]


# N1 and N2 hold the state, each pulled through 1 kohm towards the inverse of the other, and
# the other nodes and Q copy them. Each state draws its own current from VDDR, in nA, a + b D
# with a bump of p at D = 0.5 V that is gone 0.05 V either side. A moved node is pulled
# towards the other rail by a fraction of VDD at D = 0.5 V alone, in one state.
STAND_IN = """\
.subckt bl_rlat_r2_x1 D GATE Q VDDR VDDV VSS
bone one VSS v = V(VDDR) / (1 + exp(40 * (V(N2) / V(VDDR) - 0.5)))
rone one N1 1k
btwo two VSS v = V(VDDR) / (1 + exp(40 * (V(N1) / V(VDDR) - 0.5)))
rtwo two N2 1k
{copies}
bload VDDR VSS i = 1e-9 * (V(N2) / V(VDDR) * ({load0}) + V(N1) / V(VDDR) * ({load1}))
.ends
"""

BUMP = "max(0, 1 - abs(V(D) - 0.5) / 0.05)"


def stand_in(loads, moved=()) -> str:
    copies = []
    for node in ("N3", "N4", "N5", "N6", "N7", "N8", "Q"):
        level = "V(N2)" if node in ("N4", "N6", "N8") else "V(N1)"
        line = f"b{node.lower()} {node} VSS v = {level}"
        for name, state, fraction in moved:
            if name == node:
                holder = "V(N1)" if state else "V(N2)"
                line += (f" + {fraction} * (V(VDDR) - 2 * {level}) * {holder} / V(VDDR)"
                         " * (abs(V(D) - 0.5) < 0.01 ? 1 : 0)")
        copies.append(line)
    load0, load1 = (f"{a} + {b} * V(D) + {p} * {BUMP}" for a, b, p in loads)
    return STAND_IN.format(copies="\n".join(copies), load0=load0, load1=load1)


@pytest.mark.parametrize("vdd", [1.2, 1.08])
@pytest.mark.parametrize("case", LOADS)
def test_figures_on_the_stand_in(case, vdd, tmp_path):
    loads = LOADS[case]
    log, found = run(tmp_path, deck([f".param vdd={vdd}", stand_in(loads)], "v(d)"))
    assert found["held_states"] == 2 and NOT_HELD not in log
    for name, value in expected(loads, vdd).items():
        assert found[name] == pytest.approx(value, rel=1e-6, abs=1e-6), name
    d = read_waves(tmp_path / "sweep.txt")["v(d)"]
    assert d[0] == 0 and d[-1] == pytest.approx(vdd, abs=1e-9)


@pytest.mark.parametrize("node", ["Q", "N3", "N8"])
@pytest.mark.parametrize("state", [0, 1])
@pytest.mark.parametrize("fraction, held", [(0.09, True), (0.11, False)])
def test_a_node_off_its_level_at_one_point(node, state, fraction, held, tmp_path):
    loads = LOADS["bump_in_state1"]
    stand = stand_in(loads, [(node, state, fraction)])
    log, found = run(tmp_path, deck([".param vdd=1.2", stand], f"v(q{state})"))
    right = expected(loads, 1.2)
    assert found["held_states"] == (2 if held else 1)
    assert found["excess_na"] == pytest.approx(right["excess_na"] + (0 if held else LOST_NA), rel=1e-6)
    assert (NOT_HELD in log) != held
    if node == "Q":
        q = read_waves(tmp_path / "sweep.txt")[f"v(q{state})"]
        off = [abs(v - (1.2 if state else 0.0)) for v in q]
        assert max(off) == pytest.approx(fraction * 1.2, rel=1e-6)
        assert off.index(max(off)) == 10


def test_both_states_not_held(tmp_path):
    loads = LOADS["bump_in_state0"]
    stand = stand_in(loads, [("Q", 0, 0.11), ("Q", 1, 0.11)])
    _, found = run(tmp_path, deck([".param vdd=1.08", stand]))
    assert found["held_states"] == 0
    assert found["excess_na"] == pytest.approx(expected(loads, 1.08)["excess_na"] + 2 * LOST_NA, rel=1e-6)


# the schematic on the kit's models at tt

WAVES = "v(d) i(vvddr0) i(vvddr1) v(q0) v(q1) v(xstate0.n1) v(xstate1.n1)"


@pytest.fixture(scope="module")
def tt():
    return spice.pick(["tt"], LIMITS)[0]


@pytest.fixture(scope="module")
def netlist(tmp_path_factory) -> Path:
    path = tmp_path_factory.mktemp("cell") / f"{CELL}.spice"
    path.write_text(schematic.spice(rlat.netlist(2)))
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
    assert waves["v(d)"][-1] == pytest.approx(tt.vdd, abs=1e-9)
    for state in (0, 1):
        for name in (f"v(q{state})", f"v(xstate{state}.n1)"):
            assert all(abs(v - state * tt.vdd) < 0.01 * tt.vdd for v in waves[name]), name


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


def test_schematic_current_at_half_vdd_against_an_op(tt, netlist, kit_sweep, tmp_path):
    _, _, waves = kit_sweep
    half = tt.vdd / 2
    at = [k for k, d in enumerate(waves["v(d)"]) if abs(d - half) < 1e-9]
    assert len(at) == 1, f"no sweep point at {half} V"
    swept = -waves["i(vvddr0)"][at[0]]

    nodesets = " ".join(f"v(xstate0.n{k})={'{vdd}' if level else '0'}"
                        for k, level in sorted(bl.balloon(2).stored(0).items()))
    op = "\n".join([f"rlat_r2_float at one point: {CELL} holding 0, d at vdd/2, by op",
                    *kit_header(tt, netlist),
                    f"xstate0 d gate q0 vddr0 vddv 0 {CELL}",
                    "vvddr0 vddr0 0 {vdd}", "vvddv vddv 0 {vdd}", "vgate gate 0 0", "vd d 0 {vdd / 2}",
                    f".nodeset {nodesets}",
                    ".control", "op", "option numdgt=12", "let vddr_pa = -i(vvddr0) * 1e12",
                    "let q0_mv = v(q0) * 1e3", "print vddr_pa q0_mv", ".endc", ".end", ""])
    log = spice.run(tmp_path, op, [])
    values = dict(re.findall(r"^(vddr_pa|q0_mv) = (\S+)$", log, re.MULTILINE))
    assert set(values) == {"vddr_pa", "q0_mv"}, log
    assert float(values["q0_mv"]) < 0.1 * tt.vdd * 1e3
    single = float(values["vddr_pa"]) * 1e-12
    assert abs(swept - single) <= max(0.01 * abs(single), 1e-12), (swept, single)


# 1 kohm to the other rail on N1 for the points at 0.35, 0.40 and 0.45 V flips the whole
# balloon, and the flip outlasts the pull because each point starts from the one before. The
# first of those points needs gmin stepping, which can flip the other latch as well.
FORCE = {
    0: "bforce 0 xstate0.n1 i = (v(step) > 0.32 && v(step) < 0.48) ? (v(vddr0) - v(xstate0.n1)) / 1k : 0",
    1: "bforce xstate1.n1 0 i = (v(step) > 0.32 && v(step) < 0.48) ? v(xstate1.n1) / 1k : 0",
}


@pytest.mark.parametrize("state", [0, 1])
def test_schematic_forced_over_fails_the_figure(state, tt, netlist, tmp_path):
    log, found = run(tmp_path, deck(kit_header(tt, netlist, FORCE[state]), WAVES), ("sweep.txt",))
    assert found["held_states"] < 2 and NOT_HELD in log
    assert found["excess_na"] >= LOST_NA
    q = read_waves(tmp_path / "sweep.txt")[f"v(q{state})"]
    assert abs(q[0] - state * tt.vdd) < 0.1 * tt.vdd
    assert abs(q[-1] - (1 - state) * tt.vdd) < 0.1 * tt.vdd
