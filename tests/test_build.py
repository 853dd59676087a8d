"""The command line: `blstash build` and the commands that are not built yet."""
from __future__ import annotations

import os
import subprocess
from pathlib import Path

import pytest

from blstash import cli, library

REPO = Path(__file__).resolve().parents[1]
BLSTASH = REPO / ".venv" / "bin" / "blstash"
CELL = "bl_iso_and_x1"
SITE = "bl_site"


def _views(out: Path, name: str) -> list[Path]:
    return [out / "gds" / f"{name}.gds", out / "lef" / f"{name}.lef",
            out / "spice" / f"{name}.spice", out / "verilog" / f"{name}.v"]


def _run(*args: str, env: dict | None = None) -> subprocess.CompletedProcess:
    """The installed command in a fresh process, so that no reader's cache hides the
    environment the test sets."""
    assert BLSTASH.is_file(), f"{BLSTASH} missing: run `make setup`"
    return subprocess.run([str(BLSTASH), *args], capture_output=True, text=True,
                          env=env if env is not None else os.environ.copy(), timeout=60)


def test_build_one_cell_writes_its_views(tmp_path):
    r = _run("build", CELL, "--out", str(tmp_path))
    assert r.returncode == 0, r.stderr
    for p in _views(tmp_path, CELL) + [tmp_path / "lef" / f"{SITE}.lef"]:
        assert p.is_file() and p.stat().st_size > 0, p
    # nothing else: one cell asked for, one cell built
    assert sorted(p.name for p in (tmp_path / "gds").iterdir()) == [f"{CELL}.gds"]


def test_build_all_writes_every_cell(tmp_path):
    assert cli.main(["build", "--all", "--out", str(tmp_path)]) == 0
    assert library.CELLS, "the library offers no cell"
    for name in library.CELLS:
        for p in _views(tmp_path, name):
            assert p.is_file() and p.stat().st_size > 0, p
    assert (tmp_path / "lef" / f"{SITE}.lef").is_file()


def test_unknown_cell_exits_2_and_lists_the_cells(tmp_path, capsys):
    out = tmp_path / "out"
    assert cli.main(["build", "bl_nosuchcell_x1", "--out", str(out)]) == 2
    err = capsys.readouterr().err
    assert "bl_nosuchcell_x1" in err
    for name in library.CELLS:
        assert name in err
    assert CELL in err
    # the names are checked before anything is written
    assert not out.exists()


def test_unknown_cell_among_known_ones_builds_nothing(tmp_path, capsys):
    out = tmp_path / "out"
    assert cli.main(["build", CELL, "bl_nosuchcell_x1", "--out", str(out)]) == 2
    assert "bl_nosuchcell_x1" in capsys.readouterr().err
    assert not out.exists()


@pytest.mark.parametrize("argv", [["build"], ["build", CELL, "--all"]],
                         ids=["neither", "both"])
def test_build_needs_names_or_all_not_both(tmp_path, capsys, argv):
    out = tmp_path / "out"
    assert cli.main(argv + ["--out", str(out)]) == 2
    err = capsys.readouterr().err
    assert "--all" in err and "name cells" in err
    assert "Traceback" not in err
    assert not out.exists()


def test_pdk_root_unset_is_named(tmp_path):
    env = {k: v for k, v in os.environ.items() if k != "PDK_ROOT"}
    r = _run("build", CELL, "--out", str(tmp_path / "out"), env=env)
    assert r.returncode != 0
    assert "PDK_ROOT" in r.stderr
    assert "Traceback" not in r.stderr
    assert not (tmp_path / "out" / "gds").exists()


def test_pdk_root_without_the_kit_is_named(tmp_path):
    root = tmp_path / "nokit"
    root.mkdir()
    env = dict(os.environ, PDK_ROOT=str(root))
    r = _run("build", "--all", "--out", str(tmp_path / "out"), env=env)
    assert r.returncode != 0
    assert "nokit" in r.stderr and "ihp-sg13g2" in r.stderr
    assert "Traceback" not in r.stderr
    assert not (tmp_path / "out" / "gds").exists()


def test_the_makefiles_drawn_cells_are_the_librarys():
    text = (REPO / "Makefile").read_text()
    drawn = [line for line in text.splitlines() if line.startswith("DRAWN := ")]
    assert len(drawn) == 1
    assert drawn[0].split(":=")[1].split() == list(library.CELLS)
    assert not set(drawn[0].split(":=")[1].split()) & set(library.CIRCUITS)
