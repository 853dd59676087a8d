from __future__ import annotations

import re
from pathlib import Path

import numpy as np
import pytest

from blstash.char import characterise, liberty, logic, spice
from blstash.char.cell import Figures, Timing
from blstash.char.engine import Grid, Subject
from blstash.errors import BlstashError

REPO = Path(__file__).resolve().parents[1]
SMALL = REPO / "tests" / "cases" / "char" / "small.lib"
LIMITS = REPO / "signoff" / "blstash.limits.toml"
NS, PF, PJ, PW = 1e-9, 1e-12, 1e-12, 1e-12


# reader

def test_parse_templates_cells_and_attributes():
    lib = liberty.read(SMALL)

    assert lib.name == "small"
    assert lib.attrs["time_unit"] == "1ns"
    assert lib.attrs["capacitive_load_unit"] == ["1", "pf"]
    assert [c.name for c in lib.all("cell")] == ["made_and", "made_inv"]
    made_and = lib.one("cell", "made_and")
    assert float(made_and.attrs["area"]) == 7.2576
    assert made_and.one("pin", "X").attrs["function"] == "(A*B)"
    assert [t.attrs["related_pin"] for t in made_and.one("pin", "X").all("timing")] == ["A", "B"]


def test_table_takes_its_rows_from_the_template():
    lib = liberty.read(SMALL)
    rise = lib.one("cell", "made_and").one("pin", "X").all("timing")[0].one("cell_rise")

    assert np.array_equal(rise.table(), [[0.1, 0.2, 0.3], [0.4, 0.5, 0.6]])
    assert np.array_equal(rise.index("index_2"), [0.001, 0.01, 0.1])


def test_table_own_index_overrides_the_template():
    lib = liberty.read(SMALL)
    fall = lib.one("cell", "made_and").one("pin", "X").all("timing")[0].one("cell_fall")

    assert np.array_equal(fall.table(), [[1, 2], [3, 4], [5, 6]])


def test_scalar_and_one_index_tables():
    made_and = liberty.read(SMALL).one("cell", "made_and")

    assert made_and.one("pin", "X").all("timing")[1].one("cell_rise").table().shape == (1, 1)
    passive = made_and.one("pin", "A").one("internal_power").one("rise_power").table()
    assert np.array_equal(passive.ravel(), [0.003, 0.004])


def test_table_of_an_unknown_template_raises():
    text = SMALL.read_text().replace("cell_rise (delay_2x3)", "cell_rise (nokit_template)")
    rise = liberty.parse(text).one("cell", "made_and").one("pin", "X").all("timing")[0].one("cell_rise")

    with pytest.raises(BlstashError, match="no template nokit_template"):
        rise.table()


def test_table_of_values_that_do_not_fill_its_rows_raises():
    text = SMALL.read_text().replace('"0.4, 0.5, 0.6" \\', '"0.4, 0.5" \\')
    rise = liberty.parse(text).one("cell", "made_and").one("pin", "X").all("timing")[0].one("cell_rise")

    with pytest.raises(BlstashError, match="do not fill"):
        rise.table()


def test_table_shorter_than_its_second_index_raises():
    text = SMALL.read_text().replace('"0.1, 0.2, 0.3", \\', '"0.1, 0.2", \\').replace('"0.4, 0.5, 0.6" \\', '"0.4, 0.5" \\')
    rise = liberty.parse(text).one("cell", "made_and").one("pin", "X").all("timing")[0].one("cell_rise")

    with pytest.raises(BlstashError):
        rise.table()


def test_read_cell_gives_the_header_and_one_cell():
    head, cell = liberty.read_cell(SMALL, "made_inv")

    assert cell.name == "made_inv"
    assert [c.name for c in head.all("cell")] == ["made_inv"]
    assert head.one("lu_table_template", "delay_2x3").numbers("index_1").tolist() == [0.01, 0.1]


def test_read_cell_table_finds_the_header_template():
    _, cell = liberty.read_cell(SMALL, "made_and")
    rise = cell.one("pin", "X").all("timing")[0].one("cell_rise")

    assert rise.table().shape == (2, 3)


def test_read_cell_of_a_cell_not_there_raises():
    with pytest.raises(BlstashError, match="no cell nokit_inv"):
        liberty.read_cell(SMALL, "nokit_inv")


