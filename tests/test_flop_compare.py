from __future__ import annotations

import importlib.util
import re
import sys
from pathlib import Path

import pytest

from blstash import schematic
from blstash.cells import rdff
from blstash.char import spice
from blstash.errors import BlstashError

ROOT = Path(__file__).resolve().parents[1]
_spec = importlib.util.spec_from_file_location("flop_compare", ROOT / "tools" / "flop_compare.py")
compare = importlib.util.module_from_spec(_spec)
sys.modules["flop_compare"] = compare
_spec.loader.exec_module(compare)

DECK = ROOT / compare.DECK
LIMITS = ROOT / "signoff" / "blstash.limits.toml"


@pytest.fixture(scope="module")
def tt():
    return spice.pick(["tt"], LIMITS)[0]


# the netlist parser

MADE_UP = """\
* two made-up cells
.subckt made_up A Y VDD VSS
XN1 Y A VSS VSS sg13_lv_nmos w=420.00n l=130.00n ng=1 m=1
XP1 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=2 m=1
XP2 Y A VDD VDD sg13_lv_pmos
+ w=0.5u l=0.13u ng=1 m=3
XN2 Y A VSS VSS sg13_hv_nmos w = 2u l=0.45u
.ends
.subckt other A Y VDD VSS
XN9 Y A VSS VSS sg13_lv_nmos w=9u l=130n
.ends
"""


def test_a_made_up_cell():
    cell = compare.parse_subckt(MADE_UP, "made_up", "made_up.spice")
    assert cell.ports == ("A", "Y", "VDD", "VSS")
    assert [(d.name, d.model, d.ng, d.m) for d in cell.devices] == [
        ("XN1", "sg13_lv_nmos", 1, 1), ("XP1", "sg13_lv_pmos", 2, 1),
        ("XP2", "sg13_lv_pmos", 1, 3), ("XN2", "sg13_hv_nmos", 1, 1)]
    # XP2's m=3 counts three devices and three widths; XP1's two fingers share its w
    assert cell.count() == 1 + 1 + 3 + 1
    assert cell.width_um() == pytest.approx(0.42 + 1.12 + 3 * 0.5 + 2.0)


def test_the_other_cell_is_not_read_into_the_first():
    cell = compare.parse_subckt(MADE_UP, "other", "made_up.spice")
    assert cell.count() == 1 and cell.width_um() == pytest.approx(9.0)


@pytest.mark.parametrize("text, value", [("420.00n", 420e-9), ("1.12u", 1.12e-6), ("2meg", 2e6),
                                         ("1e-6", 1e-6), ("3", 3.0), (".5U", 0.5e-6)])
def test_numbers(text, value):
    assert compare.number(text, "f.spice", "w") == pytest.approx(value)


def test_a_missing_subckt_is_an_error():
    with pytest.raises(BlstashError, match=r"made_up.spice: 0 .subckt no_such_cell, expected one"):
        compare.parse_subckt(MADE_UP, "no_such_cell", "made_up.spice")


def test_a_subckt_twice_is_an_error():
    with pytest.raises(BlstashError, match=r"made_up.spice: 2 .subckt other"):
        compare.parse_subckt(MADE_UP + MADE_UP, "other", "made_up.spice")


def test_a_subckt_without_ends_is_an_error():
    text = MADE_UP.split(".subckt other")[0].replace(".ends\n", "")
    with pytest.raises(BlstashError, match=r"made_up.spice: .subckt made_up has no .ends"):
        compare.parse_subckt(text, "made_up", "made_up.spice")


GARBLED = {
    "XN1 Y A VSS VSS sg13_lv_nmos w=4x2n l=130n": r"line 3: XN1 w '4x2n' is not a number",
    "XN1 Y A VSS VSS sg13_lv_nmos w= l=130n": r"line 3: XN1 w 'l=130n' is not a number",
    "XN1 Y A VSS sg13_lv_nmos w=420n l=130n": r"line 3: 'XN1 Y A VSS sg13_lv_nmos w=420n l=130n' is no MOS device",
    "XN1 Y A VSS VSS sg13_lv_nmosx w=420n": r"line 3: 'XN1 Y A VSS VSS sg13_lv_nmosx w=420n' is no MOS device",
    "R1 Y A 1k": r"line 3: 'R1 Y A 1k' is no MOS device",
    "XN1 Y A VSS VSS sg13_lv_nmos l=130n": r"line 3: XN1 has no w",
    "XN1 Y A VSS VSS sg13_lv_nmos w=420n ng=1.5": r"line 3: XN1 ng=1.5 is not a whole number",
    "XN1 Y A VSS VSS sg13_lv_nmos w=420n m=0": r"line 3: XN1 m=0 is not a whole number",
    "XN1 Y A VSS VSS sg13_lv_nmos w=-420n": r"line 3: XN1 w=-420n is not above 0",
    "XN1 Y A w=420n VSS VSS sg13_lv_nmos": r"line 3: 'XN1 Y A w=420n VSS VSS sg13_lv_nmos' has a node after",
}


