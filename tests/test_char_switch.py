from __future__ import annotations

from pathlib import Path

import pytest

from blstash.char import spice, switch
from blstash.char.switch import Network
from blstash.errors import BlstashError

REPO = Path(__file__).resolve().parents[1]
LIMITS = REPO / "signoff" / "blstash.limits.toml"

# X0 is the buffer's PMOS and X2 an NMOS across the switch: neither is a finger. X3 and X4
# are fingers written drain first and source first.
EXTRACTED = """\
* extracted with wire resistance
.subckt bl_hdrsw_x2 SLEEP SLEEP_ACK VDDR VDDV VSS
X0 gate SLEEP VDDR__a VDDR sg13_lv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.13u
X1 gate SLEEP VSS VSS sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.13u
X2 VDDV gate VDDR VSS sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.13u
X3 VDDV__a gate VDDR__b VDDR__c sg13_lv_pmos ad=1.083p pd=11.78u as=1.083p ps=11.78u w=5.7u l=0.13u
X4 VDDR__b gate VDDV__a VDDR__c sg13_lv_pmos ad=1.083p pd=11.78u as=1.083p ps=11.78u w=5.7u l=0.13u
Rw0 VDDR VDDR__b 2.5
Rw1 VDDV__a VDDV 1.5
C1 VDDV VSS 1.2f
C2 gate VSS 0.3808f
.ends
"""


# number

@pytest.mark.parametrize("text, value", [
    ("15.2205", 15.2205), ("5.7u", 5.7e-6), ("0.3808p", 0.3808e-12), ("1.2k", 1.2e3),
    ("2meg", 2e6), ("2MEG", 2e6), ("1e-3", 1e-3), ("4.5um", 4.5e-6)])
def test_number_reads_suffixes(text, value):
    assert switch.number(text, "here") == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["1.2.3", "k5", "", "five"])
def test_number_garbled_raises(text):
    with pytest.raises(BlstashError, match="here"):
        switch.number(text, "here")


def test_net_of_a_node_piece():
    assert switch.net("VDDR__b") == "VDDR"
    assert switch.net("vddv") == "VDDV"


# read

def test_read_fingers_and_wires():
    network = switch.read(EXTRACTED, "x.spice")
    assert [(s, d) for s, d, _ in network.fingers] == [("VDDR__b", "VDDV__a"), ("VDDR__b", "VDDV__a")]
    assert [w for _, _, w in network.fingers] == pytest.approx([5.7, 5.7])
    assert network.width_um == pytest.approx(11.4)
    assert network.resistors == [("VDDR", "VDDR__b", 2.5), ("VDDV__a", "VDDV", 1.5)]


def test_read_then_resistance():
    network = switch.read(EXTRACTED, "x.spice")
    assert switch.resistance(network, 1000) == pytest.approx(2.5 + 1000 / 11.4 + 1.5)


@pytest.mark.parametrize("line, match", [
    ("Q1 a b c npn", "x.spice:1: cannot read 'Q1'"),
    ("X5 VDDV gate VDDR sg13_lv_pmos", "x.spice:1: a device needs four nodes"),
    ("X5 VDDV gate VDDR VDDR sg13_lv_pmos l=0.13u", "x.spice:1: a switch finger without w"),
    ("Rw0 VDDR VDDV", "x.spice:1: a resistor needs two nodes"),
    ("Rw0 VDDR VDDV 2.5.1", "x.spice:1: '2.5.1' is no SPICE number"),
])
def test_read_bad_line_raises(line, match):
    with pytest.raises(BlstashError, match=match):
        switch.read(line + "\n" + EXTRACTED, "x.spice")


def test_read_without_fingers_raises():
    text = "\n".join(line for line in EXTRACTED.splitlines() if not line.startswith(("X3", "X4")))
    with pytest.raises(BlstashError, match="x.spice: no sg13_lv_pmos between VDDR and VDDV"):
        switch.read(text, "x.spice")


# resistance

def _pair(first: float, second: float) -> Network:
    return Network(resistors=[("VDDR", "a", 2.0), ("b", "VDDV", 1.0)],
                   fingers=[("a", "b", first), ("a", "b", second)])


def test_resistance_of_two_fingers_behind_wires():
    assert switch.resistance(_pair(5, 5), 1000) == pytest.approx(2 + 100 + 1)


