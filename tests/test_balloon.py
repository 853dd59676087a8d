from __future__ import annotations

import re

import pytest

from blstash.balloon import CELLS, LOOP, Balloon, balloon, node, recover_of, ring
from blstash.errors import BlstashError

# the paper's Section IV wiring: CE <- (loop predecessor, node of the loop before)
PAPER_PAIRS = {
    1: (8, 22), 2: (1, 23), 3: (2, 24), 4: (3, 17), 5: (4, 18),
    10: (9, 1), 11: (10, 2), 12: (11, 3), 13: (12, 4),
    18: (17, 9), 19: (18, 10), 20: (19, 11), 21: (20, 12), 23: (22, 14),
}


def test_recover_4_has_the_paper_pairs():
    inputs = balloon(4).inputs
    assert {k: inputs[k] for k in PAPER_PAIRS} == PAPER_PAIRS


def test_recover_4_has_the_paper_write_set():
    b = balloon(4)
    assert b.q == 9
    assert b.written == (1, 3, 9, 11, 17)
    assert b.gated == (1, 3, 9, 17)


def test_recover_2_is_one_loop_with_offset_5():
    # CEn takes N(n-1) and N(n+5), counted round the loop of eight
    assert balloon(2).inputs == {1: (8, 6), 2: (1, 7), 3: (2, 8), 4: (3, 1),
                                 5: (4, 2), 6: (5, 3), 7: (6, 4), 8: (7, 5)}


@pytest.mark.parametrize("recover", [2, 3, 4])
def test_every_loop_has_eight_ces(recover):
    b = balloon(recover)
    assert len(b.loops) == recover - 1
    assert all(len(loop) == LOOP for loop in b.loops)
    assert sum(b.loops, ()) == b.nodes == tuple(range(1, LOOP * (recover - 1) + 1))


@pytest.mark.parametrize("recover", [2, 3, 4])
def test_each_ce_takes_its_predecessor_and_the_loop_before(recover):
    b = balloon(recover)
    for k, loop in enumerate(b.loops):
        before = b.loops[k - 1]
        for i, n in enumerate(loop):
            predecessor, cross = b.inputs[n]
            assert predecessor == loop[i - 1]
            assert cross in before


@pytest.mark.parametrize("recover", [2, 3, 4])
def test_q_and_every_written_node_store_d(recover):
    b = balloon(recover)
    for k in (b.q, *b.written):
        assert b.follows_d[k], f"N{k}"
        assert b.stored(0)[k] == 0 and b.stored(1)[k] == 1


@pytest.mark.parametrize("recover", [2, 3, 4])
def test_odd_nodes_store_d(recover):
    # every offset is odd, so each CE's inputs sit one place off its own parity
    b = balloon(recover)
    assert b.stored(1) == {k: k % 2 for k in b.nodes}
    assert b.stored(0) == {k: 1 - k % 2 for k in b.nodes}


def test_odd_loop_of_inverting_ces_is_rejected():
    with pytest.raises(BlstashError, match="both D and !D"):
        Balloon(2, {1: (3,), 2: (1,), 3: (2,)}, q=1, written=(1,), gated=())


def test_even_offset_is_rejected():
    # offset 2: CEn takes N(n-1) and N(n+2), one of each polarity
    with pytest.raises(BlstashError, match="both D and !D"):
        Balloon(2, ring((2,)), q=1, written=(1,), gated=())


def test_offset_7_in_one_loop_takes_the_predecessor_twice():
    with pytest.raises(BlstashError, match="CE1 has inputs"):
        Balloon(2, ring((7,)), q=1, written=(1,), gated=())


@pytest.mark.parametrize("inputs, match", [
    ({1: (2, 3, 4), 2: (1,), 3: (2,), 4: (3,)}, "CE1 has inputs"),
    ({1: (), 2: (1,)}, "CE1 has inputs"),
    ({1: (2,), 2: (1,), 3: (9,)}, "CE3 has inputs"),
    ({1: (2,), 2: (2,)}, "CE2 has inputs"),
    ({1: (2, 2), 2: (1,)}, "CE1 has inputs"),
    ({1: (2,), 2: (1,), 3: (4,), 4: (3,)}, "not connected to Q"),
])
def test_bad_inputs_are_rejected(inputs, match):
    with pytest.raises(BlstashError, match=match):
        Balloon(2, inputs, q=1, written=(1,), gated=())


@pytest.mark.parametrize("q, written, gated", [
    (3, (1,), ()),
    (1, (3,), ()),
    (1, (1,), (2,)),
])
def test_write_nodes_outside_the_balloon_are_rejected(q, written, gated):
    with pytest.raises(BlstashError, match="Q, written or gated"):
        Balloon(2, {1: (2,), 2: (1,)}, q=q, written=written, gated=gated)


@pytest.mark.parametrize("recover", [1, 5, True, 0, -2])
def test_recover_outside_2_to_4_names_the_allowed(recover):
    with pytest.raises(ValueError, match=r"recover=.*allowed: 2, 3, 4"):
        balloon(recover)


def test_float_recover_names_the_allowed():
    with pytest.raises(ValueError, match="allowed: 2, 3, 4"):
        balloon(2.0)


def test_cell_without_a_balloon_names_the_cells_that_have_one():
    with pytest.raises(BlstashError, match="bl_iso_and_x1") as e:
        recover_of("bl_iso_and_x1")
    assert all(cell in str(e.value) for cell in CELLS)


@pytest.mark.parametrize("cell", sorted(CELLS))
def test_cell_recover_matches_its_name(cell):
    assert recover_of(cell) == int(re.search(r"_r(\d)_", cell).group(1))


def test_node_names():
    b = balloon(4)
    assert node("N1", b) == 1
    assert node("N24", b) == 24


@pytest.mark.parametrize("name", ["N25", "N0", "Q", "n1", "N", "1", "N1a"])
def test_unknown_node_is_named(name):
    with pytest.raises(BlstashError, match=f"unknown node '{name}'.*N1 to N24"):
        node(name, balloon(4))


def test_superscript_digit_is_an_unknown_node():
    with pytest.raises(BlstashError, match="unknown node"):
        node("N\u00b2", balloon(4))
