import pytest

from blstash.canvas import nm
from blstash.errors import BlstashError
from blstash.leaves import stack


def test_pitches_from_the_rules():
    assert stack.col_gate() == nm("Cnt.a") // 2 + nm("Cnt.f") + nm("Gat.a") // 2
    # a lane's poly passes the next gate's contact pad Gat.b away
    pad = nm("Cnt.a") + 2 * nm("Cnt.d")
    assert stack.lane_pitch() - pad // 2 - nm("Gat.a") // 2 == nm("Gat.b")
    assert stack.lane_clear() - stack.col_edge() - nm("Gat.a") // 2 == nm("Gat.d")


def test_row_needs_contacted_ends_and_order():
    with pytest.raises(BlstashError, match="contacted ends"):
        stack.Row("n", 420, ((0, None), (510, "Y")), ((255, "A"),))
    with pytest.raises(BlstashError, match="out of order"):
        stack.Row("n", 420, ((0, "VSS"), (200, "Y")), ((255, "A"),))


def test_diffusions_split_at_gate_edges():
    row = stack.Row("n", 420, ((0, "VSS"), (510, "Y")), ((255, "A"),))
    half = nm("Gat.a") // 2
    assert row.diffusions() == [("VSS", -stack.col_edge(), 255 - half),
                                ("Y", 255 + half, 510 + stack.col_edge())]


def test_a_lane_carries_one_net():
    bad = stack.Slot("X", (stack.Row("n", 420, ((0, "VSS"), (510, "Y")), ((255, "A"),)),
                           stack.Row("p", 640, ((0, "VDDR"), (510, "Y")), ((255, "B"),))))
    with pytest.raises(BlstashError, match="lane at 255"):
        bad.lanes()


def test_rail_columns_share_an_x_but_signals_do_not():
    inv = stack.inverter("I", "Y", "A", 300, 420)
    assert (0, "VSS", "n") in inv.columns() and (0, "VDDR", "p") in inv.columns()
    bad = stack.Slot("X", (stack.Row("n", 420, ((0, "VSS"), (510, "Y")), ((255, "A"),)),
                           stack.Row("p", 640, ((0, "VDDR"), (510, "Z")), ((255, "A"),))))
    with pytest.raises(BlstashError, match="column at 510"):
        bad.columns()


def test_gated_ce_lanes_carry_one_net_each():
    slot = stack.gated_ce_tg("CE1", "N1", "N8", "N6", "GATE", "GATEB1", "D", 420, 640, 420, 420)
    lanes = slot.lanes()
    assert [net for _, net, _ in lanes] == ["GATEB1", "GATE", "N8", "N6", "GATE", "GATEB1"]
    assert [kinds for _, _, kinds in lanes] == ["n", "p", "np", "np", "n", "p"]
    # the N-only lanes pass the PMOS rows Gat.d from their Activ
    for x, _, kinds in lanes:
        if kinds == "n":
            for row in slot.rows[1:]:
                assert x + nm("Gat.a") // 2 + nm("Gat.d") <= row.x0 or x - nm("Gat.a") // 2 - nm("Gat.d") >= row.x1


def test_gated_ce_refuses_unequal_tg_width():
    with pytest.raises(BlstashError, match="widths must agree"):
        stack.gated_ce_tg("CE1", "N1", "N8", "N6", "GATE", "GATEB1", "D", 420, 640, 500, 420)


def test_two_fingers_halve_onto_the_grid():
    slot = stack.inverter2("B", "Q", "QB", 740, 1120)
    assert [r.w for r in slot.rows] == [370, 560]
    with pytest.raises(BlstashError, match="does not halve"):
        stack.inverter2("B", "Q", "QB", 745, 1120)