def test_missing_file_raises(tmp_path):
    with pytest.raises(BlstashError, match="no such Liberty file"):
        liberty.read(tmp_path / "nokit.lib")
    with pytest.raises(BlstashError, match="no such Liberty file"):
        liberty.read_cell(tmp_path / "nokit.lib", "made_and")


@pytest.mark.parametrize("cut", ["related_pin", "0.4, 0.5", "area : 3.6288", "area :"])
def test_truncated_file_raises(tmp_path, cut):
    text = SMALL.read_text()
    path = tmp_path / "truncated.lib"
    path.write_text(text[:text.index(cut) + len(cut)])

    with pytest.raises(BlstashError, match=str(path)):
        liberty.read(path)


def test_read_cell_of_a_truncated_cell_raises(tmp_path):
    text = SMALL.read_text()
    path = tmp_path / "truncated.lib"
    path.write_text(text[:text.index("related_pin")])

    with pytest.raises(BlstashError, match="made_and is not closed"):
        liberty.read_cell(path, "made_and")


@pytest.mark.parametrize("text", [
    "cell (made_and) { area : 1; }",                              # no library group
    "library (a) { }\nlibrary (b) { }",                           # two
    "library (small) { area : 1; } }",                            # a brace too many
    'library (small) { time_unit : "1ns; }',                      # an open string
])
def test_garbled_text_raises(text):
    with pytest.raises(BlstashError):
        liberty.parse(text)


# writer, read back

def _tt():
    return spice.pick(["tt"], LIMITS)[0]


GRID = Grid(slews=(20e-12, 150e-12), loads=(2e-15, 20e-15, 90e-15))     # made up, 2 x 3


def _figures(name: str, inputs: tuple[str, ...], function: str, seed: int) -> Figures:
    """A hand-made cell: random tables of the grid's shape for every arc, two or more side
    states an arc where the function gives them, passive energies for quiet states."""
    rng = np.random.default_rng(seed)
    corner = _tt()
    subject = Subject(name, Path(f"{name}.spice"), inputs, ("Y",), {"Y": function}, ("VSS",), ("VDDR",))
    fig = Figures(subject, corner, GRID)
    shape = (len(GRID.slews), len(GRID.loads))
    for arc in logic.arcs(inputs, {"Y": function}):
        timing = fig.timings.setdefault((arc.related, "Y"), Timing(arc.related, "Y"))
        timing.senses.add(arc.positive)
        for table in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
            timing.tables.setdefault(table, []).append(rng.uniform(0.01, 1.5, shape) * NS)
        for table in ("rise_power", "fall_power"):
            timing.tables.setdefault(table, []).append(rng.uniform(-0.002, 0.02, shape) * PJ)
    for pin, side in logic.quiet(inputs, {"Y": function}):
        fig.quiet[(pin, logic.when(side))] = {edge: list(rng.uniform(0.0001, 0.003, len(GRID.slews)) * PJ)
                                              for edge in ("rise", "fall")}
    for pin in inputs:
        fig.charges[pin] = {"rise": list(rng.uniform(1, 3, 2) * 1e-15 * corner.vdd),
                            "fall": list(-rng.uniform(1, 3, 2) * 1e-15 * corner.vdd)}
    fig.leakage = {logic.when(state): float(rng.uniform(1, 900)) * PW for state in logic.states(inputs)}
    return fig


EXTRA = liberty.Extra(area=9.0720, pg_types={"VDDR": "primary_power", "VSS": "primary_ground"},
                      related_power="VDDR", related_ground="VSS")


@pytest.fixture
def written():
    cells = [_figures("made_iso", ("A", "ISO"), "(A&!ISO)", 1), _figures("made_xor", ("A", "B"), "(A^B)", 2)]
    text = liberty.library("made_tt", _tt(), [(fig, EXTRA) for fig in cells], characterise.GENERATOR)
    return cells, liberty.parse(text)


def test_round_trip_templates(written):
    _, lib = written

    for kind, name in (("lu_table_template", "delay_template"), ("power_lut_template", "energy_template")):
        template = lib.one(kind, name)
        assert template.numbers("index_1") * NS == pytest.approx(GRID.slews, rel=1e-6)
        assert template.numbers("index_2") * PF == pytest.approx(GRID.loads, rel=1e-6)
    assert lib.one("power_lut_template", "passive_energy_template").numbers("index_1") * NS == pytest.approx(
        GRID.slews, rel=1e-6)
    assert characterise.thresholds(lib) == characterise.Thresholds()


