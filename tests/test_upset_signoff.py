from __future__ import annotations

import re
from pathlib import Path

import pytest

from blstash import schematic
from blstash.cells import rlat
from blstash.char import spice
from blstash.cli import main
from blstash.errors import BlstashError
from blstash.upset import bench, deck, report

ROOT = Path(__file__).parent.parent
CELL = "bl_rlat_r2_x1"
TT, SS = spice.pick(["tt", "ss"], ROOT / spice.LIMITS)


def _header(corner: spice.Corner, vdd: str | None = None) -> str:
    """The model lines as signoff writes them for a command bench."""
    kit = spice.model_lines(corner)[:-2]
    vdd = f"{corner.vdd:g}" if vdd is None else vdd
    lines = [f"* {corner.name}", *kit, ".option seed=1 ", f".temp {corner.temp:g}", f".param vdd={vdd}"]
    return "\n".join(lines) + "\n"


def _variables(corner: spice.Corner, folder: Path) -> dict[str, str]:
    return {"SIGNOFF_CORNER": corner.name, "SIGNOFF_PROCESS": corner.process, "SIGNOFF_VDD": f"{corner.vdd:g}",
            "SIGNOFF_TEMP": f"{corner.temp:g}", "SIGNOFF_RES": corner.res, "SIGNOFF_CAP": corner.cap,
            "SIGNOFF_HBT": corner.hbt, "SIGNOFF_SEED": "", "SIGNOFF_DIR": str(folder / "work"),
            "SIGNOFF_HEADER": str(folder / "header.spice"), "SIGNOFF_NETLIST": str(folder / "cells.spice")}


@pytest.fixture
def signoff(monkeypatch, tmp_path):
    """A bench folder as signoff lays it out for bl_rlat_r2_x1 at tt, its variables set."""
    (tmp_path / "work").mkdir()
    (tmp_path / "header.spice").write_text(_header(TT))
    netlist = schematic.spice(rlat.netlist(2))
    (tmp_path / "cells.spice").write_text(f"* The cells of bench upset_r2\n{netlist}")
    found = _variables(TT, tmp_path)
    for name, value in found.items():
        monkeypatch.setenv(name, value)
    monkeypatch.chdir(ROOT)
    return found


def _lists(tmp_path: Path, text: str = "N2\n") -> str:
    path = tmp_path / "one.txt"
    path.write_text(text)
    return str(path)


def _run(tmp_path: Path, *extra: str) -> int:
    return main(["upset", CELL, "--signoff", "--lists", _lists(tmp_path), *extra])


# the setting

@pytest.mark.parametrize("corner", [TT, SS])
def test_setting_reads_the_corner(tmp_path, corner):
    env = _variables(corner, tmp_path)
    (tmp_path / "work").mkdir()
    (tmp_path / "header.spice").write_text(_header(corner))
    (tmp_path / "cells.spice").write_text("* netlist\n")
    s = bench.setting(env)
    assert s.corner == spice.Corner(corner.name, corner.process, corner.vdd, corner.temp, corner.res, corner.cap,
                                    corner.hbt)
    assert s.header == _header(corner).splitlines()
    assert (s.netlist, s.folder) == (tmp_path / "cells.spice", tmp_path / "work")


@pytest.mark.parametrize("share, passes", [(0.5e-9, True), (-0.5e-9, True), (2e-9, False), (-2e-9, False)])
def test_header_vdd_against_the_corner(tmp_path, share, passes):
    env = _variables(TT, tmp_path)
    (tmp_path / "work").mkdir()
    (tmp_path / "cells.spice").write_text("* netlist\n")
    header = tmp_path / "header.spice"
    header.write_text(_header(TT, repr(TT.vdd * (1 + share))))
    if passes:
        assert bench.setting(env).corner.vdd == TT.vdd
    else:
        with pytest.raises(BlstashError, match=re.escape(f"{header}: .param vdd ") + r".*but the corner's is 1\.2"):
            bench.setting(env)


@pytest.mark.parametrize("edit, match", [
    (lambda t: t.replace(".param vdd=1.2\n", ""), ": 0 .param vdd lines"),
    (lambda t: t + ".param vdd=1.2\n", ": 2 .param vdd lines"),
    (lambda t: t.replace(".param vdd=1.2", ".param vdd=high"), ": .param vdd 'high' is not a number"),
    (lambda t: t.replace(".temp 25", ".temp 125"), ": .temp 125, but the corner's is 25"),
])
def test_header_that_states_another_corner_fails(tmp_path, edit, match):
    env = _variables(TT, tmp_path)
    (tmp_path / "work").mkdir()
    (tmp_path / "cells.spice").write_text("* netlist\n")
    header = tmp_path / "header.spice"
    header.write_text(edit(_header(TT)))
    with pytest.raises(BlstashError, match=re.escape(str(header) + match)):
        bench.setting(env)


