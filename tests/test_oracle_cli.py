from __future__ import annotations

import json
from pathlib import Path

import pytest

from blstash.cli import main
from blstash.oracle import derive, proof

LISTS = Path(__file__).parent / "cases" / "lists"


def _oracle(tmp_path, *args) -> int:
    return main(["oracle", *args, "--out", str(tmp_path), "-j", "1"])


def test_recover_2_holds_and_writes_json(tmp_path, capsys):
    assert _oracle(tmp_path, "--recover", "2") == 0
    out = capsys.readouterr().out
    assert "balloon recover 2: every claim holds" in out
    path = tmp_path / "oracle" / "balloon_r2.json"
    assert f"wrote {path}" in out
    data = json.loads(path.read_text())
    assert data["cell"] is None and data["recover"] == 2
    assert data["claims"] == dict.fromkeys(
        ["upsets_recover", "loop_upsets_fail", "writes_complete", "every_tg_needed", "methods_agree"], True)


def test_cell_with_lists(tmp_path, capsys):
    assert _oracle(tmp_path, "bl_rlat_r2_x1", "--lists", str(LISTS / "r2.txt")) == 0
    out = capsys.readouterr().out
    assert "list N1 N2 N5 at D=0: recovers by search, recovers by z3" in out
    assert "list N1 N2 N3 at D=1: fails by search, fails by z3" in out
    data = json.loads((tmp_path / "oracle" / "bl_rlat_r2_x1.json").read_text())
    assert data["cell"] == "bl_rlat_r2_x1"
    assert [(row["nodes"], row["recovered"], row["z3_recovered"]) for row in data["lists"]] == \
        [(["N1", "N2", "N5"], True, True)] * 2 + [(["N1", "N2", "N3"], False, False)] * 2


@pytest.mark.parametrize("recover", ["1", "5", "0"])
def test_recover_outside_2_to_4_names_the_allowed(tmp_path, capsys, recover):
    assert _oracle(tmp_path, "--recover", recover) == 2
    err = capsys.readouterr().err
    assert err.startswith("blstash: error: oracle: ")
    assert f"recover={recover}" in err and "allowed: 2, 3, 4" in err
    assert not (tmp_path / "oracle").exists()


@pytest.mark.parametrize("args, match", [
    (("bl_rlat_r2_x1", "--recover", "2"), "--recover"),
    ((), "--recover"),
    (("bl_iso_and_x1",), "'bl_iso_and_x1' holds no balloon"),
    (("nocell",), "'nocell' holds no balloon"),
])
def test_bad_choice_of_balloon_fails(tmp_path, capsys, args, match):
    assert _oracle(tmp_path, *args) == 2
    err = capsys.readouterr().err
    assert err.startswith("blstash: error: ")
    assert match in err
    assert not (tmp_path / "oracle").exists()


def test_undecided_claim_exits_1(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(proof, "RLIMIT", 1)
    assert _oracle(tmp_path, "--recover", "2") == 1
    out = capsys.readouterr().out
    assert "FAIL upsets_recover" in out
    assert "balloon recover 2: a claim fails" in out
    data = json.loads((tmp_path / "oracle" / "balloon_r2.json").read_text())
    assert not data["claims"]["upsets_recover"] and data["undecided"]


def test_derive_recover_2_matches(tmp_path, capsys):
    assert _oracle(tmp_path, "--recover", "2", "--derive") == 0
    out = capsys.readouterr().out
    assert "chosen offsets: (5,)" in out
    assert "least TG set, every CE under a TG gated: N1 N3 N5" in out
    assert "balloon recover 2 matches this derivation" in out


def test_derive_that_differs_exits_1(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(derive, "choose", lambda recover, rows: (3,))
    assert _oracle(tmp_path, "--recover", "2", "--derive") == 1
    assert "balloon recover 2 does NOT match this derivation" in capsys.readouterr().out


@pytest.mark.parametrize("name, line", [("garbled.txt", 3), ("unknown.txt", 3), ("duplicate.txt", 1)])
def test_bad_lists_file_fails(tmp_path, capsys, name, line):
    path = LISTS / name
    assert _oracle(tmp_path, "bl_rlat_r2_x1", "--lists", str(path)) == 2
    err = capsys.readouterr().err
    assert err.startswith(f"blstash: error: {path}:{line}: ")
    assert not (tmp_path / "oracle").exists()


def test_missing_lists_file_fails(tmp_path, capsys):
    path = tmp_path / "none.txt"
    assert _oracle(tmp_path, "bl_rlat_r2_x1", "--lists", str(path)) == 2
    assert f"{path}: cannot read the node lists" in capsys.readouterr().err


def test_negative_jobs_fail(tmp_path, capsys):
    assert main(["oracle", "--recover", "2", "--out", str(tmp_path), "-j", "-1"]) == 2
    assert "jobs=-1" in capsys.readouterr().err
