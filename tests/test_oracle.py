from __future__ import annotations

import itertools
from pathlib import Path
from types import SimpleNamespace

import pytest

from blstash.balloon import WRITE, Balloon, balloon, ring
from blstash.errors import BlstashError
from blstash.oracle import claims, derive, lists, proof, report, search

CASES = Path(__file__).parent / "cases"

# two cross-coupled inverters: the smallest balloon with one stored polarity
PAIR = {1: (2,), 2: (1,)}


def _trap_fails(b: Balloon, nodes) -> bool:
    # under a held upset the wrong set only grows, by CEs whose inputs are both wrong; it
    # fails when it grows to hold a trap, wrong nodes each with a wrong input, since no
    # release can clear one
    wrong = set(nodes)
    grown = True
    while grown:
        more = {k for k, ins in b.inputs.items() if k not in wrong and set(ins) <= wrong}
        grown = bool(more)
        wrong |= more
    trap = set(wrong)
    while True:
        free = {k for k in trap if not set(b.inputs[k]) & trap}
        if not free:
            return bool(trap)
        trap -= free


def _offset_1() -> Balloon:
    # offset 1: CEn takes N(n-1) and N(n+1)
    return Balloon(2, ring((1,)), q=1, written=(1, 3, 5), gated=(1, 3, 5))


@pytest.fixture(scope="module")
def run_r2():
    return claims.run(balloon(2), (), 1)


@pytest.fixture(scope="module")
def run_offset_1():
    return claims.run(_offset_1(), (), 1)


# explicit search, recover 2 (CEn <- N(n-1), N(n+5))

@pytest.mark.parametrize("d", [0, 1])
def test_one_node_upset_counts(d):
    # forced {N1}: no CE sees two wrong inputs, 1 state; released, CE1 sees N8 and N6
    # right and restores N1, 2 states
    u = search.upset(search.Network(balloon(2)), (1,), d)
    assert u.recovered and u.witness is None
    assert (u.states, u.depth) == (3, 0)


@pytest.mark.parametrize("d", [0, 1])
def test_two_node_upset_counts(d):
    # forced {N1, N3}: CE4 <- N3, N1 falls, so 2 states, depth 1. Released from {1,3} or
    # {1,3,4} wrong: {1,3} {1,3,4} {1} {3} {1,4} {3,4} {4} {} are reached, 8 states
    u = search.upset(search.Network(balloon(2)), (1, 3), d)
    assert u.recovered
    assert (u.states, u.depth) == (10, 1)


@pytest.mark.parametrize("d", [0, 1])
def test_three_adjacent_nodes_fail(d):
    # N4 (<- N3, N1) falls, then N5 (<- N4, N2), N6, N7 and N8 in turn: the whole loop
    # settles storing the other value
    net = search.Network(balloon(2))
    u = search.upset(net, (1, 2, 3), d)
    assert not u.recovered
    assert u.witness == net.stored(1 - d)


@pytest.mark.parametrize("d", [0, 1])
def test_three_nodes_that_recover(d):
    # {N1, N2, N5}: no CE outside sees two wrong inputs; released, only N1 (<- N8, N6)
    # can move, then N2 (<- N1, N7), then N5 (<- N4, N2): 1 + 4 states
    u = search.upset(search.Network(balloon(2)), (1, 2, 5), d)
    assert u.recovered
    assert (u.states, u.depth) == (5, 0)


@pytest.mark.parametrize("offsets", [(1,), (3,), (5,)])
def test_search_matches_the_trap_rule(offsets):
    b = Balloon(2, ring(offsets), q=1, written=(1,), gated=())
    net = search.Network(b)
    for size in range(1, 5):
        for nodes in itertools.combinations(b.nodes, size):
            assert search.upset(net, nodes, 0).recovered != _trap_fails(b, nodes), nodes


def test_both_stored_states_give_the_same_counts():
    # the CE rule is the same with every value inverted
    net = search.Network(balloon(2))
    for size in range(1, 4):
        for nodes in itertools.combinations(range(1, 9), size):
            low, high = (search.upset(net, nodes, d) for d in (0, 1))
            assert (low.recovered, low.states, low.depth) == (high.recovered, high.states, high.depth)