def test_round_trip_timing_tables_are_the_worst_side_state(written):
    cells, lib = written

    for fig in cells:
        pin = lib.one("cell", fig.subject.name).one("pin", "Y")
        for (related, _), timing in fig.timings.items():
            group = next(t for t in pin.all("timing") if t.attrs["related_pin"] == related)
            assert group.attrs["timing_sense"] == timing.sense
            for table in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
                assert group.one(table).table() * NS == pytest.approx(timing.worst(table), rel=1e-5)
            power = next(p for p in pin.all("internal_power") if p.attrs["related_pin"] == related)
            for table in ("rise_power", "fall_power"):
                assert power.one(table).table() * PJ == pytest.approx(timing.worst(table), rel=1e-5, abs=1e-20)


def test_round_trip_senses(written):
    _, lib = written

    senses = {(cell.name, t.attrs["related_pin"]): t.attrs["timing_sense"]
              for cell in lib.all("cell") for t in cell.one("pin", "Y").all("timing")}
    assert senses == {("made_iso", "A"): "positive_unate", ("made_iso", "ISO"): "negative_unate",
                      ("made_xor", "A"): "non_unate", ("made_xor", "B"): "non_unate"}


def test_round_trip_pins_leakage_and_passive_power(written):
    cells, lib = written

    for fig in cells:
        cell = lib.one("cell", fig.subject.name)
        assert float(cell.attrs["area"]) == pytest.approx(EXTRA.area)
        assert cell.one("pin", "Y").attrs["function"] == fig.subject.function["Y"]
        leakage = {g.attrs["when"]: float(g.attrs["value"]) * PW for g in cell.all("leakage_power")}
        assert leakage == pytest.approx(fig.leakage, rel=1e-5)
        assert float(cell.attrs["cell_leakage_power"]) * PW == pytest.approx(np.mean(list(fig.leakage.values())), rel=1e-5)
        for name in fig.subject.inputs:
            pin = cell.one("pin", name)
            capacitance = fig.capacitance(name)
            assert float(pin.attrs["capacitance"]) * PF == pytest.approx(capacitance["both"], rel=1e-5)
            assert float(pin.attrs["rise_capacitance"]) * PF == pytest.approx(capacitance["rise"], rel=1e-5)
            assert float(pin.attrs["fall_capacitance"]) * PF == pytest.approx(capacitance["fall"], rel=1e-5)
            assert [float(x) * PF for x in pin.attrs["rise_capacitance_range"]] == pytest.approx(
                capacitance["rise_range"], rel=1e-5)
            passive = {g.attrs["when"]: g for g in pin.all("internal_power")}
            mine = {when: energy for (p, when), energy in fig.quiet.items() if p == name}
            assert set(passive) == set(mine)
            for when, energy in mine.items():
                for edge in ("rise", "fall"):
                    assert passive[when].one(f"{edge}_power").table().ravel() * PJ == pytest.approx(energy[edge], rel=1e-5)


def test_iso_quiet_states_are_written(written):
    _, lib = written

    cell = lib.one("cell", "made_iso")
    assert [g.attrs["when"] for g in cell.one("pin", "A").all("internal_power")] == ["ISO"]
    assert [g.attrs["when"] for g in cell.one("pin", "ISO").all("internal_power")] == ["!A"]


def test_specify_takes_the_second_slew_and_load(written):
    cells, lib = written
    fig = cells[1]

    i, j = characterise.SPECIFY_POINT
    lines = characterise.specify(lib.one("cell", fig.subject.name))
    paths = [re.fullmatch(r"    \((\w+) => (\w+)\) = \(([\d.]+), ([\d.]+)\);", line) for line in lines]
    assert all(paths), lines
    assert [(m[1], m[2]) for m in paths] == list(fig.timings)
    for m, timing in zip(paths, fig.timings.values()):
        # three decimals of the six-digit figure the Liberty holds
        assert float(m[3]) == pytest.approx(timing.worst("cell_rise")[i, j] / NS, abs=5.1e-4)
        assert float(m[4]) == pytest.approx(timing.worst("cell_fall")[i, j] / NS, abs=5.1e-4)
