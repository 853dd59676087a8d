from __future__ import annotations

import math
import random

import klayout.db as kdb
import numpy as np
import pytest

from blstash import spacing
from blstash.errors import BlstashError
from blstash.spacing import Touch, diffusions, least, measure, radius, report

import gdsfiles

CELL = "bl_spacing"

# A device is an Activ rectangle of 1000 x 400 nm cut by a GatPoly stripe 200 nm wide, so
# that its left source/drain piece is (x, y, x + 400, y + 400). Only the left piece is
# contacted; the right one floats on a net of its own.
PIECE = 400


def _device(shapes, x, y):
    shapes += [("Activ", (x, y, x + 1000, y + 400)), ("GatPoly", (x + 400, y - 200, x + 600, y + 600)),
               ("Cont", (x + 120, y + 120, x + 280, y + 280))]


def _on_metal1(shapes, labels, x, y, net):
    _device(shapes, x, y)
    shapes.append(("Metal1", (x + 60, y + 60, x + 340, y + 340)))
    labels.append(("Metal1", net, x + 200, y + 200))


def _on_metal2(shapes, labels, x, y, net):
    _device(shapes, x, y)
    shapes += [("Metal1", (x + 60, y + 60, x + 340, y + 340)), ("Via1", (x + 110, y + 110, x + 290, y + 290)),
               ("Metal2", (x + 60, y + 60, x + 340, y + 340))]
    labels.append(("Metal2", net, x + 200, y + 200))


def _through_poly(shapes, labels, x, y, net):
    # the pad reaches up to a GatPoly lane clear of the Activ, whose far end carries the label
    _device(shapes, x, y)
    shapes += [("Metal1", (x + 60, y + 60, x + 340, y + 1120)), ("Cont", (x + 120, y + 900, x + 280, y + 1060)),
               ("GatPoly", (x + 60, y + 840, x + 2340, y + 1120)), ("Cont", (x + 2120, y + 900, x + 2280, y + 1060)),
               ("Metal1", (x + 2060, y + 840, x + 2340, y + 1120))]
    labels.append(("Metal1", net, x + 2200, y + 980))


def _write(path, shapes, labels, cell=CELL, dbu=0.001):
    return gdsfiles.write(path, cell, shapes, labels, dbu=dbu)


# Hand-worked cell, recover 2 (TGs on N1, N3 and N5), pieces in nm:
#   N2      A = (0, 0, 400, 400)           label on Metal1
#   GATEB1  B = (3400, 0, 3800, 400)       label on Metal2 through Via1; counts for N1
#   N3      C = (0, 4400, 400, 4800)       label reached through a GatPoly lane
#   N1      (20000, 0, 20400, 400)         its own drain, far off
#   GATEB3  (20000, 6000, 20400, 6400)     far off
# plus a ptap strip under a VSS rail. The corners (400, 400), (3400, 400) and (400, 4400)
# nearest each other make a right triangle with legs 3000 and 4000, so the least disc
# touching A, B and C has the hypotenuse (5000) as its diameter: R(N1 N2 N3) = 2500 nm,
# centred at (1900, 2400), and it reaches A's corner at exactly 2500. For N1 N2 alone it
# is half the 3000 gap from A to B, 1500 nm; for N2 N3, half the 4000 gap, 2000 nm. Had
# the Activ not been cut by its gate, A would reach x = 1000 and N1 N2 would give 1200.
A, B, C = (0, 0, 400, 400), (3400, 0, 3800, 400), (0, 4400, 400, 4800)


