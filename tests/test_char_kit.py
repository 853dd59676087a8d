from __future__ import annotations

import dataclasses
from pathlib import Path

import numpy as np
import pytest

from blstash import cli
from blstash.char import characterise, liberty, logic, spice
from blstash.char.cell import Figures, Timing
from blstash.char.characterise import KIT_TOLERANCE, Error
from blstash.char.engine import Grid, Subject
from blstash.errors import BlstashError, KitError

REPO = Path(__file__).resolve().parents[1]
LIMITS = REPO / "signoff" / "blstash.limits.toml"
NS, PF = 1e-9, 1e-12
KIT_CELL = "sg13g2_and2_1"
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


@pytest.fixture
def tt():
    return spice.pick(["tt"], LIMITS)[0]


# the kit's Liberty

def test_kit_lib_of_every_corner_is_a_file():
    for corner in spice.corners(LIMITS):
        path = characterise.kit_lib(corner)
        assert path.is_file()
        head, _ = liberty.read_cell(path, "sg13g2_inv_1")
        assert float(head.attrs["nom_voltage"]) == pytest.approx(corner.vdd)
        assert float(head.attrs["nom_temperature"]) == pytest.approx(corner.temp)


def test_kit_lib_of_a_process_without_liberty_raises(tt):
    with pytest.raises(KitError, match="no sf corner"):
        characterise.kit_lib(dataclasses.replace(tt, name="nokit", process="sf"))


def test_kit_lib_of_a_voltage_without_liberty_raises(tt):
    with pytest.raises(KitError, match="no such file"):
        characterise.kit_lib(dataclasses.replace(tt, name="nokit", vdd=tt.vdd + 0.01))


