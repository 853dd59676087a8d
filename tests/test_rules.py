"""The kit readers: tech.py (layer numbers) and rules.py (rule values, grid, island keep-out)."""
from __future__ import annotations

import shutil
from pathlib import Path

import pytest

from blstash import rules, tech
from blstash.errors import KitError


def _clear_caches() -> None:
    for f in (tech.layers, rules.table, rules.deck_values, rules.grid, rules.kit_overhang):
        f.cache_clear()


@pytest.fixture
def fresh(monkeypatch):
    """Caches emptied before and after, so a test's PDK_ROOT is the one the readers see."""
    _clear_caches()
    yield monkeypatch
    _clear_caches()


# --- tech ---------------------------------------------------------------------------------

def test_pdk_root_unset_names_pdk_root(fresh):
    fresh.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT"):
        tech.kit_root()
    with pytest.raises(KitError, match="PDK_ROOT"):
        tech.layer("Activ")


def test_wrong_kit_folder_is_named(fresh, tmp_path):
    root = tmp_path / "nokit"
    root.mkdir()
    fresh.setenv("PDK_ROOT", str(root))
    with pytest.raises(KitError, match=r"nokit/ihp-sg13g2: no such folder"):
        tech.kit_root()


def test_real_map_reads(fresh):
    m = tech.parse_map(tech.map_file())
    assert ("Metal1", "drawing") in m and ("Metal1", "pin") in m
    assert m[("Metal1", "drawing")] != m[("Metal1", "pin")]


def test_garbled_map_line_names_file_and_line(fresh, tmp_path):
    lines = tech.map_file().read_text().splitlines()
    bad = 3
    lines.insert(bad - 1, "Metal1 NET,SPNET eight zero")
    copy = tmp_path / "sg13g2.map"
    copy.write_text("\n".join(lines) + "\n")
    with pytest.raises(KitError) as e:
        tech.parse_map(copy)
    assert f"{copy}:{bad}:" in str(e.value)


def test_missing_map_file_is_named(fresh, tmp_path):
    gone = tmp_path / "sg13g2.map"
    with pytest.raises(KitError, match=f"{gone}: kit file not found"):
        tech.parse_map(gone)


def test_kit_without_map_names_it(fresh, tmp_path):
    t = tmp_path / "pdk" / tech.KIT / "libs.tech" / "klayout" / "tech"
    t.mkdir(parents=True)
    shutil.copy(tech.lyp_file(), t / "sg13g2.lyp")   # the real kit's layer table, no map
    fresh.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    with pytest.raises(KitError, match=str(t / "sg13g2.map")):
        tech.layer("Metal1")


# --- rules --------------------------------------------------------------------------------

def test_every_used_rule_has_a_value(fresh):
    for name in rules.USED:
        assert rules.rule(name) > 0, name
        assert rules.source(name).is_file(), name


def test_garbled_table_names_file(fresh, tmp_path):
    bad = tmp_path / "sg13g2_tech_default.json"
    bad.write_text('{"drc_rules": {"Act_a": 0.15,')
    with pytest.raises(KitError, match=str(bad)):
        rules.parse_table(bad)


def test_table_without_rules_names_file(fresh, tmp_path):
    bad = tmp_path / "sg13g2_tech_default.json"
    bad.write_text('{"layers": {}}')
    with pytest.raises(KitError, match=str(bad)):
        rules.parse_table(bad)


def test_missing_table_names_file(fresh, tmp_path):
    gone = tmp_path / "sg13g2_tech_default.json"
    with pytest.raises(KitError, match=f"{gone}: kit rule table not found"):
        rules.parse_table(gone)


def test_unknown_rule_fails(fresh):
    with pytest.raises(KitError, match=r"Xyz\.q"):
        rules.rule("Xyz.q")


def test_grid_from_deck(fresh, tmp_path):
    assert rules.grid() == rules.parse_grid(rules.offgrid_deck()) > 0
    for name in ("Act.a", "Gat.a", "NW.b1", "M2.c1"):    # lengths sit on the grid
        assert rules.snap(rules.rule(name)) == rules.rule(name), name
    bad = tmp_path / "3_1_offgrid.drc"
    bad.write_text("# no grid here\n")
    with pytest.raises(KitError, match=str(bad)):
        rules.parse_grid(bad)


@pytest.mark.parametrize("values, expect", [
    ({"a": 0.1, "b": 0.3}, ("b", 0.3)),
    ({"b": 0.3, "a": 0.1}, ("b", 0.3)),
    ({"a": 0.3, "b": 0.1}, ("a", 0.3)),
    ({"b": 0.1, "a": 0.3}, ("a", 0.3)),
])
def test_largest_picks_greatest(values, expect):
    assert rules.largest(values) == expect


def test_largest_of_nothing_fails():
    with pytest.raises(KitError):
        rules.largest({})


def test_overhangs_of_missing_gds_fail(fresh, tmp_path):
    gone = tmp_path / "sg13g2_stdcell.gds"
    with pytest.raises(KitError, match=f"{gone}: kit GDS not found"):
        rules.nwell_overhangs(gone)


def _two_cell_gds(path: Path, order: list[str]) -> None:
    """Cells with a 2 x 3 um outline: 'left' has NWell 0.25 um past its left side,
    'right' 0.40 um past its right side; 'bare' has no NWell and is left out."""
    import klayout.db as kdb

    ly = kdb.Layout()
    ly.dbu = 0.001
    nw = ly.layer(*tech.layer("NWell"))
    bnd = ly.layer(*tech.boundary_layer())
    wells = {"left": kdb.Box(-250, 1500, 1000, 3000), "right": kdb.Box(500, 1500, 2400, 3000), "bare": None}
    for name in order:
        cell = ly.create_cell(name)
        cell.shapes(bnd).insert(kdb.Box(0, 0, 2000, 3000))
        if wells[name] is not None:
            cell.shapes(nw).insert(wells[name])
    ly.write(str(path))


@pytest.mark.parametrize("order", [["left", "right", "bare"], ["bare", "right", "left"]])
def test_overhangs_of_a_small_library(fresh, tmp_path, order):
    gds = tmp_path / "two.gds"
    _two_cell_gds(gds, order)
    over = rules.nwell_overhangs(gds)
    assert over == {"left": 0.25, "right": 0.4}
    assert rules.largest(over) == ("right", 0.4)


def test_island_keepout_on_the_kit(fresh):
    name, over = rules.kit_overhang()
    measured = rules.nwell_overhangs(tech.stdcell_gds())
    assert over == max(measured.values()) and measured[name] == over
    keepout = rules.island_keepout()
    assert keepout == rules.snap_up(rules.rule("NW.b1") + over)
    # NW.b1 (1.80) plus the 0.30 um overhang measured on the installed kit: never less.
    assert keepout >= 2.10
