from __future__ import annotations

import itertools
import json
from collections import Counter

import pytest

from blstash.balloon import Balloon, balloon
from blstash.cli import main
from blstash.errors import BlstashError
from blstash.oracle import claims, report, search

# a chain behind two cross-coupled inverters; its verdicts are typed in below, not searched
CHAIN = {1: (2,), 2: (1,), 3: (2,), 4: (3,)}


def _fails_by_closure(b: Balloon, nodes) -> bool:
    # the forced nodes grow by every CE whose inputs are all wrong; the set fails when that
    # closure holds a trap, wrong nodes each with a wrong input
    wrong = set(nodes)
    while more := {k for k, ins in b.inputs.items() if k not in wrong and set(ins) <= wrong}:
        wrong |= more
    while free := {k for k in wrong if not set(b.inputs[k]) & wrong}:
        wrong -= free
    return bool(wrong)


def _brute_force(b: Balloon) -> set[tuple[tuple[int, ...], int]]:
    # the closure rule does not read the stored value, so both states share one list
    subsets = [frozenset(s) for size in range(1, len(b.nodes) + 1)
               for s in itertools.combinations(b.nodes, size)]
    failing = [s for s in subsets if _fails_by_closure(b, sorted(s))]
    minimal = [s for s in failing if not any(t < s for t in failing)]
    return {(tuple(sorted(s)), d) for s in minimal for d in (0, 1)}


@pytest.fixture(scope="module")
def minimal_r2():
    return claims.minimal_failing(balloon(2))


@pytest.fixture(scope="module")
def run_r2():
    return claims.run(balloon(2), (), 1)


def test_every_set_fails_and_every_proper_subset_recovers(minimal_r2):
    net = search.Network(balloon(2))
    for nodes, d in minimal_r2:
        assert not search.upset(net, nodes, d).recovered, (nodes, d)
        for size in range(1, len(nodes)):
            for subset in itertools.combinations(nodes, size):
                assert search.upset(net, subset, d).recovered, (nodes, subset, d)


def test_sets_match_a_brute_force_by_the_closure_rule(minimal_r2):
    expected = _brute_force(balloon(2))
    assert set(minimal_r2) == expected
    assert len(minimal_r2) == len(expected)


def test_both_states_and_a_fixed_order(minimal_r2):
    assert {d for _, d in minimal_r2} == {0, 1}
    assert minimal_r2 == sorted(minimal_r2, key=lambda row: (len(row[0]), row[0], row[1]))
    assert all(list(nodes) == sorted(nodes) for nodes, _ in minimal_r2)
    assert claims.minimal_failing(balloon(2)) == minimal_r2


def test_sets_larger_than_recover_plus_one(minimal_r2):
    sizes = {len(nodes) for nodes, _ in minimal_r2}
    expected = {len(nodes) for nodes, _ in _brute_force(balloon(2))}
    assert sizes == expected
    assert max(sizes) > balloon(2).recover + 1


def test_a_set_holding_a_failing_set_is_never_returned(monkeypatch):
    # N1 fails at D=0 while N1 N2 and N1 N3 recover, so N1 N2 N3 fails there but holds a
    # failing set two sizes down; at D=1 it is the only failing set, so it is minimal
    fails = {0: {(1,), (2, 4), (1, 2, 3), (1, 2, 3, 4)}, 1: {(1, 2, 3), (1, 2, 3, 4)}}

    def upset(net, nodes, d, limit=None):
        return search.Upset(tuple(nodes), d, tuple(nodes) not in fails[d], 0, 0, None)

    monkeypatch.setattr(search, "upset", upset)
    b = Balloon(2, CHAIN, q=1, written=(1,), gated=())
    assert claims.minimal_failing(b) == [((1,), 0), ((2, 4), 0), ((1, 2, 3), 1)]


@pytest.mark.parametrize("recover, nodes", [(3, 16), (4, 24)])
def test_larger_balloons_are_refused(recover, nodes):
    with pytest.raises(BlstashError, match=f"balloon recover {recover}: {nodes} nodes; .* "
                                           f"at most {claims.MINIMAL_NODES} nodes"):
        claims.minimal_failing(balloon(recover))


def test_limit_just_below_recover_2(monkeypatch):
    monkeypatch.setattr(claims, "MINIMAL_NODES", 7)
    with pytest.raises(BlstashError, match="8 nodes; .* at most 7 nodes"):
        claims.minimal_failing(balloon(2))
    r = claims.run(balloon(2), (), 1)
    assert r.every_minimal is None and r.passed
    assert report.to_json(r, None)["minimal_failing_sets_any_size"] is None
    assert "minimal failing sets of any size: not decided, 8 nodes is past the limit of 7" in \
        report.text(r, "r2")


def test_undecided_search_stops_the_sets_and_fails_the_run(monkeypatch):
    upset = search.upset
    monkeypatch.setattr(search, "upset", lambda net, nodes, d: upset(net, nodes, d, limit=1))
    with pytest.raises(search.SearchLimit, match="state limit"):
        claims.minimal_failing(balloon(2))
    r = claims.run(balloon(2), (), 1)
    assert r.every_minimal is None and not r.passed
    assert "minimal failing sets of any size: undecided" in report.text(r, "r2")


def test_json_carries_the_sets_with_their_states(run_r2, minimal_r2):
    data = report.to_json(run_r2, "bl_rlat_r2_x1")
    rows = data["minimal_failing_sets_any_size"]
    assert rows == [{"nodes": [f"N{k}" for k in nodes], "d": d} for nodes, d in minimal_r2]
    assert {(tuple(int(n[1:]) for n in row["nodes"]), row["d"]) for row in rows} == \
        _brute_force(balloon(2))
    assert len(data["minimal_failing_sets"]) == len(run_r2.minimal())


def test_text_counts_by_size_and_state(run_r2):
    counts = Counter((len(nodes), d) for nodes, d in _brute_force(balloon(2)))
    text = report.text(run_r2, "r2")
    assert "every one of the 255 non-empty sets searched in each state" in text
    for size in sorted({size for size, _ in counts}):
        assert f"  {size:4d}  {counts[size, 0]:4d}  {counts[size, 1]:4d}\n" in text


def test_cell_json_carries_the_sets(tmp_path, capsys):
    assert main(["oracle", "bl_rlat_r2_x1", "--out", str(tmp_path), "-j", "1"]) == 0
    capsys.readouterr()
    data = json.loads((tmp_path / "oracle" / "bl_rlat_r2_x1.json").read_text())
    found = {(tuple(int(n[1:]) for n in row["nodes"]), row["d"])
             for row in data["minimal_failing_sets_any_size"]}
    assert found == _brute_force(balloon(2))
