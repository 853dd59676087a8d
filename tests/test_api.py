"""The Python API: gdsfactory Components of the built cells, ValueError for values the
library does not offer, NotBuilt for cells of the plan not built yet."""
from __future__ import annotations

import klayout.db as kdb
import pytest

import blstash
from blstash import api, cli
from blstash.errors import BlstashError

CELL = "bl_iso_and_x1"


def _layers(ly: kdb.Layout) -> dict[tuple[int, int], int]:
    return {(ly.get_info(i).layer, ly.get_info(i).datatype): i for i in ly.layer_indexes()}


def _texts(cell: kdb.Cell, li: int) -> list[tuple[str, int, int]]:
    return sorted((s.text_string, s.text_pos.x, s.text_pos.y)
                  for s in cell.shapes(li).each() if s.is_text())


def test_iso_cell_is_the_built_cell(tmp_path):
    """The one test that imports gdsfactory (about 15 s)."""
    assert cli.main(["build", CELL, "--out", str(tmp_path / "build")]) == 0
    comp = blstash.iso_cell("and")
    import gdsfactory as gf
    assert isinstance(comp, gf.Component)
    comp.write_gds(tmp_path / "api.gds")

    a, b = kdb.Layout(), kdb.Layout()
    a.read(str(tmp_path / "api.gds"))
    b.read(str(tmp_path / "build" / "gds" / f"{CELL}.gds"))
    assert a.dbu == b.dbu
    ta, tb = a.cell(CELL), b.cell(CELL)
    assert ta is not None, [c.name for c in a.top_cells()]
    la, lb = _layers(a), _layers(b)
    assert sorted(la) == sorted(lb)
    for key in lb:
        ra = kdb.Region(ta.begin_shapes_rec(la[key])).merged()
        rb = kdb.Region(tb.begin_shapes_rec(lb[key])).merged()
        assert (ra ^ rb).is_empty(), f"layer {key}: shapes differ at {(ra ^ rb).bbox()}"
        # the labels the LEF writer reads pins from
        assert _texts(ta, la[key]) == _texts(tb, lb[key]), f"layer {key}: labels differ"


def test_iso_cell_unknown_kind_names_the_allowed():
    with pytest.raises(ValueError, match=r"xor.*allowed: and, or"):
        blstash.iso_cell("xor")


@pytest.mark.parametrize("recover", [1, 5])
def test_retention_latch_recover_just_past_the_limits(recover):
    with pytest.raises(ValueError, match=r"recover=%d.*allowed: 2, 3, 4" % recover):
        blstash.retention_latch(recover=recover)


def test_retention_latch_offered_but_not_built_yet():
    with pytest.raises(api.NotBuilt, match="bl_rlat_r3_x1") as e:
        blstash.retention_latch(recover=3, drive=1)
    assert isinstance(e.value, BlstashError)
    assert "not built yet" in str(e.value)


def test_header_switch_drive_names_the_allowed():
    with pytest.raises(ValueError, match=r"drive=3.*allowed: 1, 2, 4"):
        blstash.header_switch(drive=3)