def _hand(path, extra_shapes=(), extra_labels=(), n2=True):
    shapes, labels = [], []
    if n2:
        _on_metal1(shapes, labels, 0, 0, "N2")
    _on_metal2(shapes, labels, 3400, 0, "GATEB1")
    _through_poly(shapes, labels, 0, 4400, "N3")
    _on_metal1(shapes, labels, 20000, 0, "N1")
    _on_metal1(shapes, labels, 20000, 6000, "GATEB3")
    shapes += [("Activ", (-500, -1500, 21000, -1100)), ("Cont", (0, -1380, 160, -1220)),
               ("Metal1", (-500, -1600, 21000, -1000))]
    labels.append(("Metal1", "VSS", 10000, -1300))
    shapes += list(extra_shapes)
    labels += list(extra_labels)
    return _write(path, shapes, labels)


@pytest.fixture
def hand(tmp_path):
    return _hand(tmp_path / "hand.gds")


# solver

def _point(x, y):
    return (x, y, x, y)


def test_two_rectangles_give_half_their_distance():
    # gap 300 in x and 400 in y: distance 500
    r, chosen = radius([[(0, 0, 100, 100)], [(400, 500, 600, 700)]])
    assert r == pytest.approx(250, abs=spacing.TOLERANCE)
    assert chosen == [0, 0]


def test_a_point_inside_every_rectangle_gives_zero():
    r, _ = radius([[(0, 0, 100, 100)], [(50, 50, 200, 200)], [(20, 70, 90, 300)]])
    assert r == pytest.approx(0, abs=spacing.TOLERANCE)


def test_equilateral_triangle_gives_its_circumradius():
    side = 1000
    r, _ = radius([[_point(0, 0)], [_point(side, 0)], [_point(side / 2, side * math.sqrt(3) / 2)]])
    assert r == pytest.approx(side / math.sqrt(3), abs=spacing.TOLERANCE)


def test_obtuse_triangle_gives_half_its_longest_side():
    # the angle at (300, 200) is obtuse: (-300, -200) . (700, -200) < 0
    r, _ = radius([[_point(0, 0)], [_point(1000, 0)], [_point(300, 200)]])
    assert r == pytest.approx(500, abs=spacing.TOLERANCE)


@pytest.mark.parametrize("order", [0, 1])
def test_each_group_takes_its_nearer_rectangle(order):
    near, far = (1000, 0, 1100, 100), (9000, 0, 9100, 100)
    group = [near, far] if order == 0 else [far, near]
    r, chosen = radius([[(0, 0, 100, 100)], group])
    assert r == pytest.approx(450, abs=spacing.TOLERANCE)
    assert group[chosen[1]] == near


def test_solver_against_a_one_nm_grid():
    # the least over a 1 nm grid of the farthest group lies within half a grid diagonal
    # above the exact radius
    rng = random.Random(5)
    for _ in range(20):
        groups = []
        for _ in range(rng.randint(2, 4)):
            group = []
            for _ in range(rng.randint(1, 3)):
                x, y = rng.randint(0, 200), rng.randint(0, 200)
                group.append((x, y, x + rng.randint(0, 40), y + rng.randint(0, 40)))
            groups.append(group)
        grid = np.stack(np.meshgrid(np.arange(241.0), np.arange(241.0)), -1).reshape(-1, 2)
        farthest = np.zeros(len(grid))
        for group in groups:
            rects = np.array(group, float)
            dx = np.maximum(np.maximum(rects[:, 0] - grid[:, :1], grid[:, :1] - rects[:, 2]), 0)
            dy = np.maximum(np.maximum(rects[:, 1] - grid[:, 1:], grid[:, 1:] - rects[:, 3]), 0)
            farthest = np.maximum(farthest, np.hypot(dx, dy).min(axis=1))
        best = farthest.min()
        r, chosen = radius(groups)
        assert best - math.sqrt(0.5) - spacing.TOLERANCE <= r <= best + spacing.TOLERANCE
        assert len(chosen) == len(groups)


@pytest.mark.parametrize("groups", [[], [[(0, 0, 1, 1)], []], [[(5, 0, 1, 1)]], [[(0, 0, 1)]]])
def test_solver_refuses_a_bad_group(groups):
    with pytest.raises(BlstashError, match="radius"):
        radius(groups)