@pytest.mark.parametrize("line", GARBLED)
def test_a_garbled_line_is_an_error(line):
    text = MADE_UP.replace("XN1 Y A VSS VSS sg13_lv_nmos w=420.00n l=130.00n ng=1 m=1", line)
    with pytest.raises(BlstashError, match=rf"^made_up.spice {GARBLED[line]}"):
        compare.parse_subckt(text, "made_up", "made_up.spice")


def test_a_continuation_of_nothing_is_an_error():
    with pytest.raises(BlstashError, match=r"made_up.spice: line 1 continues no line"):
        compare.parse_subckt("+ w=1u\n" + MADE_UP, "made_up", "made_up.spice")


def test_an_empty_subckt_is_an_error():
    with pytest.raises(BlstashError, match=r"made_up.spice: .subckt empty holds no device"):
        compare.parse_subckt(".subckt empty A\n.ends\n", "empty", "made_up.spice")


# the two cells and their wrappers

def test_our_cell_is_its_netlist_description():
    cell, _ = compare.our_cell()
    devices = rdff.netlist().devices
    assert cell.ports == rdff.PORTS
    assert cell.count() == len(devices)
    assert cell.width_um() == pytest.approx(sum(d.w for d in devices) / 1000)


def test_the_wrappers_wire_each_pin_by_name():
    kit, include = compare.kit_cell()
    assert include == f".include {compare.kit_netlist()}"
    lines = {c.name: compare.wrapper(c, "").splitlines()[2] for c in (kit, compare.our_cell()[0])}
    nets = {"Q": "Q", "Q_N": "q_n", "CLK": "CLK", "D": "D", "RESET_B": "VDD", "VDD": "VDD", "VSS": "VSS"}
    assert lines[kit.name] == f"x1 {' '.join(nets[p] for p in kit.ports)} {kit.name}"
    assert lines[rdff.NAME] == f"x1 D CLK VSS VSS Q VDD VDD VSS {rdff.NAME}"


def test_a_cell_with_other_ports_is_an_error():
    cell = compare.parse_subckt(MADE_UP, "made_up", "made_up.spice")
    with pytest.raises(BlstashError, match=r"made_up: ports A Y VDD VSS are not the pins the bench wires"):
        compare.wrapper(cell, "")
    renamed = compare.Cell(rdff.NAME, rdff.PORTS[:-1] + ("GND",), cell.devices)
    with pytest.raises(BlstashError, match=rf"{rdff.NAME}: ports .* GND are not the pins"):
        compare.wrapper(renamed, "")


# the printed figures

LOG = "clk_to_q_rise_ps = 3.300000e+02\nclk_to_q_fall_ps = 3.400000e+02\n"


def test_figures_parse():
    assert compare.figures(LOG, "run.out") == {"clk_to_q_rise_ps": 330.0, "clk_to_q_fall_ps": 340.0}


@pytest.mark.parametrize("log, message", [
    (LOG.replace("clk_to_q_fall_ps = 3.400000e+02\n", ""), r"run.out: clk_to_q_fall_ps printed 0 times"),
    (LOG + LOG, r"run.out: clk_to_q_rise_ps printed 2 times"),
    (LOG.replace("3.300000e+02", "nan"), r"run.out: clk_to_q_rise_ps = 'nan' is not a number"),
    (LOG.replace("3.300000e+02", "-1.0e+00"), r"run.out: clk_to_q_rise_ps = -1.0 is not a delay above 0"),
    (LOG.replace("3.400000e+02", "3.4e+02 ps"), r"run.out: clk_to_q_fall_ps = '3.4e\+02 ps' is not a number"),
    (LOG + "flop_clk_to_q: q did not follow d\n", r"run.out: Q did not follow D"),
])
def test_a_bad_log_is_an_error(log, message):
    with pytest.raises(BlstashError, match=message):
        compare.figures(log, "run.out")


# the bench's slew and load against the kit's index

def test_the_stated_slew_and_load_are_kit_index_entries(tt):
    slew, load, _ = compare.stated(DECK)
    text = compare.index_entries(tt, DECK)
    assert f"CLK slew {slew * 1e12:g} ps" in text and f"Q load {load * 1e15:g} fF" in text


@pytest.mark.parametrize("old, new, message", [
    ("slew=96.6p", "slew=100p", r"changed.sp: CLK slew 1e-10 is not in index_1"),
    ("load=23.4f", "load=10f", r"changed.sp: Q load 1e-14 is not in index_2"),
    ("{slew / 0.6}", "{slew / 0.8}", r"changed.sp: the CLK ramp is slew / 0.8, but .* from 20% to 80% \(slew / 0.6\)"),
])
def test_a_slew_or_load_off_the_index_is_an_error(old, new, message, tt, tmp_path):
    text = DECK.read_text()
    assert old in text
    deck = tmp_path / "changed.sp"
    deck.write_text(text.replace(old, new))
    with pytest.raises(BlstashError, match=message):
        compare.index_entries(tt, deck)


