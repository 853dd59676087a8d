import subprocess
import sys
from pathlib import Path

from blstash.upset.report import COLUMNS, QCRIT_COLUMNS

import csvfiles

ROOT = Path(__file__).resolve().parents[1]
TOOL = ROOT / "tools" / "upset_table.py"
CELL = "bl_rlat_r2_x1"

SCHEMATIC = """\
.subckt bl_rlat_r2_x1 D GATE Q VDDR VDDV VSS
XMN_Q Q N2 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMN_A N1_N1 GATE VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XMN_B N1 N2 N1_N1 VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
.ends
"""

LAYOUT = """\
.SUBCKT bl_rlat_r2_x1 D GATE Q VDDR VDDV VSS
X$1 VSS N2 Q.P0.nSD VSS sg13_lv_nmos w=3.7e-07 l=1.3e-07
X$2 Q.P1.nSD N2.P1.GatPoly VSS VSS sg13_lv_nmos w=3.7e-07 l=1.3e-07
X$3 \\$9 GATE VSS.P3.nSD VSS sg13_lv_nmos w=4.2e-07 l=1.3e-07
X$4 N1 N2.P0.GatPoly \\$9 VSS sg13_lv_nmos w=4.2e-07 l=1.3e-07
R1 N1 N1.$1.Metal1 5
R2 VSS VSS.P3.nSD 7
C1 N1.$1.Metal1 VSS 1f
C2 N2 N1 2f
.ENDS bl_rlat_r2_x1
"""

# list verdicts and critical charges (N1 D=0, N1 D=1, N2 D=0, N2 D=1) of each made-up run
RUNS = {
    "schematic": (SCHEMATIC, {}, (10, 8, 9, 12)),
    "layout": (LAYOUT, {("N1 N2", 1): "no"}, (11, 8.8, 8.1, 12)),
    "second": (LAYOUT, {}, (10.5, 8.8, 9.9, 12)),
}


def _run(tmp_path, name, corners=("tt",), qcrit_corners=None, check="ok", reverse=False, lists=("N1", "N1 N2")):
    text, verdicts, charges = RUNS[name]
    netlist = tmp_path / f"{name}.spice"
    netlist.write_text(text)
    source = "schematic" if name == "schematic" else "given"
    folder = tmp_path / name / "upset" / CELL
    for corner in corners:
        rows = [dict(cell=CELL, corner=corner, netlist=f"{source} {netlist}", nodes=nodes, stored_d=d, rung=rung,
                     charge_fc="9", together_ps="40", recovered="yes", oracle="recovered",
                     list_recovered=verdicts.get((nodes, d), "yes"), check=check)
                for nodes in lists for d in (0, 1) for rung in ("crossing", "50 fC", "200 fC")]
        csvfiles.write(folder / "r2_lists" / f"{corner}.csv", COLUMNS, rows)
    for corner in qcrit_corners or corners:
        rows = [dict(cell=CELL, corner=corner, netlist=f"{source} {netlist}", node=node, stored_d=d,
                     node_value=d if node == "N1" else 1 - d, qcrit_fc=f"{q:g}", below_fc=f"{q * 0.99:g}", runs=8,
                     check="ok")
                for (node, d), q in zip((("N1", 0), ("N1", 1), ("N2", 0), ("N2", 1)), charges)]
        csvfiles.write(folder / "qcrit" / f"{corner}.csv", QCRIT_COLUMNS, rows[::-1] if reverse else rows)
    return f"{name}={folder}"


def _tool(*args):
    return subprocess.run([sys.executable, str(TOOL), *map(str, args)], capture_output=True, text=True)


def test_three_netlists_side_by_side(tmp_path):
    for reverse in (False, True):
        runs = [_run(tmp_path, name, reverse=reverse) for name in RUNS]
        done = _tool("extraction", tmp_path / "e.md", "r2_lists", *runs)
        assert done.returncode == 0, done.stderr
        text = (tmp_path / "e.md").read_text()
        assert text.startswith("<!-- Written by tools/upset_table.py extraction from ")
        assert "`make upset-extractions`" in text.splitlines()[0]
        assert "| resistance of VSS (ohm) |" in text and "resistance of VDDR" not in text
        assert f"| schematic | schematic {tmp_path / 'schematic.spice'} | 3 | 3 | matches | 0 | 0 | 0 | 0 |" in text
        # 1 fF from N1 to VSS, 2 fF from N2 to N1, counted on each node; 7 ohm to X$3's source
        assert f"| layout | given {tmp_path / 'layout.spice'} | 4 | 3 | matches | 2 | 2 | 5 | 7 |" in text
        assert "| N1 | 0 | 3 | 3 |" in text and "| N2 | 0 | 2 | 2 |" in text
        assert "| layout | tt | 4 | 3 | 1 |" in text and "| schematic | tt | 4 | 4 | 0 |" in text
        assert "The netlists disagree on every one of the 1 lists and states below" in text
        assert "| corner | nodes | D stored | schematic | layout | second |" in text
        assert "| tt | N1 N2 | 1 | recovered | not recovered | recovered |" in text
        assert "| least | | | 8 (N1, D = 1) | 8.1 (N2, D = 0) | 8.8 (N1, D = 1) |" in text
        assert ("Against the schematic, the critical charges on the layout netlist differ by -10% to +10% "
                "(median +5%).") in text
        assert "The second netlist differs from the layout netlist by at most +22% (N2 with D = 0 stored)." in text