def test_solver_square_limit(monkeypatch):
    # a single rectangle is settled by its first square
    one = [[(0, 0, 100, 100)]]
    monkeypatch.setattr(spacing, "SQUARE_LIMIT", 1)
    assert radius(one)[0] == 0
    with pytest.raises(BlstashError, match="search squares"):
        radius([[(0, 0, 100, 100)], [(1000, 0, 1100, 100)]])
    monkeypatch.setattr(spacing, "SQUARE_LIMIT", 0)
    with pytest.raises(BlstashError, match="more than 0 search squares"):
        radius(one)


# reading the GDS

def test_diffusions_follow_metal2_and_poly_lanes(hand):
    found = diffusions(hand, CELL, ["N2", "GATEB1", "N3", "N1"])
    assert found == {"N2": [A], "GATEB1": [B], "N3": [C], "N1": [(20000, 0, 20400, 400)]}


def test_diffusions_decompose_a_bent_piece(tmp_path):
    ell = kdb.Polygon([kdb.Point(*p) for p in [(0, 0), (800, 0), (800, 300), (300, 300), (300, 900), (0, 900)]])
    gds = _write(tmp_path / "ell.gds", [("Activ", ell), ("Cont", (100, 100, 260, 260)),
                                        ("Metal1", (40, 40, 320, 320))], [("Metal1", "N2", 180, 180)])
    rects = diffusions(gds, CELL, ["N2"])["N2"]
    assert sorted(rects) == [(0, 0, 800, 300), (0, 300, 300, 900)]


def test_diffusions_refuse_a_slanted_piece(tmp_path):
    slant = kdb.Polygon([kdb.Point(*p) for p in [(0, 0), (800, 0), (300, 500), (0, 500)]])
    gds = _write(tmp_path / "slant.gds", [("Activ", slant), ("Cont", (100, 100, 260, 260)),
                                          ("Metal1", (40, 40, 320, 320))], [("Metal1", "N2", 180, 180)])
    with pytest.raises(BlstashError, match="not Manhattan"):
        diffusions(gds, CELL, ["N2"])


def test_a_labelled_net_without_diffusion_fails(tmp_path):
    gds = _hand(tmp_path / "bare.gds", n2=False, extra_shapes=[("Metal1", (0, 0, 400, 400))],
                extra_labels=[("Metal1", "N2", 200, 200)])
    with pytest.raises(BlstashError, match=r"bare\.gds: net N2 has no source/drain diffusion"):
        diffusions(gds, CELL, ["N2"])


def test_a_net_without_label_fails(hand):
    with pytest.raises(BlstashError, match=r"hand\.gds: .* no Metal1 or Metal2 label N4"):
        diffusions(hand, CELL, ["N2", "N4"])


def test_two_labels_on_one_net_fail(tmp_path):
    gds = _hand(tmp_path / "short.gds", extra_labels=[("Metal1", "N7", 300, 300)])
    with pytest.raises(BlstashError, match=r"short\.gds: labels (N2 and N7|N7 and N2) are on one net"):
        diffusions(gds, CELL, ["N2"])


def test_one_label_on_two_nets_fails(tmp_path):
    shapes, labels = [], []
    _on_metal1(shapes, labels, 10000, 3000, "N2")
    gds = _hand(tmp_path / "open.gds", extra_shapes=shapes, extra_labels=labels)
    with pytest.raises(BlstashError, match=r"open\.gds: label N2 is on 2 unconnected nets"):
        diffusions(gds, CELL, ["N2"])


def test_label_off_its_metal_fails(tmp_path):
    gds = _hand(tmp_path / "stray.gds", extra_labels=[("Metal1", "N6", 10000, 10000)])
    with pytest.raises(BlstashError, match=r"stray\.gds: label N6 at \(10000, 10000\) nm is on no Metal1"):
        diffusions(gds, CELL, ["N2"])


