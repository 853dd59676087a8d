from __future__ import annotations

import os
import time
from pathlib import Path

import pytest

from blstash import rules, rules_probe as rp
from blstash.errors import KitError

CASES = Path(__file__).parent / "cases"


def _slots() -> list[rp.Probe]:
    """The probes that tests/cases/probe_markers.lyrdb.xml was written for."""
    h = rp.PITCH / 2
    out = []
    for row, name in enumerate(("Act.a", "NW.c")):
        for col, kind in enumerate(("at", "past")):
            cx, cy = col * rp.PITCH, row * rp.PITCH
            out.append(rp.Probe(name, kind, 0.0, (cx - h, cy - h, cx + h, cy + h)))
    return out


# the result database

def test_lyrdb_markers_go_to_their_probes():
    rdb = rp.parse_lyrdb(CASES / "probe_markers.lyrdb.xml")
    assert rdb.top == "rules_probe"
    assert rdb.categories == {"Act.a", "NW.c", "LU.b", "M1.b", "NW.b1"}
    assert len(rdb.markers) == 6
    by_probe, left = rp.attribute(rdb.markers, _slots(), rdb.top)
    names = {i: sorted(m.rule for m in ms) for i, ms in by_probe.items()}
    assert names == {0: ["LU.b"], 1: ["Act.a"], 2: [], 3: ["NW.c", "NW.c"]}
    # one marker straddles two slots, one sits in another cell: neither can be placed
    assert sorted((m.rule, m.cell) for m in left) == [("Act.a", "sub"), ("M1.b", "rules_probe")]
    assert by_probe[1][0].bbox == (19.9, -1.0, 20.045, 1.0)


def test_lyrdb_verdicts_from_the_case():
    rdb = rp.parse_lyrdb(CASES / "probe_markers.lyrdb.xml")
    by_probe, _ = rp.attribute(rdb.markers, _slots(), rdb.top)
    rule_names = {i: [m.rule for m in ms] for i, ms in by_probe.items()}
    act = rp.decide("Act.a", rule_names[0], rule_names[1], rdb.categories)
    nwc = rp.decide("NW.c", rule_names[2], rule_names[3], rdb.categories)
    assert act == (False, "marked LU.b", "marked Act.a")
    assert nwc == (True, "clean", "marked NW.c")


@pytest.mark.parametrize("text", ["", "<report-database><categories>", "not xml at all"])
def test_garbled_or_empty_lyrdb_fails(tmp_path, text):
    bad = tmp_path / "bad.lyrdb"
    bad.write_text(text)
    with pytest.raises(rp.ProbeError, match=str(bad)):
        rp.parse_lyrdb(bad)


def test_missing_lyrdb_fails(tmp_path):
    with pytest.raises(rp.ProbeError, match="not found"):
        rp.parse_lyrdb(tmp_path / "gone.lyrdb")


def _edited_case(tmp_path: Path, old: str, new: str) -> Path:
    text = (CASES / "probe_markers.lyrdb.xml").read_text()
    assert old in text
    p = tmp_path / "edited.lyrdb"
    p.write_text(text.replace(old, new, 1))
    return p


def test_lyrdb_undeclared_category_fails(tmp_path):
    p = _edited_case(tmp_path, "<category>'LU.b'</category>", "<category>'LU.zz'</category>")
    with pytest.raises(rp.ProbeError, match="not declared"):
        rp.parse_lyrdb(p)


def test_lyrdb_value_without_coordinates_fails(tmp_path):
    p = _edited_case(tmp_path, "polygon: (-1,-1;-1,1;0,1;0,-1)", "polygon: ()")
    with pytest.raises(rp.ProbeError, match="no coordinates"):
        rp.parse_lyrdb(p)


def test_lyrdb_unknown_value_kind_fails(tmp_path):
    p = _edited_case(tmp_path, "polygon: (-1,-1;-1,1;0,1;0,-1)", "blob: (-1,-1)")
    with pytest.raises(rp.ProbeError, match="cannot read value"):
        rp.parse_lyrdb(p)


# the verdicts

DECLARED = {"NW.c", "LU.a", "pSD.c"}


def test_marker_on_clean_probe_fails():
    ok, at_v, past_v = rp.decide("NW.c", ["LU.a"], ["NW.c"], DECLARED)
    assert not ok and at_v == "marked LU.a" and past_v == "marked NW.c"


def test_past_probe_without_its_rule_fails():
    ok, at_v, past_v = rp.decide("NW.c", [], ["pSD.c"], DECLARED)
    assert not ok and at_v == "clean" and past_v == "NW.c not reported (marked pSD.c)"
    ok, _, past_v = rp.decide("NW.c", [], [], DECLARED)
    assert not ok and past_v == "NW.c not reported (clean)"


def test_both_right_passes():
    assert rp.decide("NW.c", [], ["NW.c", "pSD.c"], DECLARED) == (True, "clean", "marked NW.c")


