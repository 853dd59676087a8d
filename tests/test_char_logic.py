from __future__ import annotations

import pytest

from blstash.char import logic
from blstash.char.logic import Arc
from blstash.errors import BlstashError


@pytest.mark.parametrize("text, inputs, truth", [
    ("(A&!ISO)", ("A", "ISO"), lambda v: v["A"] & (1 - v["ISO"])),
    ("(A*B)", ("A", "B"), lambda v: v["A"] & v["B"]),
    ("A+B", ("A", "B"), lambda v: v["A"] | v["B"]),
    ("!(A^B)", ("A", "B"), lambda v: 1 - (v["A"] ^ v["B"])),
    ("A+B*C", ("A", "B", "C"), lambda v: v["A"] | (v["B"] & v["C"])),
    ("!A*B", ("A", "B"), lambda v: (1 - v["A"]) & v["B"]),
    ("CLK * int_GATE", ("CLK", "int_GATE"), lambda v: v["CLK"] & v["int_GATE"]),
    ("A^1", ("A",), lambda v: 1 - v["A"]),
])
def test_parse_and_evaluate_over_every_state(text, inputs, truth):
    node = logic.parse(text)

    for levels in logic.states(inputs):
        assert logic.evaluate(node, levels) == truth(levels), levels


def test_iso_and_arcs():
    arcs = logic.arcs(("A", "ISO"), {"Y": "(A&!ISO)"})

    assert arcs == [Arc("A", "Y", {"ISO": 0}, True), Arc("ISO", "Y", {"A": 1}, False)]
    assert [a.key() for a in arcs] == ["A_Y_ISO0", "ISO_Y_A1"]


def test_iso_and_quiet_states():
    assert logic.quiet(("A", "ISO"), {"Y": "(A&!ISO)"}) == [("A", {"ISO": 1}), ("ISO", {"A": 0})]


def test_xnor_arcs_are_both_senses_and_never_quiet():
    arcs = logic.arcs(("A", "B"), {"Y": "!(A^B)"})

    assert {(a.related, a.side["B" if a.related == "A" else "A"], a.positive) for a in arcs} == {
        ("A", 0, False), ("A", 1, True), ("B", 0, False), ("B", 1, True)}
    assert logic.quiet(("A", "B"), {"Y": "!(A^B)"}) == []


def test_when_of_a_state():
    assert logic.when({"A": 1, "ISO": 0}) == "A&!ISO"
    assert logic.when({}) == ""


@pytest.mark.parametrize("text", ["A&&", "(A", "A B", "A)", "", "A&", "!", "A @ B", "()"])
def test_garbled_function_raises(text):
    with pytest.raises(BlstashError, match="function"):
        logic.parse(text)


def test_function_naming_no_input_raises():
    with pytest.raises(BlstashError, match="ISO"):
        logic.arcs(("A",), {"Y": "(A&!ISO)"})