def test_the_netlists_agree_and_every_list_recovers(tmp_path):
    runs = [_run(tmp_path, "schematic"), _run(tmp_path, "second")]
    done = _tool("extraction", tmp_path / "e.md", "r2_lists", *runs)
    assert done.returncode == 0, done.stderr
    text = (tmp_path / "e.md").read_text()
    assert "Every list recovers in both states on every netlist." in text
    assert "| corner | nodes |" not in text


def test_a_list_no_netlist_recovers_is_not_a_disagreement(tmp_path):
    RUNS["both"] = (LAYOUT, {("N1 N2", 1): "no"}, (11, 8.8, 8.1, 12))
    try:
        runs = [_run(tmp_path, "layout"), _run(tmp_path, "both")]
    finally:
        del RUNS["both"]
    done = _tool("extraction", tmp_path / "e.md", "r2_lists", *runs)
    assert done.returncode == 0, done.stderr
    text = (tmp_path / "e.md").read_text()
    assert "The netlists disagree on none of the 1 lists and states below" in text
    assert "| tt | N1 N2 | 1 | not recovered | not recovered |" in text


def test_one_netlist_alone_is_refused(tmp_path):
    done = _tool("extraction", tmp_path / "e.md", "r2_lists", _run(tmp_path, "schematic"))
    assert done.returncode != 0 and "two netlists or more" in done.stderr


def test_a_missing_corner_is_named(tmp_path):
    runs = [_run(tmp_path, "schematic", corners=("tt", "ss")), _run(tmp_path, "layout", corners=("tt", "ss"),
                                                                     qcrit_corners=("tt",))]
    done = _tool("extraction", tmp_path / "e.md", "r2_lists", *runs)
    assert done.returncode != 0
    assert f"{tmp_path / 'layout' / 'upset' / CELL / 'qcrit'}: corners tt, not ss tt" in done.stderr
    assert not (tmp_path / "e.md").exists()


def test_different_lists_are_refused(tmp_path):
    runs = [_run(tmp_path, "schematic"), _run(tmp_path, "layout", lists=("N1",))]
    done = _tool("extraction", tmp_path / "e.md", "r2_lists", *runs)
    assert done.returncode != 0 and "layout and schematic strike different lists at tt" in done.stderr


def test_a_failed_run_and_a_missing_netlist_are_refused(tmp_path):
    runs = [_run(tmp_path, "schematic"), _run(tmp_path, "layout", check="N1 never wrong together")]
    done = _tool("extraction", tmp_path / "e.md", "r2_lists", *runs)
    assert done.returncode != 0 and "failed its own checks: N1 never wrong together" in done.stderr
    runs = [_run(tmp_path, "schematic"), _run(tmp_path, "layout")]
    (tmp_path / "layout.spice").unlink()
    done = _tool("extraction", tmp_path / "e.md", "r2_lists", *runs)
    assert done.returncode != 0 and f"{tmp_path / 'layout.spice'}: cannot read the netlist" in done.stderr
    assert not (tmp_path / "e.md").exists()


def test_a_garbled_argument_is_refused(tmp_path):
    done = _tool("extraction", tmp_path / "e.md", "r2_lists", _run(tmp_path, "schematic"), "layout")
    assert done.returncode != 0 and "'layout' is not NAME=FOLDER" in done.stderr


def test_a_netlist_unlike_the_schematic_is_marked(tmp_path):
    RUNS["wide"] = (LAYOUT.replace("w=4.2e-07", "w=4.3e-07", 1), {}, (11, 8.8, 8.1, 12))
    try:
        runs = [_run(tmp_path, "schematic"), _run(tmp_path, "wide")]
    finally:
        del RUNS["wide"]
    done = _tool("extraction", tmp_path / "e.md", "r2_lists", *runs)
    assert done.returncode == 0, done.stderr
    # the 420 nm transistor is only in the schematic, the 430 nm one only in the other
    assert f"| wide | given {tmp_path / 'wide.spice'} | 4 | 3 | 2 differ |" in (tmp_path / "e.md").read_text()


def test_a_widest_difference_below_zero_is_given_by_its_size(tmp_path):
    RUNS["lower"] = (LAYOUT, {}, (9.0, 8.8, 8.1, 12))
    try:
        runs = [_run(tmp_path, name) for name in ("schematic", "layout", "lower")]
    finally:
        del RUNS["lower"]
    done = _tool("extraction", tmp_path / "e.md", "r2_lists", *runs)
    assert done.returncode == 0, done.stderr
    text = (tmp_path / "e.md").read_text()
    assert ("The lower netlist differs from the layout netlist by at most 18% (N1 with D = 0 stored, "
            "where it is lower).") in text
