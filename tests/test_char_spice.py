from __future__ import annotations

import re
from pathlib import Path

import numpy as np
import pytest

from blstash.char import engine, spice
from blstash.char.engine import Subject
from blstash.char.spice import Corner, RunError
from blstash.errors import BlstashError, KitError

REPO = Path(__file__).resolve().parents[1]
LIMITS = REPO / "signoff" / "blstash.limits.toml"

TWO_CORNERS = """\
kind = "cells"

[[corner]]
name = "warm"
process = "tt"
vdd = 1.1
temp = 60
lib = ["build/lib/warm/*.lib"]

[[corner]]
name = "cold"
process = "ff"
vdd = 1.3
temp = -20
res = "bcs"
"""


# corners

def test_corners_of_the_limits_file():
    corners = spice.corners(LIMITS)

    assert "tt" in [c.name for c in corners]
    assert {c.process for c in corners} <= set(spice.PROCESSES)
    assert spice.pick(["tt"], LIMITS)[0].lib_path() == Path("build/lib/tt/blstash_tt.lib")


def test_corners_of_a_made_up_file(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text(TWO_CORNERS)

    warm, cold = spice.corners(path)
    assert warm == Corner("warm", "tt", 1.1, 60.0, lib=("build/lib/warm/*.lib",))
    assert cold == Corner("cold", "ff", 1.3, -20.0, res="bcs")
    assert spice.pick(["cold"], path) == [cold]
    assert spice.pick(None, path) == [warm, cold]


def test_corners_of_a_missing_file_raise(tmp_path):
    with pytest.raises(BlstashError, match="nokit.toml: no such file"):
        spice.corners(tmp_path / "nokit.toml")


@pytest.mark.parametrize("text, why", [
    ('[[corner]\nname = "tt"\n', "toml"),                                        # garbled TOML
    ('[[corner]]\nname = "tt"\nprocess = "tt"\ntemp = 25\n', "lacks or garbles"),  # no vdd
    ('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = "high"\ntemp = 25\n', "lacks or garbles"),
    ('[[corner]]\nname = "nokit"\nprocess = "nokit"\nvdd = 1.2\ntemp = 25\n', "process or part"),
    ('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.2\ntemp = 25\ncap = "nokit"\n', "process or part"),
    ('kind = "cells"\n', "no \\[\\[corner\\]\\]"),
])
def test_garbled_corners_raise(tmp_path, text, why):
    path = tmp_path / "limits.toml"
    path.write_text(text)

    with pytest.raises(BlstashError, match=why if why != "toml" else str(path)):
        spice.corners(path)


def test_pick_of_an_unknown_corner_names_the_known():
    known = [c.name for c in spice.corners(LIMITS)]

    with pytest.raises(BlstashError, match="'nokit'") as error:
        spice.pick(["tt", "nokit"], LIMITS)
    assert all(name in str(error.value) for name in known)


@pytest.mark.parametrize("lib", [(), ("build/lib/tt/*.lib", "build/lib/ss/*.lib"), ("build/lib/tt/blstash.lib",),
                                 ("lib/tt/*.lib",)])
def test_lib_path_of_a_garbled_pattern_raises(lib):
    with pytest.raises(BlstashError, match="one build/FOLDER/\\*.lib pattern"):
        Corner("nokit", "tt", 1.2, 25.0, lib=lib).lib_path()


# kit

def test_model_lines_without_the_kit_raise(tmp_path, monkeypatch):
    corner = spice.pick(["tt"], LIMITS)[0]

    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(KitError, match="ihp-sg13g2: no such folder"):
        spice.model_lines(corner)
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(KitError, match="PDK_ROOT is not set"):
        spice.model_lines(corner)


def test_model_lines_name_the_corner_sections():
    corner = Corner("nokit", "ss", 1.15, 70.0, res="wcs", cap="bcs")

    lines = spice.model_lines(corner)
    sections = {line.split()[1].rsplit("/", 1)[1]: line.split()[2] for line in lines if line.startswith(".lib ")}
    assert sections == {"cornerMOSlv.lib": "mos_ss", "cornerMOShv.lib": "mos_ss", "cornerRES.lib": "res_wcs",
                        "cornerCAP.lib": "cap_bcs", "cornerHBT.lib": "hbt_typ", "cornerDIO.lib": "dio_ss"}
    assert all(Path(line.split()[1]).is_file() for line in lines if line.startswith((".lib ", ".include ")))
    assert ".temp 70" in lines and ".param vdd=1.15" in lines


# ngspice runs

GOOD = "* made-up deck\nV1 a 0 1\nR1 a 0 1k\n.control\nop\nwrdata out.txt v(a)\n.endc\n.end\n"


def test_run_of_a_good_deck_returns_its_log(tmp_path):
    log = spice.run(tmp_path / "run", GOOD, ["out.txt"])

    assert "No. of Data Rows" in log
    assert (tmp_path / "run" / "out.txt").stat().st_size > 0
    assert (tmp_path / "run" / "run.out").read_text() == log


@pytest.mark.parametrize("deck", [
    GOOD.replace("R1 a 0 1k", "R1 a 0 1k\n.include nokit.lib"),                 # a bad include
    GOOD.replace("R1 a 0 1k", "M1 a a 0 0 nokit"),                               # an unknown model
    GOOD.replace("R1 a 0 1k", "R1 a 0 {nokit}"),                                 # an undefined parameter
    GOOD.replace("v(a)", "v(a) v(nokit)"),                                       # an unknown vector
    GOOD.replace("R1 a 0 1k", "R1 a 0 1k\nR2 b c 1k"),                           # a floating node
    GOOD.replace("op\n", "alterparam nokit=2\nop\n"),                             # an unknown parameter
    GOOD.replace("op\n", "tran 1n\n"),                                           # a bad analysis
    GOOD.replace("wrdata out.txt v(a)\n", ""),                                   # no output written
])
def test_run_of_a_failing_deck_raises(tmp_path, deck):
    with pytest.raises(RunError, match="run.sp"):
        spice.run(tmp_path / "run", deck, ["out.txt"])


def test_run_with_an_unknown_control_command_raises(tmp_path):
    with pytest.raises(RunError):
        spice.run(tmp_path / "run", GOOD.replace("op\n", "nokit 2\nop\n"), ["out.txt"])


def test_run_clears_old_outputs(tmp_path):
    spice.run(tmp_path / "run", GOOD, ["out.txt"])

    with pytest.raises(RunError, match="wrote no out.txt"):
        spice.run(tmp_path / "run", GOOD.replace("wrdata out.txt v(a)\n", ""), ["out.txt"])


def test_run_without_ngspice_raises(tmp_path):
    with pytest.raises(RunError, match="not found"):
        spice.run(tmp_path / "run", GOOD, ["out.txt"], ngspice=str(tmp_path / "nokit-ngspice"))


# wrdata files

NAMES = ["v(A)", "v(Y)", "i(VVDD)"]
HEAD = " time  v(A)  v(Y)  i(VVDD)\n"


def test_read_wrdata(tmp_path):
    path = tmp_path / "p0.txt"
    path.write_text(HEAD + " 0.0 0.0 1.2 -1e-12\n 1e-12 0.6 1.1 -2.5e-6\n 2e-12 1.2 0.9 -3e-12\n")

    w = engine.read_wrdata(path, NAMES)
    assert list(w) == ["time", "v(a)", "v(y)", "i(vvdd)"]
    assert np.array_equal(w["time"], [0.0, 1e-12, 2e-12])
    assert np.array_equal(w["i(vvdd)"], [-1e-12, -2.5e-6, -3e-12])


@pytest.mark.parametrize("text, why", [
    (HEAD + " 0.0 0.0 1.2 -1e-12\n 1e-12 0.6 1.1x -2.5e-6\n 2e-12 1.2 0.9 -3e-12\n", ":3: cannot read"),
    (HEAD + " 0.0 0.0 1.2 -1e-12\n 1e-12 0.6 1.1\n 2e-12 1.2 0.9 -3e-12\n", ":3: 3 numbers, expected 4"),
    (" time  v(A)  i(VVDD)  v(Y)\n 0.0 0.0 1.2 -1e-12\n 1e-12 0.6 1.1 -2.5e-6\n", "columns"),
    (" time  v(A)  v(Y)\n 0.0 0.0 1.2\n 1e-12 0.6 1.1\n", "columns"),
    (" v(A)  v(Y)  i(VVDD)\n 0.0 1.2 -1e-12\n 0.6 1.1 -2.5e-6\n", "columns"),
    (HEAD + " 0.0 0.0 1.2 -1e-12\n", "fewer than two samples"),
    (HEAD + " 0.0 0.0 1.2 -1e-12\n 1e-12 nan 1.1 -2.5e-6\n", "not finite"),
    ("", "empty"),
])
def test_garbled_wrdata_raises(tmp_path, text, why):
    path = tmp_path / "p0.txt"
    path.write_text(text)

    with pytest.raises(RunError, match=why):
        engine.read_wrdata(path, NAMES)


# leakage prints

LEAKY = Subject("made_leaky", Path("made_leaky.spice"), ("A", "B"), ("Y",), {"Y": "(A*B)"}, ("VSS",), ("VDD",))

LOG = """\
Doing analysis at TEMP = 25.000000 and TNOM = 27.000000
begin 0
i(vvdd) = -2.00000e-09
i(va) = 0.000000e+00
i(vb) = 0.000000e+00
end 0
begin 1
i(vvdd) = -2.00000e-09
i(va) = 0.000000e+00
i(vb) = -5.00000e-10
end 1
"""


def test_leak_power_of_a_printed_block():
    vdd = 1.5          # made up

    assert engine._leak_power(LOG, 0, {"A": 0, "B": 0}, LEAKY, vdd) == pytest.approx(vdd * 2e-9)
    assert engine._leak_power(LOG, 1, {"A": 0, "B": 1}, LEAKY, vdd) == pytest.approx(vdd * 2.5e-9)


@pytest.mark.parametrize("log, why", [
    (LOG.replace("i(va) = 0.000000e+00\ni(vb) = -5", "i(va) = 0.000000e+00\nwarning: nokit\ni(vb) = -5"),
     "cannot read 'warning: nokit'"),
    (LOG.replace("i(vb) = -5.00000e-10", "i(vb) = -5.00000e-10 A"), "cannot read"),
    (LOG.replace("i(vb) = -5.00000e-10", "i(vb) = nan"), "cannot read"),
    (LOG.replace("i(vb) = -5.00000e-10\n", ""), "no current printed"),
    (LOG.replace("end 1\n", ""), "no printed block"),
])
def test_leak_power_of_an_unreadable_block_raises(log, why):
    with pytest.raises(RunError, match=why):
        engine._leak_power(log, 1, {"A": 0, "B": 1}, LEAKY, 1.5)


# netlists

RC = ".subckt made_rc A Y VDD VSS\nR1 A Y 10k\n.ends\n"


def _subject(path: Path) -> Subject:
    return Subject("made_rc", path, ("A",), ("Y",), {"Y": "A"}, ("VSS",), ("VDD",))


def test_with_ports_takes_the_subckt_order(tmp_path):
    path = tmp_path / "made_rc.spice"
    path.write_text(RC.replace("A Y VDD VSS", "VSS Y VDD A"))

    assert _subject(path).with_ports().ports == ("VSS", "Y", "VDD", "A")


def test_missing_netlist_raises_naming_it(tmp_path):
    path = tmp_path / "made_rc.spice"

    with pytest.raises(BlstashError, match=f"{path}: no such netlist"):
        _subject(path).with_ports()


@pytest.mark.parametrize("text, why", [
    (RC.replace("made_rc", "nokit_rc"), "no .subckt made_rc"),
    (RC.replace("A Y VDD VSS", "A Y VDD"), "differ"),
    (RC.replace("A Y VDD VSS", "A Y VDD VSS B"), "differ"),
])
def test_netlist_of_another_cell_or_ports_raises(tmp_path, text, why):
    path = tmp_path / "made_rc.spice"
    path.write_text(text)

    with pytest.raises(BlstashError, match=why):
        _subject(path).with_ports()


def test_run_names_the_whole_error_line(tmp_path):
    with pytest.raises(RunError, match=r"run.sp: Error: .*nokit"):
        spice.run(tmp_path / "run", GOOD.replace("v(a)", "v(a) v(nokit)"), ["out.txt"])


PRINTED = "excess_na = 1.000000e+00\nheld_states = 2.000000e+00\n"


def test_printed_figures_parse():
    assert spice.printed(PRINTED, ("excess_na", "held_states"), "run.out") == {"excess_na": 1.0, "held_states": 2.0}


def test_a_printed_figure_missing_is_an_error():
    with pytest.raises(BlstashError, match=r"run.out: held_states printed 0 times"):
        spice.printed(PRINTED.replace("held_states = 2.000000e+00\n", ""), ("held_states",), "run.out")


@pytest.mark.parametrize("value", ["8.2e-02 na", "nan", "", "1.0e+00e", "inf"])
def test_a_garbled_printed_figure_is_an_error(value):
    log = PRINTED.replace("excess_na = 1.000000e+00", f"excess_na = {value}")
    with pytest.raises(BlstashError, match=rf"run.out: excess_na = '{re.escape(value)}' is not a number"):
        spice.printed(log, ("excess_na",), "run.out")


def test_a_figure_printed_twice_is_an_error():
    with pytest.raises(BlstashError, match="run.out: excess_na printed 2 times"):
        spice.printed(PRINTED + "excess_na = 2.0\n", ("excess_na",), "run.out")