def test_resistance_of_unequal_fingers_either_order():
    assert switch.resistance(_pair(2, 8), 1000) == pytest.approx(2 + 100 + 1)
    assert switch.resistance(_pair(8, 2), 1000) == pytest.approx(2 + 100 + 1)


def test_resistance_leaves_out_the_well():
    network = _pair(5, 5)
    network.resistors += [("well__a", "well__b", 300.0), ("b", "stub", 50.0)]
    assert switch.resistance(network, 1000) == pytest.approx(2 + 100 + 1)


def test_resistance_ports_not_joined_raises():
    network = Network(resistors=[("VDDR", "a", 2.0), ("b", "VDDV", 1.0)], fingers=[("c", "d", 5.0)])
    with pytest.raises(BlstashError, match="not joined"):
        switch.resistance(network, 1000)


def test_resistance_missing_port_raises():
    network = Network(resistors=[("VDDR", "a", 2.0), ("b", "VDDV__a", 1.0)], fingers=[("a", "b", 5.0)])
    with pytest.raises(BlstashError, match="no node VDDV among"):
        switch.resistance(network, 1000)


def test_resistance_zero_ohm_resistor_raises():
    network = _pair(5, 5)
    network.resistors.append(("a", "b", 0.0))
    with pytest.raises(BlstashError, match="0 ohm between a and b"):
        switch.resistance(network, 1000)


@pytest.mark.parametrize("ohm_um", [0, -1000])
def test_resistance_ohm_um_not_above_zero_raises(ohm_um):
    with pytest.raises(BlstashError, match="resistance times width"):
        switch.resistance(_pair(5, 5), ohm_um)


# ohm_um on the kit

def test_ohm_um_is_the_same_at_two_widths(tmp_path):
    tt, = spice.pick(["tt"], LIMITS)
    narrow = switch.ohm_um(tt, 2, tmp_path / "narrow")
    wide = switch.ohm_um(tt, 6, tmp_path / "wide")
    assert narrow > 0
    assert wide == pytest.approx(narrow, rel=0.1)


def test_ohm_um_is_lower_at_tt_than_at_ss(tmp_path):
    tt, ss = spice.pick(["tt", "ss"], LIMITS)
    assert switch.ohm_um(tt, 2, tmp_path / "tt") < switch.ohm_um(ss, 2, tmp_path / "ss")


# bench and estimate inputs

def test_bench_needs_its_deck_and_netlist(tmp_path):
    tt, = spice.pick(["tt"], LIMITS)
    netlist = tmp_path / "cell.spice"
    netlist.write_text(EXTRACTED)
    with pytest.raises(BlstashError, match="no such bench"):
        switch.bench(tmp_path / "none.sp", netlist, tt, tmp_path / "a")
    with pytest.raises(BlstashError, match="no such netlist"):
        switch.bench(REPO / "benches" / "hdrsw_x2.sp", tmp_path / "none.spice", tt, tmp_path / "b")


def test_bench_that_prints_nothing_fails(tmp_path):
    tt, = spice.pick(["tt"], LIMITS)
    deck = tmp_path / "quiet.sp"
    deck.write_text("quiet: a deck that prints no figure\nr1 a 0 1k\nv1 a 0 1\n.control\nop\n.endc\n.end\n")
    netlist = tmp_path / "cell.spice"
    netlist.write_text("* nothing\n")
    with pytest.raises(BlstashError, match="printed no figures"):
        switch.bench(deck, netlist, tt, tmp_path / "run")


def test_estimate_needs_the_netlist(tmp_path):
    tt, = spice.pick(["tt"], LIMITS)
    with pytest.raises(BlstashError, match="no such netlist"):
        switch.estimate(tmp_path / "none.spice", tt, tmp_path / "run")


def test_estimate_of_a_netlist_without_fingers_fails(tmp_path):
    tt, = spice.pick(["tt"], LIMITS)
    netlist = tmp_path / "cell.spice"
    netlist.write_text("Rw0 VDDR VDDV 2\n")
    with pytest.raises(BlstashError, match="no sg13_lv_pmos between VDDR and VDDV"):
        switch.estimate(netlist, tt, tmp_path / "run")
