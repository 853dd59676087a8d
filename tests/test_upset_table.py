import subprocess
import sys
from pathlib import Path

import pytest

from blstash.upset.report import COLUMNS, QCRIT_COLUMNS

import csvfiles

TOOL = Path(__file__).resolve().parents[1] / "tools" / "upset_table.py"


def _row(nodes, d, rung, oracle, spice, recovered="yes", check="ok"):
    return dict(cell="bl_rlat_r2_x1", corner="tt", netlist="schematic x.spice", nodes=nodes, stored_d=d,
                rung=rung, charge_fc="6.5", together_ps="40", recovered=recovered, oracle=oracle,
                list_recovered=spice, check=check)


def _tool(*args):
    return subprocess.run([sys.executable, str(TOOL), *map(str, args)], capture_output=True, text=True)


def test_oracle_table_marks_a_difference(tmp_path):
    rows = [_row("N1", 0, rung, "recovered", "yes") for rung in ("crossing", "50 fC", "200 fC")]
    rows += [_row("N1 N2 N3", 1, "crossing", "fails", "yes"),
             _row("N1 N2 N3", 1, "50 fC", "fails", "yes"),
             _row("N1 N2 N3", 1, "200 fC", "fails", "yes")]
    source = csvfiles.write(tmp_path / "sets" / "tt.csv", COLUMNS, rows)
    done = _tool("oracle", tmp_path / "t.md", source)
    assert done.returncode == 0, done.stderr
    text = (tmp_path / "t.md").read_text()
    assert "| 2 | 1 | 1 | 1 | 1 |" in text
    assert "| N1 N2 N3 | 1 | fails | recovered (differs) |" in text
    assert "| N1 | 0 | recovered | recovered |" in text


def test_oracle_table_shows_a_rung_under_the_crossing_charge(tmp_path):
    rows = [_row("N1", 0, "crossing", "recovered", "yes"), _row("N1", 0, "50 fC (under the crossing charge)",
                                                                 "recovered", "yes", recovered="no"),
            _row("N1", 0, "200 fC", "recovered", "yes")]
    done = _tool("oracle", tmp_path / "t.md", csvfiles.write(tmp_path / "s" / "tt.csv", COLUMNS, rows))
    assert done.returncode == 0, done.stderr
    assert "| recovered, 40 ps | under the crossing charge | recovered, 40 ps |" in (tmp_path / "t.md").read_text()


@pytest.mark.parametrize("kind", ["oracle", "qcrit"])
def test_a_failed_run_is_refused(tmp_path, kind):
    if kind == "oracle":
        source = csvfiles.write(tmp_path / "s" / "tt.csv", COLUMNS, [_row("N1", 0, "", "", "", check="N1 never wrong together")])
    else:
        source = csvfiles.write(tmp_path / "q.csv", QCRIT_COLUMNS, [dict(cell="c", corner="tt", netlist="n", node="N1",
                                                                 stored_d=0, node_value=0, qcrit_fc="",
                                                                 check="N1 does not cross VDD/2")])
    done = _tool(kind, tmp_path / "t.md", source)
    assert done.returncode != 0 and "failed its own checks" in done.stderr
    assert not (tmp_path / "t.md").exists()


def test_missing_column_and_missing_file_are_refused(tmp_path):
    source = csvfiles.write(tmp_path / "s" / "tt.csv", ["cell", "nodes", "check"], [dict(cell="c", nodes="N1", check="ok")])
    done = _tool("oracle", tmp_path / "t.md", source)
    assert done.returncode != 0 and "no column" in done.stderr
    done = _tool("qcrit", tmp_path / "t.md", tmp_path / "none.csv")
    assert done.returncode != 0 and "none.csv" in done.stderr
    done = _tool("oracle", tmp_path / "t.md")
    assert done.returncode != 0 and "usage" in done.stderr


def test_qcrit_table_picks_the_least_in_both_orders(tmp_path):
    rows = [dict(cell="c", corner="tt", netlist="n", node="N1", stored_d=0, node_value=0, qcrit_fc="7.1", below_fc="7.05", check="ok"),
            dict(cell="c", corner="tt", netlist="n", node="N2", stored_d=1, node_value=0, qcrit_fc="5.2", below_fc="5.16", check="ok")]
    for order in (rows, rows[::-1]):
        source = csvfiles.write(tmp_path / "q.csv", QCRIT_COLUMNS, order)
        done = _tool("qcrit", tmp_path / "t.md", source)
        assert done.returncode == 0, done.stderr
        assert "Least: N2 at 0 (D = 1 stored), 5.2 fC." in (tmp_path / "t.md").read_text()
