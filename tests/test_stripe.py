from __future__ import annotations

from pathlib import Path

import klayout.db as kdb
import pytest

from blstash import library, tech
from blstash.canvas import nm

import gdsfiles


@pytest.fixture(scope="module")
def built(tmp_path_factory) -> Path:
    out = tmp_path_factory.mktemp("build")
    for name in library.CELLS:
        library.build_cell(name, out)
    return out


def _region(ly: kdb.Layout, top: kdb.Cell, layer: tuple[int, int]) -> kdb.Region:
    li = ly.find_layer(*layer)
    return kdb.Region() if li is None else kdb.Region(top.begin_shapes_rec(li)).merged()


def _rail(metal1: kdb.Region, outline: kdb.Box, yc: int) -> tuple[int, int]:
    """The y span around yc over which Metal1 covers the cell's whole width."""
    half = outline.height() // 2
    window = kdb.Region(kdb.Box(outline.left, yc - half, outline.right, yc + half))
    gaps = [p.bbox() for p in (window - metal1).merged().each()]
    if any(b.bottom < yc < b.top for b in gaps):
        raise AssertionError(f"no Metal1 rail across the cell at y = {yc}")
    return max(b.top for b in gaps if b.top <= yc), min(b.bottom for b in gaps if b.bottom >= yc)


def rail_pad_misses(gds: Path, cell: str) -> list[str]:
    """Metal2 closer than M2.b to a Metal2 pad as tall as a VSS rail and as wide as the
    cell, on either VSS rail: the largest pad that a via stack on the rail is taken to hold.
    Metal2 with a Via1 down onto the rail is the rail's own net and is left out."""
    ly = kdb.Layout()
    ly.read(str(gds))
    top = ly.cell(cell)
    outline = _region(ly, top, tech.boundary_layer()).bbox()
    metal1, metal2 = _region(ly, top, tech.layer("Metal1")), _region(ly, top, tech.layer("Metal2"))
    via1 = _region(ly, top, tech.layer("Via1"))
    space = nm("M2.b")
    misses = []
    for yc in (outline.bottom, outline.top):
        lo, hi = _rail(metal1, outline, yc)
        band = kdb.Region(kdb.Box(outline.left, lo, outline.right, hi))
        others = metal2.not_interacting(via1 & band)
        pad = kdb.Region(kdb.Box(outline.left - space, lo, outline.right + space, hi))
        close = [e.bbox() for e in others.separation_check(pad, space).each()]
        close += [p.bbox() for p in (others & pad).each()]
        misses += [f"Metal2 at {b} within M2.b of the pad on the rail at y = {yc}" for b in close]
    return misses


@pytest.mark.parametrize("cell", sorted(library.CELLS))
def test_metal2_keeps_m2b_from_a_rail_pad(built, cell):
    assert rail_pad_misses(built / "gds" / f"{cell}.gds", cell) == []


# made-up cell: rails 440 tall at y = 0 and 7560, a stripe between them

W, H, HALF = 2000, 7560, 220


def _made_up(path: Path, bottom: int, top: int) -> Path:
    shapes = [("Metal1", (0, -HALF, W, HALF)), ("Metal1", (0, H - HALF, W, H + HALF)),
              ("Metal2", (260, bottom, 700, top))]
    return gdsfiles.write(path / "nokit_cell.gds", "nokit_cell", shapes, outline=(0, 0, W, H))


def test_stripe_m2b_from_both_rail_pads_passes(tmp_path):
    end = HALF + nm("M2.b")
    assert rail_pad_misses(_made_up(tmp_path, end, H - end), "nokit_cell") == []


@pytest.mark.parametrize("lower", [True, False], ids=["lower", "upper"])
def test_stripe_one_nm_short_of_m2b_fails(tmp_path, lower):
    end = HALF + nm("M2.b")
    bottom, top = (end - 1, H - end) if lower else (end, H - end + 1)
    misses = rail_pad_misses(_made_up(tmp_path, bottom, top), "nokit_cell")
    assert len(misses) == 1
    assert f"rail at y = {0 if lower else H}" in misses[0]


def _strap(path: Path, via: bool) -> Path:
    end = HALF + nm("M2.b")
    shapes = [("Metal1", (0, -HALF, W, HALF)), ("Metal1", (0, H - HALF, W, H + HALF)),
              ("Metal2", (260, end, 700, H - end)), ("Metal2", (1200, -HALF, 1490, H + HALF))]
    if via:
        shapes += [("Via1", (1250, -95, 1440, 95)), ("Via1", (1250, H - 95, 1440, H + 95))]
    return gdsfiles.write(path / "nokit_cell.gds", "nokit_cell", shapes, outline=(0, 0, W, H))


def test_a_strap_with_vias_onto_the_rails_is_the_rails_own(tmp_path):
    assert rail_pad_misses(_strap(tmp_path, True), "nokit_cell") == []


def test_a_strap_over_the_rails_without_vias_is_reported(tmp_path):
    assert len(rail_pad_misses(_strap(tmp_path, False), "nokit_cell")) >= 2