# the command

def _fails(tmp_path, capsys, match: str, *extra: str) -> None:
    assert _run(tmp_path, *extra) == 2
    err = capsys.readouterr().err
    assert err.startswith("blstash: error: ") and match in err, err
    assert not list(tmp_path.rglob("*.csv")) and not list(tmp_path.rglob("run.sp"))


@pytest.mark.parametrize("name", ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD",
                                  "SIGNOFF_CORNER", "SIGNOFF_HBT"])
def test_missing_variable_is_named(monkeypatch, tmp_path, capsys, signoff, name):
    monkeypatch.delenv(name)
    _fails(tmp_path, capsys, f"upset --signoff: {name} is not set")


@pytest.mark.parametrize("name", ["SIGNOFF_HEADER", "SIGNOFF_NETLIST"])
def test_missing_file_is_named(monkeypatch, tmp_path, capsys, signoff, name):
    Path(signoff[name]).unlink()
    _fails(tmp_path, capsys, f"upset --signoff: {name}={signoff[name]}: cannot read it (No such file or directory)")


def test_header_not_text_is_named(tmp_path, capsys, signoff):
    Path(signoff["SIGNOFF_HEADER"]).write_bytes(b"* tt\n\xff\xfe\n")
    _fails(tmp_path, capsys, f"SIGNOFF_HEADER={signoff['SIGNOFF_HEADER']}: not text")


def test_missing_folder_is_named(monkeypatch, tmp_path, capsys, signoff):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "none"))
    _fails(tmp_path, capsys, f"SIGNOFF_DIR={tmp_path / 'none'}: no such folder")


@pytest.mark.parametrize("name, value, match", [
    ("SIGNOFF_VDD", "1.2V", "SIGNOFF_VDD='1.2V' is not a number"),
    ("SIGNOFF_VDD", "nan", "SIGNOFF_VDD='nan' is not a number"),
    ("SIGNOFF_VDD", "-1.2", "SIGNOFF_VDD=-1.2: not above 0"),
    ("SIGNOFF_VDD", "1.08", ".param vdd 1.2, but the corner's is 1.08"),
    ("SIGNOFF_TEMP", "hot", "SIGNOFF_TEMP='hot' is not a number"),
    ("SIGNOFF_PROCESS", "nokit", "SIGNOFF_PROCESS='nokit' is none of tt, ss"),
    ("SIGNOFF_RES", "nokit", "SIGNOFF_RES='nokit' is none of typ, bcs, wcs"),
])
def test_garbled_variable_is_named(monkeypatch, tmp_path, capsys, signoff, name, value, match):
    monkeypatch.setenv(name, value)
    _fails(tmp_path, capsys, match)


@pytest.mark.parametrize("extra", [("--corner", "tt"), ("--netlist", "spice/bl_rlat_r2_x1.spice"),
                                   ("--out", "build/")])
def test_signoff_takes_no_corner_netlist_or_out(tmp_path, capsys, signoff, extra):
    _fails(tmp_path, capsys, "--signoff takes the corner, the netlist and the folder from signoff", *extra)


def test_one_list_in_the_bench_folder(tmp_path, capsys, signoff):
    assert _run(tmp_path, "-j", "2") == 0
    out = capsys.readouterr().out
    netlist, work = Path(signoff["SIGNOFF_NETLIST"]), Path(signoff["SIGNOFF_DIR"])
    assert f"{CELL}: netlist given {netlist}\n" in out
    assert re.search(r"^recovered = 2\nunrecovered = 0\nruns = 2\n", out, re.M), out

    path = work / "upset" / CELL / "one" / "tt.csv"
    assert f"wrote {path}" in out
    rows = path.read_text().splitlines()
    assert rows[0].split(",") == list(report.COLUMNS)
    assert all(row.endswith(",yes,ok") for row in rows[1:])
    decks = sorted(work.rglob("run.sp"))
    assert decks and all(d.is_relative_to(work / "upset" / CELL / "one" / "runs" / "tt") for d in decks)
    header = Path(signoff["SIGNOFF_HEADER"]).read_text().splitlines()
    for d in decks:
        lines = d.read_text().splitlines()
        assert lines[0].startswith(f"* blstash upset: {CELL} N2 at D = ")
        assert lines[1:1 + len(header)] == header
        assert lines[1 + len(header)] == deck.SOLVER
        assert lines[2 + len(header)] == f".include {netlist.resolve()}"