def test_rule_the_deck_lacks_fails():
    ok, _, past_v = rp.decide("NW.zz", [], ["NW.zz"], DECLARED)
    assert not ok and "no rule NW.zz" in past_v


def test_result_with_a_failed_rule_or_a_stray_marker_is_not_ok(tmp_path):
    good = rp.RuleResult("NW.c", 0.31, 0.305, "x", "clean", "marked NW.c", True)
    bad = rp.RuleResult("NW.e", 0.24, 0.235, "x", "clean", "NW.e not reported (clean)", False)
    assert rp.ProbeResult(tmp_path, tmp_path / "s.gds", [good]).ok
    assert not rp.ProbeResult(tmp_path, tmp_path / "s.gds", [good, bad]).ok
    assert not rp.ProbeResult(tmp_path, tmp_path / "s.gds", []).ok
    stray = rp.Marker("M1.b", "rules_probe", (9, 0, 11, 1))
    assert not rp.ProbeResult(tmp_path, tmp_path / "s.gds", [good], unattributed=[stray]).ok
    assert not rp.ProbeResult(tmp_path, tmp_path / "s.gds", [good], problem="crash").ok


# the sheet

def test_every_used_rule_has_a_drawing():
    assert set(rules.USED) <= set(rp.DRAW)


def test_sheet_probes_on_grid_and_inside_their_slots(tmp_path):
    import klayout.db as kdb

    sheet = rp.build_sheet(tmp_path / "sheet.gds", rules.USED, steps={"NW.c": 0})
    g = rules.grid()
    assert len(sheet.probes) == 2 * len(rules.USED)
    for p in sheet.probes:
        value = rules.rule(p.rule)
        if p.kind == "at" or p.rule == "NW.c":
            assert p.drawn == pytest.approx(value)
        elif p.rule in rp.AREA:
            w, h = rp.area_sides(p.rule, rp.AREA[p.rule])
            assert p.drawn == pytest.approx((w - g) * h)
        else:
            assert p.drawn == pytest.approx(value - g)
    ly = kdb.Layout()
    ly.read(str(sheet.gds))
    assert [c.name for c in ly.top_cells()] == [sheet.top]
    top = ly.top_cell()
    step = round(g / ly.dbu)
    held = {i: 0 for i in range(len(sheet.probes))}
    for li in ly.layer_indexes():
        for shape in top.shapes(li).each():
            b = shape.box
            assert all(v % step == 0 for v in (b.left, b.bottom, b.right, b.top))
            um = (b.left * ly.dbu, b.bottom * ly.dbu, b.right * ly.dbu, b.top * ly.dbu)
            hits = [i for i, p in enumerate(sheet.probes) if p.holds(um)]
            assert len(hits) == 1
            l, bo, r, t = sheet.probes[hits[0]].slot
            assert min(um[0] - l, um[1] - bo, r - um[2], t - um[3]) >= rp.KEEP - 1e-9
            held[hits[0]] += 1
    assert all(held.values())


def test_area_probe_sides(monkeypatch):
    g = rules.grid()
    for name, side in rp.AREA.items():
        w, h = rp.area_sides(name, side)
        assert w * h == pytest.approx(rules.rule(name))
        assert (w - g) * h < rules.rule(name) and w - g >= rules.rule(side)
    real = rules.rule
    monkeypatch.setattr(rules, "rule", lambda n: 0.1220001 if n == "Act.d" else real(n))
    with pytest.raises(rp.ProbeError, match="grid squares"):
        rp.area_sides("Act.d", "Act.a")


def test_rule_without_drawing_fails(tmp_path):
    with pytest.raises(rp.ProbeError, match="Xyz.q"):
        rp.build_sheet(tmp_path / "s.gds", ["Xyz.q"])


# the runner's failures

def _fake_python(tmp_path: Path, body: str) -> str:
    exe = tmp_path / "fake-python"
    exe.write_text("#!/bin/sh\n" + body + "\n")
    exe.chmod(0o755)
    return str(exe)


@pytest.mark.parametrize("body, why", [
    ("exit 2", "exited 2"),
    ("echo 'Traceback (most recent call last):'; exit 1", "without the deck's violations verdict"),
    ("echo 'KLayout DRC Check Failed: Violations were detected in the layout.'; exit 1", "deck log missing"),
    ("exit 0", "without the deck's passed verdict"),
])
def test_deck_crash_or_bad_exit_fails_every_rule(tmp_path, monkeypatch, body, why):
    monkeypatch.setenv("PYTHON_EXE", _fake_python(tmp_path, body))
    result = rp.run_probe(tmp_path / "out", ["Act.a", "NW.c"])
    assert not result.ok
    assert why in result.problem
    assert [r.ok for r in result.results] == [False, False]
    assert "FAILED" in result.report.read_text()