@pytest.mark.parametrize("nodes, needed", [((1,), 2), ((1, 3), 8)])
def test_search_limit_just_past_the_states_needed(nodes, needed):
    # the released phase is the larger: 2 states for {N1}, 8 for {N1, N3}
    net = search.Network(balloon(2))
    assert search.upset(net, nodes, 0, limit=needed).recovered
    with pytest.raises(search.SearchLimit, match="state limit of %d" % (needed - 1)):
        search.upset(net, nodes, 0, limit=needed - 1)


def test_failing_set_is_decided_past_the_limit():
    # one settled path to !D decides before the search that the limit bounds
    u = search.upset(search.Network(balloon(2)), (1, 2, 3), 0, limit=1)
    assert not u.recovered
    assert (u.states, u.depth) == (0, 0)


# writes

def test_tg_fighting_an_inverter_is_counted():
    # TG on N1 against ungated CE1 = !N2: writing 1 from (N1, N2) = (0, 1), N1 is X in
    # (0, 1) and (1, 1), and from (1, 1) CE2 can settle the pair at (1, 0)
    net = search.Network(Balloon(2, PAIR, q=1, written=(1,), gated=()))
    for d in (0, 1):
        w = search.write(net, d)
        assert w.complete
        assert (w.states, w.fights) == (3, 2)


def test_gated_tg_writes_the_pair_without_a_fight():
    net = search.Network(Balloon(2, PAIR, q=1, written=(1,), gated=(1,)))
    w = search.write(net, 1)
    assert w.complete and w.fights == 0


@pytest.mark.parametrize("gated, fights", [((1,), 0), ((), 2)])
def test_one_tg_cannot_write_the_ring(gated, fights):
    # every CE but CE1 sees at most one changed input, so only N1 can move
    w = search.write(search.Network(balloon(2)), 1, (1,), gated)
    assert not w.complete
    assert (w.states, w.fights) == (2, fights)


@pytest.mark.parametrize("recover", [2, 3])
def test_gated_writes_complete_without_fights(recover):
    net = search.Network(balloon(recover))
    for d in (0, 1):
        w = search.write(net, d)
        assert w.complete and w.fights == 0


def test_paper_write_completes_against_ce11():
    # CE11 is not gated and at the start its inputs N10 and N2 still agree on the old
    # value, so it drives N11 against the TG
    net = search.Network(balloon(4))
    for d in (0, 1):
        w = search.write(net, d)
        assert w.complete
        assert (w.states, w.fights) == (263, 112)


# z3

@pytest.mark.parametrize("d", [0, 1])
def test_z3_hand_cases(d):
    model = proof.Model(balloon(2), d, 7)
    p = proof.Proof(7)
    assert model.decide((1, 2, 3), p)
    assert not model.decide((1, 2, 5), p)
    assert not model.decide((1, 3), p)
    assert p.queries == 3


def test_z3_unrolling_must_reach_the_fall():
    # offset 1, {N1, N3}: a trap only after CE2 <- N1, N3 falls, one step in
    b = _offset_1()
    assert not proof.Model(b, 0, 0).decide((1, 3), proof.Proof(0))
    assert proof.Model(b, 0, 1).decide((1, 3), proof.Proof(1))


def _failing_pairs_of_offset_1() -> list[tuple[int, ...]]:
    # offset 1: two neighbours each keep one wrong input, so neither can be restored; two
    # apart, the CE between them sees both wrong and falls, and joins such a pair
    return sorted(tuple(sorted((n, (n + step - 1) % 8 + 1))) for n in range(1, 9) for step in (1, 2))


@pytest.mark.parametrize("d", [0, 1])
def test_z3_lists_the_failing_pairs_of_offset_1(d):
    assert proof.Model(_offset_1(), d, 7).failing(2, proof.Proof(7)) == _failing_pairs_of_offset_1()


def test_max_sets_just_below_and_at(monkeypatch):
    model = proof.Model(_offset_1(), 0, 7)
    monkeypatch.setattr(proof, "MAX_SETS", 16)
    assert len(model.failing(2, proof.Proof(7))) == 16
    monkeypatch.setattr(proof, "MAX_SETS", 15)
    with pytest.raises(proof.Undecided, match="more than 15"):
        model.failing(2, proof.Proof(7))


def test_tiny_rlimit_is_undecided(monkeypatch):
    monkeypatch.setattr(proof, "RLIMIT", 1)
    model = proof.Model(balloon(2), 0, 7)
    with pytest.raises(proof.Undecided, match="unknown"):
        model.decide((1,), proof.Proof(7))


