from __future__ import annotations

from pathlib import Path

import klayout.db as kdb
import pytest

from blstash import rules, rules_probe, tech
from blstash.errors import KitError

CACHED = (tech.layers, rules.table, rules.deck_values, rules.grid, rules.kit_overhang)


def _clear_caches() -> None:
    for f in CACHED:
        f.cache_clear()


@pytest.fixture
def fresh(monkeypatch):
    """Caches emptied before and after, so a test's PDK_ROOT is the one the readers see."""
    _clear_caches()
    yield monkeypatch
    _clear_caches()


# rule values

def test_every_used_rule_has_a_value(fresh):
    for name in rules.USED:
        assert rules.rule(name) > 0, name
        assert rules.source(name).is_file(), name


def test_used_rules_sit_on_the_kit_grid(fresh):
    for name in rules.USED:
        if name not in rules_probe.AREA:
            assert rules.snap(rules.rule(name)) == rules.rule(name), name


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


@pytest.mark.parametrize("value", ["0.15", True, None])
def test_rule_without_a_number_fails(fresh, value):
    fresh.setattr(rules, "table", lambda: {"Act_a": value})
    with pytest.raises(KitError, match=r"rule Act\.a \(Act_a\) has no number"):
        rules.rule("Act.a")


@pytest.mark.parametrize("name, key", [("Act.a", "Act_a"), ("M1.b", "M1_b"), ("M2.c1", "Mn_c1"),
                                       ("M5.b", "Mn_b"), ("M6.b", "M6_b"), ("NW.b1", "NW_b1")])
def test_table_keys(name, key):
    assert rules.table_key(name) == key


def test_rule_missing_from_the_table_comes_from_the_deck_message(fresh, tmp_path):
    deck = tmp_path / "extra.drc"
    deck.write_text('m2_c1 = metal2.enclosing(via1, 0.05.um)\n'
                    'm2_c1.output("M2.c1", "M2.c1 : Min. Metal2 endcap enclosure of Via1 = 0.05")\n')
    assert rules.parse_deck_values(deck) == {"M2.c1": 0.05}
    fresh.setattr(rules, "table", lambda: {"Act_a": 0.15})
    fresh.setattr(rules, "deck_values", lambda: {"M2.c1": 0.05})
    assert rules.rule("M2.c1") == 0.05
    assert rules.rule("Act.a") == 0.15


# drawing grid

@pytest.mark.parametrize("text, grid", [
    ("GRID = 5.nm\n", 0.005),
    ("  # off-grid\n    GRID = 10.nm\n    def offgrid_check(layer, grid = GRID)\n", 0.01),
    ("GRID = 2.5.nm\n", 0.0025),
])
def test_grid_from_a_deck_text(tmp_path, text, grid):
    deck = tmp_path / "3_1_offgrid.drc"
    deck.write_text(text)
    assert rules.parse_grid(deck) == grid


@pytest.mark.parametrize("text", ["# no grid here\n", "GRID = five.nm\n", "GRID = 1.2.3.nm\n",
                                  "GRID = .nm\n", "GRID = 0.nm\n", "GRID = 5.um\n"])
def test_deck_without_a_readable_grid_fails(tmp_path, text):
    deck = tmp_path / "3_1_offgrid.drc"
    deck.write_text(text)
    with pytest.raises(KitError, match=str(deck)):
        rules.parse_grid(deck)


def test_missing_grid_deck_fails(tmp_path):
    gone = tmp_path / "3_1_offgrid.drc"
    with pytest.raises(KitError, match=f"{gone}: kit file not found"):
        rules.parse_grid(gone)


@pytest.mark.parametrize("x, up, near", [
    (2.1, 2.1, 2.1),                       # on the grid
    (2.101, 2.105, 2.1),                   # 1 nm above
    (2.104, 2.105, 2.105),                 # 1 nm below the next point
    (2.1000000000000001, 2.1, 2.1),
    (0.1 + 0.2, 0.3, 0.3),                 # 0.30000000000000004
    (0.7 * 3, 2.1, 2.1),                   # 2.0999999999999996
    (2.1 + 1e-9, 2.1, 2.1),
    (2.1 - 1e-9, 2.1, 2.1),
    (0.0, 0.0, 0.0),
    (-0.003, 0.0, -0.005),
    (-0.006, -0.005, -0.005),
])
def test_snap_on_a_5_nm_grid(monkeypatch, x, up, near):
    monkeypatch.setattr(rules, "grid", lambda: 0.005)
    assert rules.snap_up(x) == up
    assert rules.snap(x) == near


