from __future__ import annotations

import json
import sys
from types import SimpleNamespace

import pytest

from blstash import balloon
from blstash.cli import main
from blstash.errors import BlstashError
from blstash.oracle import claims, read, search

# ring((5,)): Nk takes N(k-1) and N(k+5), modulo 8, so only N1 takes N8 and N6
RING = balloon.Balloon(2, balloon.ring((5,)), q=1, written=(1, 3, 5), gated=(1, 3, 5))


def _mask(net, nodes) -> int:
    return sum(net.bit[k] for k in nodes)


@pytest.mark.parametrize("counts, chosen", [
    ({3: 10, 5: 12}, 3),
    ({3: 12, 5: 10}, 5),
    ({5: 7, 3: 7, 7: 7}, 3),
    ({3: 0}, 3),
])
def test_choose_takes_the_least_count_then_the_lower_node(counts, chosen):
    assert read.choose(counts) == chosen


def test_choose_of_an_empty_table_fails():
    with pytest.raises(BlstashError, match="no candidate"):
        read.choose({})


@pytest.mark.parametrize("d", [0, 1])
def test_together_by_hand(d):
    net = search.Network(RING)
    # a single node flips back on release; N1 alone is wrong only with itself
    assert read.together(net, (3,), d) == 0
    assert read.together(net, (1,), d) == _mask(net, (1,))
    # N2 and N3 feed no CE together, so N1 is never wrong
    assert read.together(net, (2, 3), d) == 0
    # N6 and N8 turn N1 wrong while forced, and it stays wrong until one of them is right
    assert read.together(net, (6, 8), d) == _mask(net, (1, 6, 8))
    # with N3 wrong too, N1 turns N4 wrong, and the whole loop follows
    assert read.together(net, (3, 6, 8), d) == _mask(net, RING.nodes)


def test_together_at_its_state_limit():
    net = search.Network(RING)
    # {N6, N8}: 2 states while forced, 8 after release (any of N1, N6, N8 wrong)
    assert read.together(net, (6, 8), 0, limit=8) == _mask(net, (1, 6, 8))
    with pytest.raises(search.SearchLimit, match=r"\{N6, N8\} at D=0: .* 7 states"):
        read.together(net, (6, 8), 0, limit=7)
    with pytest.raises(search.SearchLimit):
        read.together(net, (6, 8), 1, limit=1)


def test_together_of_an_unknown_node_fails():
    with pytest.raises(BlstashError, match="N9 is no node of balloon recover 2"):
        read.together(search.Network(RING), (1, 9), 0)


def test_counts_are_the_same_in_a_pool():
    b = balloon.balloon(3)
    one = read.counts(b)
    assert list(one) == [1, 3, 5, 7, 11, 13, 15]
    assert read.counts(b, jobs=2) == one


def test_counts_of_the_ring():
    # N1 and X are wrong together only in the set {N1, X}, once in each state
    assert read.counts(RING) == {3: 2, 5: 2, 7: 2}


def test_text_says_whether_the_netlist_matches():
    table = read.text({3: 2, 5: 4}, 3, 3)
    assert "N3         2" in table and "N5         4" in table
    assert "chosen read node: N3" in table and "which matches the choice" in table
    assert "does NOT match the choice N3" in read.text({3: 2, 5: 4}, 3, 5)


@pytest.fixture
def small_oracle(monkeypatch):
    """The recover 2 claims and a made-up table in place of the recover 4 runs."""
    run = claims.run
    monkeypatch.setattr(claims, "run", lambda b, lists, jobs: run(balloon.balloon(2), lists, jobs))
    monkeypatch.setattr(read, "counts", lambda b, jobs: {1: 5, 3: 2, 5: 2})


def _rdff(monkeypatch, value):
    monkeypatch.setitem(sys.modules, "blstash.cells.rdff", SimpleNamespace(READ=value))


@pytest.mark.parametrize("fixed, code", [(3, 0), (5, 1), (1, 1)])
def test_cli_exits_1_when_the_read_node_differs(tmp_path, capsys, monkeypatch, small_oracle, fixed, code):
    _rdff(monkeypatch, fixed)
    assert main(["oracle", "bl_rdff_r4_x1", "--out", str(tmp_path), "-j", "1"]) == code
    out = capsys.readouterr().out
    assert "chosen read node: N3" in out
    assert ("matches the choice" if code == 0 else f"N{fixed}, which does NOT match") in out
    data = json.loads((tmp_path / "oracle" / "bl_rdff_r4_x1.json").read_text())
    assert data["read"] == {"counts": {"1": 5, "3": 2, "5": 2}, "chosen": 3, "fixed": fixed}


def test_cli_without_a_read_cell_has_no_table(tmp_path, capsys):
    assert main(["oracle", "--recover", "2", "--out", str(tmp_path), "-j", "1"]) == 0
    assert "read node" not in capsys.readouterr().out
    assert "read" not in json.loads((tmp_path / "oracle" / "balloon_r2.json").read_text())


@pytest.mark.parametrize("value, match", [
    (None, "blstash.cells.rdff READ) cannot be read"),
    (SimpleNamespace(READ=10), "READ = 10 is no node that stores D"),
    (SimpleNamespace(READ=9), "READ = 9 is no node that stores D"),
    (SimpleNamespace(READ="N3"), "READ = 'N3' is no node"),
])
def test_cli_bad_read_node_fails(tmp_path, capsys, monkeypatch, value, match):
    monkeypatch.setitem(sys.modules, "blstash.cells.rdff", value)
    assert main(["oracle", "bl_rdffr_r4_x1", "--out", str(tmp_path), "-j", "1"]) == 2
    err = capsys.readouterr().err
    assert err.startswith("blstash: error: oracle: bl_rdffr_r4_x1: ")
    assert match in err
    assert not (tmp_path / "oracle").exists()


def test_recover_4_table():
    counts = read.counts(balloon.balloon(4))
    assert counts == {1: 656, 3: 606, 5: 698, 7: 742, 11: 698, 13: 606,
                      15: 698, 17: 656, 19: 742, 21: 698, 23: 606}
    assert read.choose(counts) == 3
