from __future__ import annotations

import klayout.db as kdb
import pytest

from blstash import rules, tech
from blstash.canvas import Canvas
from blstash.errors import BlstashError
from blstash.leaves.mos import contact_ys, mos_row

# rule values of a made-up kit, in um; the row below has Cnt.f 0.11 + Cnt.a 0.16 + Cnt.f
# 0.11 = 380 nm of diffusion between two gates
KIT = {"Cnt.a": 0.16, "Cnt.b": 0.18, "Cnt.c": 0.07, "Cnt.f": 0.11, "Gat.a": 0.13,
       "Gat.c": 0.18, "Gat.d": 0.07, "Act.c": 0.23, "M1.c1": 0.05, "pSD.c": 0.18, "pSD.i": 0.3}


@pytest.fixture
def kit(monkeypatch):
    values = dict(KIT)
    rules.grid.cache_clear()
    monkeypatch.setattr(rules, "rule", lambda name: values[name])
    monkeypatch.setattr(rules, "grid", lambda: 0.005)
    yield values


def _activ(cv: Canvas) -> kdb.Region:
    return kdb.Region(cv.top.begin_shapes_rec(cv.layout.layer(*tech.layer("Activ")))).merged()


def _height_at(region: kdb.Region, x: int) -> int:
    column = region & kdb.Region(kdb.Box(x, -10_000, x + 5, 10_000))
    return column.bbox().height()


# the first gate ends at Cnt.c + Cnt.a + Cnt.f + Gat.a = 70 + 160 + 110 + 130 = 470 and the
# second starts at 470 + 110 + 160 + 110 = 850; the step sits Act.c (230) from the wider
@pytest.mark.parametrize("widths, step, wide_side", [
    ((640, 740), 850 - 230, "right"),
    ((740, 640), 470 + 230, "left"),
])
def test_step_keeps_act_c_beside_the_wider_gate(kit, widths, step, wide_side):
    cv = Canvas("t")
    row = mos_row(cv, "n", 0, 0, list(widths), ["A", "B", "C"])
    activ = _activ(cv)
    left, right = (740, 640) if wide_side == "left" else (640, 740)
    assert _height_at(activ, step - 5) == left
    assert _height_at(activ, step) == right
    # the shared diffusion's contacts lie in the narrower device's span
    assert row.cont_y[1][-1][1] <= 640 - 70
    assert row.gate_y == [(0, widths[0]), (0, widths[1])]


def test_step_from_the_top_edge(kit):
    cv = Canvas("t")
    row = mos_row(cv, "p", 0, 2000, [840, 1120], ["A", "B", "C"], from_top=True)
    assert row.gate_y == [(1160, 2000), (880, 2000)]
    assert row.activ[1] == 880 and row.activ[3] == 2000
    assert all(1160 + 70 <= y0 and y1 <= 2000 - 70 for y0, y1 in row.cont_y[1])


# the step leaves 380 - Act.c between it and the narrower gate: Gat.d (70) at Act.c 0.31
@pytest.mark.parametrize("act_c, fails", [(0.31, False), (0.315, True)])
@pytest.mark.parametrize("widths", [(640, 740), (740, 640)])
def test_step_just_past_gat_d_fails(kit, act_c, fails, widths):
    kit["Act.c"] = act_c
    cv = Canvas("t")
    if fails:
        with pytest.raises(BlstashError, match="Gat.d"):
            mos_row(cv, "n", 0, 0, list(widths), ["A", "B", "C"])
    else:
        mos_row(cv, "n", 0, 0, list(widths), ["A", "B", "C"])


def test_equal_widths_split_at_the_diffusion_centre(kit):
    cv = Canvas("t")
    mos_row(cv, "n", 0, 0, 640, ["A", "B", "C"])
    activ = _activ(cv)
    assert activ.count() == 1 and activ[0].is_box()


def test_widths_must_match_the_gates(kit):
    with pytest.raises(BlstashError, match="3 widths for a row of 2 gates"):
        mos_row(Canvas("t"), "n", 0, 0, [640, 640, 740], ["A", "B", "C"])


def test_a_diffusion_too_narrow_for_a_contact_is_named(kit):
    # Cnt.a plus Cnt.c on both sides is the least that holds one
    assert len(contact_ys(0, 160 + 2 * 70)) == 1
    with pytest.raises(BlstashError, match="holds no contact"):
        contact_ys(0, 160 + 2 * 70 - 5)