def test_snap_follows_the_grid_it_reads(monkeypatch):
    monkeypatch.setattr(rules, "grid", lambda: 0.01)
    assert rules.snap_up(2.101) == 2.11
    assert rules.snap(2.104) == 2.1
    assert rules.snap_up(2.11) == 2.11


# largest

@pytest.mark.parametrize("values, expect", [
    ({"a": 0.1, "b": 0.3}, ("b", 0.3)),
    ({"b": 0.3, "a": 0.1}, ("b", 0.3)),
    ({"a": 0.3, "b": 0.1}, ("a", 0.3)),
    ({"b": 0.1, "a": 0.3}, ("a", 0.3)),
    ({"a": 0.3, "b": 0.3}, ("a", 0.3)),
    ({"b": 0.3, "a": 0.3}, ("a", 0.3)),
    ({"c": 0.1, "b": 0.3, "a": 0.2}, ("b", 0.3)),
    ({"a": 0.0}, ("a", 0.0)),
])
def test_largest_picks_greatest(values, expect):
    assert rules.largest(values) == expect


def test_largest_of_nothing_fails():
    with pytest.raises(KitError):
        rules.largest({})


# NWell overhangs of a library

def _library(path: Path, cells: dict[str, tuple[tuple[int, int, int, int] | None, ...]]) -> Path:
    """A GDS library of flat cells, each {name: (outline, well)} in nm; None leaves a layer out."""
    ly = kdb.Layout()
    ly.dbu = 0.001
    nw = ly.layer(*tech.layer("NWell"))
    bnd = ly.layer(*tech.boundary_layer())
    for name, (outline, well) in cells.items():
        cell = ly.create_cell(name)
        if outline is not None:
            cell.shapes(bnd).insert(kdb.Box(*outline))
        if well is not None:
            cell.shapes(nw).insert(kdb.Box(*well))
    ly.write(str(path))
    return path


OUTLINE = (0, 0, 2000, 3000)


@pytest.mark.parametrize("well, over", [
    ((-200, 1500, 2350, 3000), 0.35),       # left 0.2, right 0.35
    ((-350, 1500, 2200, 3000), 0.35),       # left 0.35, right 0.2
    ((-250, 1500, 2250, 3000), 0.25),       # equal both sides
    ((-250, 1500, 1000, 3000), 0.25),       # left only
    ((1000, 1500, 2400, 3000), 0.4),        # right only
    ((0, 1500, 2000, 3000), 0.0),           # flush with both sides
    ((100, 1500, 1900, 3000), 0.0),         # inside
])
def test_overhang_of_one_cell(fresh, tmp_path, well, over):
    gds = _library(tmp_path / "one.gds", {"cell": (OUTLINE, well)})
    assert rules.nwell_overhangs(gds) == {"cell": over}


@pytest.mark.parametrize("order", [["left", "right", "bare"], ["bare", "right", "left"]])
def test_overhangs_of_a_small_library(fresh, tmp_path, order):
    cells = {"left": (OUTLINE, (-250, 1500, 1000, 3000)), "right": (OUTLINE, (500, 1500, 2400, 3000)),
             "bare": (OUTLINE, None)}
    gds = _library(tmp_path / "two.gds", {name: cells[name] for name in order})
    over = rules.nwell_overhangs(gds)
    assert over == {"left": 0.25, "right": 0.4}
    assert rules.largest(over) == ("right", 0.4)


def test_overhangs_of_missing_gds_fail(fresh, tmp_path):
    gone = tmp_path / "sg13g2_stdcell.gds"
    with pytest.raises(KitError, match=f"{gone}: kit GDS not found"):
        rules.nwell_overhangs(gone)