def test_a_deck_without_its_params_is_an_error(tmp_path):
    deck = tmp_path / "flop_clk_to_q.sp"
    deck.write_text(DECK.read_text().replace(".param slew=96.6p load=23.4f", ""))
    with pytest.raises(BlstashError, match=r"flop_clk_to_q.sp: no .param slew and load"):
        compare.stated(deck)


# the bench on stand-in flops

# The bench's CLK rises at 1, 5 and 9 ns. This stand-in's Q crosses half VDD at 5.3 ns rising
# and at 9.4 ns falling.
IDEAL = ".subckt dut D CLK Q VDD VSS\nvq Q VSS pwl(0 0 5.2n 0 5.4n {vdd} 9.3n {vdd} 9.5n 0)\n.ends\n"


def test_the_bench_on_a_stand_in_with_known_crossings(tt, tmp_path):
    slew, _, share = compare.stated(DECK)
    half_ramp = slew / share / 2
    found = compare.bench(tt, IDEAL, tmp_path, DECK)
    assert found["clk_to_q_rise_ps"] == pytest.approx((5.3e-9 - 5e-9 - half_ramp) * 1e12, abs=0.01)
    assert found["clk_to_q_fall_ps"] == pytest.approx((9.4e-9 - 9e-9 - half_ramp) * 1e12, abs=0.01)


# Q that passes D, Q that inverts D one edge late, and Q stuck low
WRONG = {
    "transparent": "bq Q VSS v = v(D)",
    "inverted": "vq Q VSS pwl(0 {vdd} 5.2n {vdd} 5.4n 0 9.3n 0 9.5n {vdd})",
    "stuck": "rq Q VSS 1k",
}


@pytest.mark.parametrize("case", WRONG)
def test_a_q_that_does_not_follow_d_is_an_error(case, tt, tmp_path):
    dut = f".subckt dut D CLK Q VDD VSS\n{WRONG[case]}\n.ends\n"
    with pytest.raises(BlstashError, match=r"run.out: Q did not follow D"):
        compare.bench(tt, dut, tmp_path, DECK)


# our flop at tt against a second deck: the cell wired directly, two edges 2 ns
# apart with D moving 1 ns ahead, and .meas statements

HAND = """\
flop_clk_to_q second deck: {cell} at tt, .meas statements
{models}
.include {netlist}
x1 d clk save restore q vddr vddv 0 {cell}
cq q 0 {load}
vvddr vddr 0 {{vdd}}
vvddv vddv 0 {{vdd}}
vsave save 0 0
vrestore restore 0 0
vclk clk 0 pwl(0 0 1n 0 {e1} {{vdd}} 1.5n {{vdd}} {f1} 0 3n 0 {e2} {{vdd}} 3.5n {{vdd}} {f2} 0 5n 0 {e3} {{vdd}})
vd d 0 pwl(0 0 2n 0 2.1n {{vdd}} 4n {{vdd}} 4.1n 0)
.tran 5p 6n
.meas tran hand_rise trig v(clk) val={{vdd / 2}} td=2.5n rise=1 targ v(q) val={{vdd / 2}} td=2.5n rise=1
.meas tran hand_fall trig v(clk) val={{vdd / 2}} td=4.5n rise=1 targ v(q) val={{vdd / 2}} td=4.5n fall=1
.meas tran hand_q_low find v(q) at=2.9n
.meas tran hand_q_high find v(q) at=4.9n
.end
"""


def test_our_flop_against_a_hand_written_deck(tt, tmp_path):
    slew, load, share = compare.stated(DECK)
    ramp = slew / share
    cell, netlist = compare.our_cell()
    found = compare.bench(tt, compare.wrapper(cell, netlist), tmp_path / "bench", DECK)

    path = tmp_path / f"{rdff.NAME}.spice"
    path.write_text(schematic.spice(rdff.netlist()))
    edges = {f"e{k}": f"{start + ramp:.6g}" for k, start in ((1, 1e-9), (2, 3e-9), (3, 5e-9))}
    falls = {f"f{k}": f"{start + ramp:.6g}" for k, start in ((1, 1.5e-9), (2, 3.5e-9))}
    deck = HAND.format(cell=rdff.NAME, models="\n".join(spice.model_lines(tt)), netlist=path,
                       load=f"{load:g}", **edges, **falls)
    log = spice.run(tmp_path / "hand", deck, [])
    hand = {k: float(v) for k, v in re.findall(r"^(hand_\w+)\s*=\s*(\S+)", log, re.M)}
    assert set(hand) == {"hand_rise", "hand_fall", "hand_q_low", "hand_q_high"}, log
    assert hand["hand_q_low"] < 0.1 * tt.vdd and hand["hand_q_high"] > 0.9 * tt.vdd
    assert found["clk_to_q_rise_ps"] == pytest.approx(hand["hand_rise"] * 1e12, rel=0.05)
    assert found["clk_to_q_fall_ps"] == pytest.approx(hand["hand_fall"] * 1e12, rel=0.05)