def test_rlimit_bounds_each_query_not_the_enumeration(monkeypatch):
    # z3's rlimit counts vary a little from run to run, hence the factor of five
    first = proof.Proof(15)
    model = proof.Model(balloon(3), 0, 15)
    start = model._used()
    assert len(model.failing(4, first)) == 164
    total = model._used() - start
    limit = 5 * first.rlimit
    assert limit < total
    monkeypatch.setattr(proof, "RLIMIT", limit)
    assert len(proof.Model(balloon(3), 0, 15).failing(4, proof.Proof(15))) == 164


# claims

def test_recover_2_claims_hold(run_r2):
    assert run_r2.passed, [c for c in run_r2.claims if not c.passed]
    assert [c.name for c in run_r2.claims] == ["upsets_recover", "loop_upsets_fail", "writes_complete",
                                               "every_tg_needed", "methods_agree"]
    assert not run_r2.undecided


def test_recover_2_failing_counts(run_r2):
    for d in (0, 1):
        assert [len(run_r2.explicit[size, d].failing) for size in (1, 2, 3)] == [0, 0, 24]
        assert [run_r2.explicit[size, d].sets for size in (1, 2, 3)] == [8, 28, 56]
        assert run_r2.z3[3, d] == run_r2.explicit[3, d].failing


def test_recover_2_minimal_sets(run_r2):
    minimal = run_r2.minimal()
    assert len(minimal) == 24 + 1
    assert minimal[-1] == tuple(range(1, 9))
    assert (1, 2, 3) in minimal and (1, 2, 5) not in minimal


def test_recover_2_most_states_and_depth(run_r2):
    # {N1, N3}: 10 states, depth 1, worked above
    assert run_r2.explicit[2, 0].states >= 10
    assert run_r2.explicit[2, 0].depth >= 1
    assert run_r2.steps >= max(s.depth for s in run_r2.explicit.values())


def test_offset_1_fails_at_two_nodes(run_offset_1):
    upsets = {c.name: c for c in run_offset_1.claims}["upsets_recover"]
    assert not upsets.passed
    assert not run_offset_1.passed
    for d in (0, 1):
        assert run_offset_1.explicit[1, d].failing == []
        assert run_offset_1.explicit[2, d].failing == _failing_pairs_of_offset_1()
        assert run_offset_1.z3[2, d] == _failing_pairs_of_offset_1()
    assert (3, 0) not in run_offset_1.explicit
    assert {c.name: c.passed for c in run_offset_1.claims}["methods_agree"]


def test_offset_1_report_lists_the_pairs(run_offset_1):
    text = report.text(run_offset_1, "offset 1")
    assert "FAIL upsets_recover" in text
    assert "failing sets of 2 nodes or fewer: 16" in text
    assert "  N1 N2\n" in text and "  N1 N3\n" in text and "  N1 N4\n" not in text
    assert "not listed" in text
    assert text.endswith("offset 1: a claim fails")


def test_recover_3_claims_hold():
    r = claims.run(balloon(3), (), 2)
    assert r.passed, [c for c in r.claims if not c.passed]
    for d in (0, 1):
        assert [len(r.explicit[size, d].failing) for size in (1, 2, 3, 4)] == [0, 0, 0, 164]


def test_undecided_search_fails_the_claims(monkeypatch):
    # a limit of one state stops every search that the settled path does not decide
    upset = search.upset
    monkeypatch.setattr(search, "upset", lambda net, nodes, d: upset(net, nodes, d, limit=1))
    r = claims.run(balloon(2), [(1, 2, 5)], 1)
    verdicts = {c.name: c.passed for c in r.claims}
    assert not verdicts["upsets_recover"] and not verdicts["methods_agree"]
    assert not r.passed
    assert [nodes for nodes, _ in r.explicit[1, 0].undecided] == [(k,) for k in range(1, 9)]
    assert r.lists[0][2] is None
    assert any("state limit" in u for u in r.undecided)


@pytest.mark.parametrize("setting, value", [("RLIMIT", 1), ("MAX_SETS", 23)])
def test_undecided_z3_fails_the_claims(monkeypatch, setting, value):
    # recover 2 has 24 failing sets of three nodes
    monkeypatch.setattr(proof, setting, value)
    r = claims.run(balloon(2), (), 1)
    verdicts = {c.name: c.passed for c in r.claims}
    assert not verdicts["upsets_recover"] and not verdicts["methods_agree"]
    assert not r.passed
    assert any(u.startswith("z3:") for u in r.undecided)
    assert "undecided: z3:" in report.text(r, "r2")