def test_overhangs_of_garbled_gds_fail(fresh, tmp_path):
    bad = tmp_path / "sg13g2_stdcell.gds"
    bad.write_text("this is not a GDS stream\n")
    with pytest.raises(KitError, match=f"{bad}: cannot read"):
        rules.nwell_overhangs(bad)


@pytest.mark.parametrize("cells, why", [
    ({"a": (OUTLINE, None)}, "no NWell or outline layer"),
    ({"a": (None, (0, 0, 100, 100))}, "no NWell or outline layer"),
    ({"a": (OUTLINE, None), "b": (None, (0, 0, 100, 100))}, "no cell with both an outline and NWell"),
])
def test_overhangs_of_a_library_without_wells_fail(fresh, tmp_path, cells, why):
    gds = _library(tmp_path / "lib.gds", cells)
    with pytest.raises(KitError, match=f"{gds}: {why}"):
        rules.nwell_overhangs(gds)


# island keep-out

@pytest.mark.parametrize("overhang, grid, keepout", [
    (0.3, 0.005, 2.1),            # 1.8 + 0.3 = 2.1, on the grid
    (0.301, 0.005, 2.105),        # 2.101, up to the 5 nm grid: 2.105
    (0.303, 0.005, 2.105),        # 2.103 -> 2.105
    (0.305, 0.005, 2.105),        # 2.105, on the grid
    (0.306, 0.005, 2.11),         # 2.106 -> 2.11
    (0.303, 0.01, 2.11),          # 2.103, up to a 10 nm grid: 2.11
])
def test_island_keepout_of_a_made_up_kit(fresh, overhang, grid, keepout):
    fresh.setattr(rules, "rule", lambda name: {"NW.b1": 1.8}[name])
    fresh.setattr(rules, "kit_overhang", lambda: ("nokit_cell", overhang))
    fresh.setattr(rules, "grid", lambda: grid)
    assert rules.island_keepout() == keepout


@pytest.mark.parametrize("order", [["left", "right"], ["right", "left"]])
def test_island_keepout_from_a_made_up_library(fresh, tmp_path, order):
    cells = {"left": (OUTLINE, (-250, 1500, 1000, 3000)), "right": (OUTLINE, (500, 1500, 2400, 3000))}
    gds = _library(tmp_path / "nokit.gds", {name: cells[name] for name in order})
    fresh.setattr(tech, "stdcell_gds", lambda: gds)
    fresh.setattr(rules, "rule", lambda name: {"NW.b1": 1.8}[name])
    fresh.setattr(rules, "grid", lambda: 0.005)
    assert rules.kit_overhang() == ("right", 0.4)
    assert rules.island_keepout() == 2.2               # 1.8 + 0.4


def _kit_overhangs_nm() -> dict[str, int]:
    """Each kit cell's NWell reach past its outline's sides (nm), taken as the widest piece
    of NWell left outside the outline's vertical strip."""
    ly = kdb.Layout()
    ly.read(str(tech.stdcell_gds()))
    assert ly.dbu == pytest.approx(0.001)
    nw, bnd = ly.find_layer(*tech.layer("NWell")), ly.find_layer(*tech.boundary_layer())
    out = {}
    for cell in ly.each_cell():
        outline = kdb.Region(cell.begin_shapes_rec(bnd)).bbox()
        well = kdb.Region(cell.begin_shapes_rec(nw)).merged()
        if outline.empty() or well.is_empty():
            continue
        strip = kdb.Region(kdb.Box(outline.left, well.bbox().bottom, outline.right, well.bbox().top))
        out[cell.name] = max((p.bbox().width() for p in (well - strip).each()), default=0)
    return out


def test_island_keepout_on_the_kit(fresh):
    over = _kit_overhangs_nm()
    widest = max(over.values())
    name, value = rules.kit_overhang()
    assert over[name] == widest == round(value * 1000)
    grid = round(rules.grid() * 1000)
    want = -(-(round(rules.rule("NW.b1") * 1000) + widest) // grid) * grid
    assert round(rules.island_keepout() * 1000) == want
