from __future__ import annotations

import importlib.util
from pathlib import Path

import pytest

from blstash.balloon import balloon
from blstash.oracle import lists

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases" / "qnu"

_spec = importlib.util.spec_from_file_location("qnu_lists", ROOT / "tools" / "qnu_lists.py")
qnu_lists = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(qnu_lists)

IN_TIME_ORDER = ["N9, N10, N11, N1", "N1, N2, N3, N4", "N1, N9, N17, N23"]


def _text(name: str) -> str:
    return (CASES / name).read_text()


def test_table_reads_every_triple_up_to_the_blank_line():
    rows = qnu_lists.table(_text("table.txt"))
    assert len(rows) == 6
    assert rows[0] == (3.0, "N1, N2, N3, N4", 0)
    assert rows[1] == (4.0, "N1, N2, N3, N4", 1)
    assert all(nodes != "N2, N3" for _, nodes, _ in rows)


def test_lists_in_order_of_injection_time():
    assert qnu_lists.lists(qnu_lists.table(_text("table.txt"))) == IN_TIME_ORDER


def test_main_output_reads_back_as_lists(tmp_path, capsys):
    assert qnu_lists.main(["qnu_lists.py", str(CASES / "table.txt")]) == 0
    out = tmp_path / "lists.txt"
    out.write_text(capsys.readouterr().out)
    assert lists.read(out, balloon(4)) == [(1, 9, 10, 11), (1, 2, 3, 4), (1, 9, 17, 23)]


@pytest.mark.parametrize("name, match", [
    ("no_table.txt", "no 'TABLE III' heading"),
    ("garbled_row.txt", r"row not understood: '1.00\\tN9, N10, N11 N1"),
    ("one_state.txt", r"N1, N9, N17, N23 is injected in states \[0\], not once in each"),
    ("same_state.txt", r"N1, N2, N3, N4 is injected in states \[0, 0\]"),
])
def test_bad_table_is_named(name, match):
    with pytest.raises(SystemExit, match=match):
        qnu_lists.lists(qnu_lists.table(_text(name)))


@pytest.mark.parametrize("edit, match", [
    (("Statistic Results of Made-up", "Results of Made-up"), "no caption line"),
    (("Time (ns)\tQNUs\tState\t", "Time\tQNUs\tState\t"), "no 'Time \\(ns\\) QNUs State' header"),
    (("State\n3.00", "State\n\n3.00"), "has no rows"),
])
def test_table_without_its_parts_is_named(edit, match):
    text = _text("table.txt")
    assert edit[0] in text
    with pytest.raises(SystemExit, match=match):
        qnu_lists.table(text.replace(*edit))


def test_main_without_a_file_gives_usage():
    with pytest.raises(SystemExit, match="usage: qnu_lists.py REFERENCE_TEXT"):
        qnu_lists.main(["qnu_lists.py"])