def test_missing_gds_fails(tmp_path):
    with pytest.raises(BlstashError, match=r"absent\.gds: no such GDS file"):
        diffusions(tmp_path / "absent.gds", CELL, ["N2"])


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(random.Random(3).randbytes(4096))
    with pytest.raises(BlstashError, match=r"garbled\.gds: cannot read the GDS"):
        diffusions(path, CELL, ["N2"])


def test_gds_without_the_cell_fails(hand):
    with pytest.raises(BlstashError, match=r"hand\.gds: no cell bl_other"):
        diffusions(hand, "bl_other", ["N2"])


def test_gds_in_another_unit_fails(tmp_path):
    gds = _write(tmp_path / "coarse.gds", [("Metal1", (0, 0, 400, 400))], [("Metal1", "N2", 200, 200)], dbu=0.005)
    with pytest.raises(BlstashError, match=r"coarse\.gds: database unit 0.005"):
        diffusions(gds, CELL, ["N2"])


# measurement and report

def test_hand_worked_set(hand):
    results, lowest = measure(hand, CELL, [((1, 2, 3), 0)], recover=2)
    (s,) = results
    assert s.nm == 2500
    assert abs(s.radius * 1000 - 2500) <= 1
    assert s.touched == (Touch(1, "GATEB1", B), Touch(2, "N2", A), Touch(3, "N3", C))
    assert lowest is s


@pytest.mark.parametrize("order", [0, 1])
def test_least_with_unequal_sets_in_both_orders(hand, order):
    sets = [((1, 2, 3), 0), ((1, 2), 1), ((2, 3), 0)]
    if order:
        sets.reverse()
    results, lowest = measure(hand, CELL, sets, recover=2)
    assert {s.nodes: s.nm for s in results} == {(1, 2, 3): 2500, (1, 2): 1500, (2, 3): 2000}
    assert (lowest.nodes, lowest.d) == ((1, 2), 1)


@pytest.mark.parametrize("order", [0, 1])
def test_equal_least_goes_to_the_first_set(hand, order):
    sets = [((1, 2, 3), 0), ((1, 2, 3), 1)]
    if order:
        sets.reverse()
    results, lowest = measure(hand, CELL, sets, recover=2)
    assert lowest is results[0]
    assert lowest.d == sets[0][1]


def test_report_lines(hand):
    results, lowest = measure(hand, CELL, [((1, 2, 3), 0), ((1, 2), 1)], recover=2)
    assert report(results, lowest) == [
        "N1 N2 N3  D=0  R(S) = 2.500 um",
        "N1 N2  D=1  R(S) = 1.500 um",
        "least R(S) = 1.500 um at N1 N2 (D=1)",
    ]


def test_a_tg_node_needs_its_gateb_label(tmp_path):
    # N5 has a TG at recover 2, so its set asks for GATEB5, which this cell lacks
    shapes, labels = [], []
    _on_metal1(shapes, labels, 0, 0, "N2")
    _on_metal1(shapes, labels, 3000, 0, "N5")
    gds = _write(tmp_path / "notg.gds", shapes, labels)
    with pytest.raises(BlstashError, match=r"notg\.gds: .* no Metal1 or Metal2 label GATEB5"):
        measure(gds, CELL, [((2, 5), 0)], recover=2)
    results, _ = measure(gds, CELL, [((2,), 0)], recover=2)
    assert results[0].nm == 0


@pytest.mark.parametrize("sets", [[], [((2, 99), 0)], [((2, 3), 2)], [((), 0)], [(("N2",), 0)]])
def test_bad_sets_fail(hand, sets):
    with pytest.raises(BlstashError, match=r"hand\.gds"):
        measure(hand, CELL, sets, recover=2)


def test_unknown_recover_fails(hand):
    with pytest.raises(BlstashError, match="recover=5"):
        measure(hand, CELL, [((1, 2), 0)], recover=5)


def test_least_of_nothing_fails():
    with pytest.raises(BlstashError, match="no sets"):
        least([])