def test_kit_lib_without_the_kit_raises(tt, tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(KitError, match=str(tmp_path)):
        characterise.kit_lib(tt)

    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(KitError, match="PDK_ROOT is not set"):
        characterise.kit_lib(tt)


def test_kit_grid_is_the_template_in_seconds_and_farads(tt):
    head, _ = liberty.read_cell(characterise.kit_lib(tt), "sg13g2_inv_1")
    template = head.one("lu_table_template", characterise.KIT_TEMPLATE)

    grid = characterise.kit_grid(tt)
    assert np.array(grid.slews) == pytest.approx(template.numbers("index_1") * NS, rel=1e-12)
    assert np.array(grid.loads) == pytest.approx(template.numbers("index_2") * PF, rel=1e-12)
    assert characterise.thresholds(head) == characterise.Thresholds()


# compare against the kit's own tables

def _kit_figures(corner, scale: dict[str, float], grid: Grid | None = None) -> Figures:
    """The kit cell's own tables read back from its Liberty, each times scale[table]."""
    _, group = liberty.read_cell(characterise.kit_lib(corner), KIT_CELL)
    pins = group.all("pin")
    inputs = tuple(p.name for p in pins if p.attrs["direction"] == "input")
    output = next(p for p in pins if p.attrs["direction"] == "output")
    subject = Subject(KIT_CELL, Path(f"{KIT_CELL}.spice"), inputs, (output.name,),
                      {output.name: output.attrs["function"]}, ("VSS",), ("VDD",))
    fig = Figures(subject, corner, grid or characterise.kit_grid(corner))
    for timing in output.all("timing"):
        related = timing.attrs["related_pin"]
        mine = fig.timings.setdefault((related, output.name), Timing(related, output.name))
        for name in TABLES:
            mine.tables[name] = [timing.one(name).table() * NS * scale[name]]
    return fig


def test_compare_of_the_kit_tables_with_themselves(tt):
    errors = characterise.compare(_kit_figures(tt, dict.fromkeys(TABLES, 1.0)), tt)

    assert len(errors) == 2 * len(TABLES)
    assert all(np.allclose(e.relative, 0.0, atol=1e-12) for e in errors)


def test_compare_of_scaled_tables(tt):
    scale = {"cell_rise": 1.08, "cell_fall": 1.08, "rise_transition": 0.85, "fall_transition": 0.85}

    m = characterise.medians(characterise.compare(_kit_figures(tt, scale), tt))
    assert m["delay"] == pytest.approx(0.08) and m["delay_signed"] == pytest.approx(0.08)
    assert m["slew"] == pytest.approx(0.15) and m["slew_signed"] == pytest.approx(-0.15)


def test_compare_on_another_grid_raises(tt):
    kit = characterise.kit_grid(tt)
    other = Grid(kit.slews, tuple(c * 1.5 for c in kit.loads))

    with pytest.raises(BlstashError, match="indices differ"):
        characterise.compare(_kit_figures(tt, dict.fromkeys(TABLES, 1.0), other), tt)


def test_compare_of_a_cell_the_kit_lacks_raises(tt):
    fig = _kit_figures(tt, dict.fromkeys(TABLES, 1.0))
    fig.subject = dataclasses.replace(fig.subject, name="nokit_and2_1")

    with pytest.raises(BlstashError, match="no cell nokit_and2_1"):
        characterise.compare(fig, tt)


# medians

def _error(table: str, ratios) -> Error:
    kit = np.full(np.shape(ratios), 2e-10)
    return Error(f"A>X {table}", kit * np.array(ratios), kit)


def test_medians_of_hand_made_errors():
    errors = [_error("cell_rise", [[1.05, 0.80], [1.20, 1.02]]), _error("cell_fall", [0.97]),
              _error("rise_transition", [1.5, 0.9]), _error("fall_transition", [0.95, 1.1])]

    # delays: |+.05 -.2 +.2 +.02 -.03| sorted .02 .03 .05 .2 .2; signed -.2 -.03 .02 .05 .2
    # slews: |+.5 -.1 -.05 +.1| sorted .05 .1 .1 .5; signed -.1 -.05 .1 .5
    m = characterise.medians(errors)
    assert m["delay"] == pytest.approx(0.05)
    assert m["delay_signed"] == pytest.approx(0.02)
    assert m["slew"] == pytest.approx(0.10)
    assert m["slew_signed"] == pytest.approx(0.025)


@pytest.mark.parametrize("tables", [["cell_rise", "cell_fall"], ["rise_transition"], []])
def test_medians_without_delays_or_slews_raise(tables):
    errors = [_error(t, [1.0, 1.1]) for t in tables]

    with pytest.raises(BlstashError, match="no delay or no slew"):
        characterise.medians(errors)


# the command line's verdict

@pytest.fixture
def kit_run(tt, tmp_path, monkeypatch):
    """`blstash char --kit` on the tt corner with the sweeps and the comparison replaced:
    the comparison gives every delay entry one ratio and every slew entry another."""
    monkeypatch.chdir(REPO)
    ratios = {}
    fig = _kit_figures(tt, dict.fromkeys(TABLES, 1.0))
    shape = (len(fig.grid.slews), len(fig.grid.loads))
    for timing in fig.timings.values():
        timing.senses.add(True)
        timing.tables.update(rise_power=[np.zeros(shape)], fall_power=[np.zeros(shape)])
    fig.charges = {pin: {"rise": [1e-15], "fall": [-1e-15]} for pin in fig.subject.inputs}
    fig.leakage = {logic.when(state): 1e-12 for state in logic.states(fig.subject.inputs)}

    def subject(name, extracted, corner):
        return fig.subject

    def sweeps(subjects, corners, grid, folder, jobs, th, roles=None):
        assert [s.name for s in subjects] == [KIT_CELL] and [c.name for c in corners] == ["tt"]
        return {(KIT_CELL, "tt"): fig}, {(KIT_CELL, "tt"): [1.0]}

    def compare(figures, corner):
        return [_error(t, np.full(7, ratios["delay" if t.startswith("cell_") else "slew"])) for t in TABLES]

    monkeypatch.setattr(characterise, "kit_subject", subject)
    monkeypatch.setattr(characterise, "characterise", sweeps)
    monkeypatch.setattr(characterise, "compare", compare)

    def run(delay: float, slew: float) -> int:
        ratios.update(delay=delay, slew=slew)
        return cli.main(["char", "--kit", KIT_CELL, "--corner", "tt", "--out", str(tmp_path)])
    return run


INSIDE, PAST = 1 + KIT_TOLERANCE * 0.99, 1 + KIT_TOLERANCE * 1.01


@pytest.mark.parametrize("delay, slew, code", [
    (INSIDE, INSIDE, 0),
    (2 - INSIDE, 2 - INSIDE, 0),         # as far under the kit
    (PAST, 1.0, 1),
    (1.0, PAST, 1),
    (2 - PAST, 1.0, 1),
    (1.0, 2 - PAST, 1),
])
def test_kit_verdict_at_the_tolerance(kit_run, capsys, delay, slew, code):
    assert kit_run(delay, slew) == code
    assert f"{KIT_CELL} tt: median |error|" in capsys.readouterr().out


def test_kit_run_writes_the_cell_with_the_kit_area(kit_run, tt, tmp_path):
    assert kit_run(1.0, 1.0) == 0

    _, kit = liberty.read_cell(characterise.kit_lib(tt), KIT_CELL)
    written = liberty.read(tmp_path / "char" / "kit" / "tt" / f"{KIT_CELL}.lib").one("cell", KIT_CELL)
    assert float(written.attrs["area"]) == pytest.approx(float(kit.attrs["area"]))
    assert {p.name for p in written.all("pin")} == {p.name for p in kit.all("pin")}