def test_lists_verdicts_in_both_states():
    r = claims.run(balloon(2), [(1, 2, 5), (1, 2, 3)], 1)
    assert r.lists == [[(1, 2, 5), 0, True, True], [(1, 2, 5), 1, True, True],
                       [(1, 2, 3), 0, False, False], [(1, 2, 3), 1, False, False]]
    assert r.passed


@pytest.mark.parametrize("figures", [((9, 0), (5, 3)), ((5, 3), (9, 0))])
def test_explicit_keeps_the_most_states_and_deepest(monkeypatch, figures):
    by_node = {(1,): figures[0], (2,): figures[1]}

    def upset(net, nodes, d, limit=search.STATE_LIMIT):
        states, depth = by_node[tuple(nodes)]
        return search.Upset(tuple(nodes), d, True, states, depth, None)

    monkeypatch.setattr(search, "upset", upset)
    sizes = claims.explicit(Balloon(2, PAIR, q=1, written=(1,), gated=()), 1, 0)
    assert (sizes.sets, sizes.states, sizes.depth) == (2, 9, 3)


# derive

@pytest.mark.parametrize("rows, chosen, reversed_chosen", [
    ([((1,), [0, 0, 24]), ((5,), [0, 0, 24])], (5,), (5,)),
    ([((3,), [0, 0, 24]), ((1,), [0, 0, 24])], (3,), (1,)),
    ([((3,), [0, 0, 30]), ((1,), [0, 0, 24])], (1,), (1,)),
    ([((5,), [0, 0, 30]), ((3,), [0, 0, 24])], (3,), (3,)),
    ([((1,), [0, 16, 0]), ((3,), [0, 0, 40])], (3,), (3,)),
    ([((1,), [0, 16, 56]), ((3,), [1, 0, 24])], None, None),
])
def test_choose_in_both_orders(rows, chosen, reversed_chosen):
    # a tie without the paper's offsets goes to the first row
    assert derive.choose(2, rows) == chosen
    assert derive.choose(2, rows[::-1]) == reversed_chosen


def test_choose_prefers_the_paper_offsets_for_recover_3():
    rows = [((1, 1), [0, 0, 0, 100]), ((5, 7), [0, 0, 0, 100]), ((3, 3), [0, 0, 0, 120])]
    assert derive.choose(3, rows) == (5, 7)
    assert derive.choose(3, rows[::-1]) == (5, 7)


def test_rank_of_recover_2():
    # offset 1 fails at the 16 pairs above; offset 3 (CEn <- N(n-1), N(n+3)) at the four
    # pairs four apart, whose two CEs between fall and take the loop with them
    rows = dict(derive.rank(2))
    assert list(rows) == [(1,), (3,), (5,)]
    assert rows[(1,)][:2] == [0, 16]
    assert rows[(3,)][:2] == [0, 4]
    assert rows[(5,)] == [0, 0, 24]
    assert derive.choose(2, derive.rank(2)) == (5,)


def test_rank_with_an_undecided_search_fails(monkeypatch):
    # a search past its limit must stop the ranking, not count as a recovered set
    upset = search.upset
    monkeypatch.setattr(search, "upset", lambda net, nodes, d: upset(net, nodes, d, limit=1))
    with pytest.raises(proof.Undecided, match="state limit"):
        derive.rank(2)


def test_missing_rlimit_count_after_a_query_fails(monkeypatch):
    model = proof.Model(balloon(2), 0, 7)
    model.decide((1,), proof.Proof(7))

    class NoCount:
        def keys(self):
            return []
    monkeypatch.setattr(model.solver, "statistics", lambda: NoCount())
    with pytest.raises(BlstashError, match="no rlimit count"):
        model.decide((1,), proof.Proof(7))


def test_family_keeps_one_polarity():
    for recover in (2, 3):
        for offsets in derive.family(recover):
            Balloon(recover, ring(offsets), q=1, written=(1,), gated=())
    assert len(derive.family(3)) == 16


@pytest.mark.parametrize("complete, least", [
    ({(1, 3, 5), (1, 7)}, (1, 7)),
    ({(1, 3), (1, 5, 7)}, (1, 3)),
    ({(1, 3, 7), (1, 5, 7)}, (1, 3, 7)),
    ({(1, 5, 7), (1, 3, 7)}, (1, 3, 7)),
    (set(), None),
])
def test_least_written_takes_the_fewest_then_the_first(monkeypatch, complete, least):
    def write(net, d, written, gated, limit=search.STATE_LIMIT):
        assert written == gated and written[0] == 1
        return SimpleNamespace(complete=written in complete)

    monkeypatch.setattr(search, "write", write)
    assert derive.least_written(2, (5,)) == least