_DECK_DONE = """for a in "$@"; do case "$a" in --run_dir=*) d="${a#--run_dir=}";; esac; done
for t in main sg13g2_maximal; do
  echo "KLayout DRC run for tables 'x' completed in 1 seconds" > "$d/rules_probe_rules_probe_$t.log"
done
echo 'KLayout DRC Check Failed: Violations were detected in the layout.'
"""


@pytest.mark.parametrize("extra, why", [
    ("", "result database missing"),
    ('echo "<report-database>" > "$d/rules_probe_rules_probe_full.lyrdb"', "cannot read the result database"),
])
def test_missing_or_garbled_database_fails(tmp_path, monkeypatch, extra, why):
    monkeypatch.setenv("PYTHON_EXE", _fake_python(tmp_path, _DECK_DONE + extra + "\nexit 1"))
    result = rp.run_probe(tmp_path / "out", ["Act.a", "NW.c"])
    assert not result.ok and why in result.problem
    assert not any(r.ok for r in result.results)


def test_judging_a_finished_run(tmp_path, monkeypatch):
    """The case database stands for the deck's: a sheet of Act.a and NW.c has its slots
    where the case's markers were written for."""
    copy = f'cp "{CASES / "probe_markers.lyrdb.xml"}" "$d/rules_probe_rules_probe_full.lyrdb"'
    monkeypatch.setenv("PYTHON_EXE", _fake_python(tmp_path, _DECK_DONE + copy + "\nexit 1"))
    result = rp.run_probe(tmp_path / "out", ["Act.a", "NW.c"])
    assert result.problem is None
    assert [p.slot for p in rp.build_sheet(tmp_path / "s.gds", ["Act.a", "NW.c"]).probes] == \
        [p.slot for p in _slots()]
    by = {r.rule: r for r in result.results}
    assert not by["Act.a"].ok and by["Act.a"].at_verdict == "marked LU.b"
    assert by["NW.c"].ok
    assert len(result.unattributed) == 2 and not result.ok
    assert "lies in no probe's slot" in result.report.read_text()


def _ended(pid: int, seconds: float = 5.0) -> bool:
    """The process is gone or only waits to be reaped."""
    stat = Path(f"/proc/{pid}/stat")
    deadline = time.monotonic() + seconds
    while time.monotonic() < deadline:
        try:
            if stat.read_text().rsplit(")", 1)[1].split()[0] == "Z":
                return True
        except FileNotFoundError:
            return True
        time.sleep(0.05)
    return False


def test_hung_deck_is_killed_and_fails_every_rule(tmp_path, monkeypatch):
    monkeypatch.setattr(rp, "DECK_TIMEOUT", 1.0)
    child = tmp_path / "child.pid"
    monkeypatch.setenv("PYTHON_EXE", _fake_python(tmp_path, f'sleep 60 & echo $! > "{child}"; wait'))
    t0 = time.monotonic()
    result = rp.run_probe(tmp_path / "out", ["Act.a", "NW.c"])
    assert time.monotonic() - t0 < 30
    assert not result.ok
    assert "timed out" in result.problem and "1 s (DECK_TIMEOUT)" in result.problem
    assert [r.ok for r in result.results] == [False, False]
    assert "timed out" in result.report.read_text()
    # the runner's own children go with it
    assert _ended(int(child.read_text()))


def test_python_exe_unset_is_a_kit_error(tmp_path, monkeypatch):
    monkeypatch.delenv("PYTHON_EXE", raising=False)
    with pytest.raises(KitError, match="PYTHON_EXE"):
        rp.run_probe(tmp_path, ["Act.a"])


# one run of the kit's deck

def test_kit_deck_confirms_rules_and_catches_a_wrong_probe(tmp_path, monkeypatch):
    """NW.b1 (main deck, nets) and M2.c1 (extra-rules deck) drawn right are confirmed;
    Cnt.f's past probe drawn at the value instead of past it must fail. The out folder is
    given relative, as `make rules-probe` gives it (the deck runs in another folder)."""
    assert os.environ.get("PYTHON_EXE"), "PYTHON_EXE must name the Python for the kit's run_drc.py"
    monkeypatch.chdir(tmp_path)
    result = rp.run_probe(Path("out"), ["NW.b1", "M2.c1", "Cnt.f"], jobs=2, steps={"Cnt.f": 0})
    assert result.problem is None, result.problem
    assert not result.unattributed
    by = {r.rule: r for r in result.results}
    assert by["NW.b1"].ok and by["NW.b1"].past_verdict == "marked NW.b1"
    assert by["M2.c1"].ok and by["M2.c1"].at_verdict == "clean"
    assert not by["Cnt.f"].ok
    assert by["Cnt.f"].at_verdict == "clean" and by["Cnt.f"].past_verdict == "Cnt.f not reported (clean)"
    assert not result.ok
    text = result.report.read_text()
    assert "2 of 3 rules confirmed" in text and "probe FAILED" in text