def test_least_written_of_recover_2():
    # N1 alone moves nothing else; N1, N3 add N4 only (CE2, CE5 to CE8 each see one
    # changed input); N1, N3, N5 let N4, N6, then N7, N2, N8 follow
    assert derive.least_written(2, (5,)) == (1, 3, 5) == WRITE[2]["written"]


def test_least_written_of_recover_3():
    assert derive.least_written(3, (5, 7)) == WRITE[3]["written"]


# lists

def test_read_lists_of_recover_2():
    assert lists.read(CASES / "lists" / "r2.txt", balloon(2)) == [(1, 2, 5), (1, 2, 3)]


@pytest.mark.parametrize("name, where, match", [
    ("garbled.txt", ":3:", "not a node list: 'N1; N2, N3'"),
    ("unknown.txt", ":3:", "unknown node 'N25'; balloon recover 4 has N1 to N24"),
    ("duplicate.txt", ":1:", "a node appears twice"),
])
def test_bad_line_is_named(name, where, match):
    path = CASES / "lists" / name
    with pytest.raises(BlstashError) as e:
        lists.read(path, balloon(4))
    assert f"{path}{where}" in str(e.value)
    assert match in str(e.value)


@pytest.mark.parametrize("name", ["Q", "n1", "N0", "N25"])
def test_unknown_node_name_in_lists(tmp_path, name):
    path = tmp_path / "lists.txt"
    path.write_text(f"N1, N2\nN3, {name}, N4\n")
    with pytest.raises(BlstashError, match=f"{path}:2: unknown node '{name}'"):
        lists.read(path, balloon(4))


@pytest.mark.parametrize("name", ["empty.txt", "comments.txt"])
def test_file_without_lists_is_named(name):
    path = CASES / "lists" / name
    with pytest.raises(BlstashError, match=f"{path}: no node lists"):
        lists.read(path, balloon(4))


@pytest.mark.parametrize("make", [lambda p: None, lambda p: p.mkdir()])
def test_unreadable_lists_file_is_named(tmp_path, make):
    path = tmp_path / "lists.txt"
    make(path)
    with pytest.raises(BlstashError, match=f"{path}: cannot read the node lists"):
        lists.read(path, balloon(4))


def test_lists_file_not_in_utf8_is_named(tmp_path):
    path = tmp_path / "lists.txt"
    path.write_bytes(b"N1, N2\n\xff\xfe\n")
    with pytest.raises(BlstashError, match=str(path)):
        lists.read(path, balloon(4))


# the paper's Table III lists

def test_paper_lists_are_eleven_of_four_nodes():
    found = lists.read(CASES / "r4_paper_qnu.txt", balloon(4))
    assert len(found) == 11
    assert all(len(nodes) == 4 for nodes in found)
    assert len(set(found)) == 11


def test_paper_lists_recover_by_search():
    net = search.Network(balloon(4))
    for nodes in lists.read(CASES / "r4_paper_qnu.txt", balloon(4)):
        for d in (0, 1):
            assert search.upset(net, nodes, d).recovered, (nodes, d)


@pytest.mark.parametrize("d", [0, 1])
def test_paper_lists_recover_by_z3(d):
    model = proof.Model(balloon(4), d, 23)
    p = proof.Proof(23)
    for nodes in lists.read(CASES / "r4_paper_qnu.txt", balloon(4)):
        assert not model.decide(nodes, p), nodes


# report

def test_json_of_recover_2(run_r2):
    data = report.to_json(run_r2, "bl_rlat_r2_x1")
    assert data["cell"] == "bl_rlat_r2_x1" and data["recover"] == 2
    assert all(data["claims"].values())
    assert data["topology"]["q"] == "N1"
    assert data["topology"]["inputs"]["N1"] == ["N8", "N6"]
    assert data["topology"]["stores_d"] == ["N1", "N3", "N5", "N7"]
    assert [u["failing"] for u in data["upsets"]] == [0, 0, 0, 0, 24, 24]
    assert [u["z3_failing"] for u in data["upsets"]] == [0, 0, 0, 0, 24, 24]
    assert len(data["minimal_failing_sets"]) == 25
    assert data["state_limit"] == search.STATE_LIMIT
