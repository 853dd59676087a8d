import pytest

from blstash import place, template
from blstash.canvas import nm
from blstash.errors import BlstashError
from blstash.leaves import stack


def test_tracks_clear_rail_and_strap():
    ys = place.tracks()
    pad = place.lane_pad_h()
    strap0 = template.row_h() - template.RAIL_W // 2 - template.strap_gap() - template.via1_pad()
    assert ys[0] - pad // 2 >= template.RAIL_W // 2 + template.strap_gap()
    assert ys[-1] + pad // 2 + nm("M1.b") <= strap0
    # the next track up would break the strap's space
    assert ys[-1] + (ys[1] - ys[0]) + pad // 2 + nm("M1.b") > strap0
    assert all(b - a >= pad + nm("M1.b") and b - a >= template.via1_pad() + nm("M2.b")
               for a, b in zip(ys, ys[1:]))


def test_lane_pad_meets_metal1_area():
    from blstash import rules
    area = place.lane_pad_h() * template.via1_pad()
    assert area >= rules.rule("M1.d") * 1e6
    assert (place.lane_pad_h() - 10) * template.via1_pad() < rules.rule("M1.d") * 1e6


def _inv(name="I"):
    return stack.inverter(name, "OUT", "IN", 300, 420)


def test_gap_same_half_keeps_activ_space():
    a, b = _inv("A"), _inv("B")
    x = place.gap(place.Placed(a, place.LOWER, 0), b, place.LOWER)
    left = place.Placed(a, place.LOWER, 0)
    right = place.Placed(b, place.LOWER, x)
    space = min(r0 - l1 for _, _, l1 in left.activ() for _, r0, _ in right.activ())
    assert space >= nm("Act.b")
    pads = min(abs(xc - xo) for xc, _, _ in left.columns() for xo, _, _ in right.columns())
    assert pads >= place.pad_to_pad()
    # one grid step less breaks a rule
    assert x - 5 < place.gap(place.Placed(a, place.LOWER, 0), b, place.LOWER)


def test_gap_other_half_keeps_pads_off_columns():
    a, b = _inv("A"), _inv("B")
    x = place.gap(place.Placed(a, place.LOWER, 0), b, place.UPPER)
    left, right = place.Placed(a, place.LOWER, 0), place.Placed(b, place.UPPER, x)
    # b's lanes come down into a's half, a's lanes go up into b's
    near = min([abs(xl - xc) for xl, _, _ in right.lanes() for xc, _, _ in left.columns()] +
               [abs(xl - xc) for xl, _, _ in left.lanes() for xc, _, _ in right.columns()])
    assert near >= place.pad_to_pad()
    assert x < place.gap(place.Placed(a, place.LOWER, 0), b, place.LOWER)


def test_assign_shares_a_track_only_past_m2b():
    h = template.via1_pad() // 2
    length = place.min_track_len()
    # two nets whose spans are exactly M2.b apart share a track
    a = [0, length - 2 * h]
    start = length + nm("M2.b")
    b = [start, start + length]
    assert place.assign({"A": a, "B": b}, 1) == {"A": 0, "B": 0}
    # one nm nearer needs a second track, or fails with one
    b1 = [start - 5, start + length]
    assert place.assign({"A": a, "B": b1}, 2) == {"A": 0, "B": 1}
    assert place.assign({"A": a, "B": b1}, 1) is None


def test_spans_reach_metal2_area():
    from blstash import rules
    (x0, x1), = place.spans({"A": [1000]}).values()
    assert (x1 - x0) * nm("M2.a") >= rules.rule("M2.d") * 1e6


def test_window_by_hand():
    # pieces [0,100] [500,600] [1000,1100]: a window from 100 to 1000 holds one of each
    assert place.window([[(0, 100)], [(500, 600)], [(1000, 1100)]]) == 900
    # a second piece of the last group nearer the others shortens it
    assert place.window([[(0, 100)], [(500, 600)], [(1000, 1100), (300, 350)]]) == 400
    # overlapping pieces need no window
    assert place.window([[(0, 100)], [(50, 60)]]) == 0


def test_window_order_of_groups_and_pieces():
    groups = [[(0, 100), (2000, 2100)], [(900, 1000)], [(1500, 1600), (150, 200)]]
    want = place.window(groups)
    assert place.window(groups[::-1]) == want
    assert place.window([g[::-1] for g in groups]) == want


def test_window_refuses_a_node_without_diffusion():
    with pytest.raises(BlstashError, match="no diffusion"):
        place.window([[(0, 100)], []])


def test_score_takes_the_least_set_in_both_orders():
    slots = [(stack.ce("CE1", "N1", "N2", "N3", 420, 640), place.LOWER),
             (stack.ce("CE2", "N2", "N1", "N3", 420, 640), place.UPPER),
             (stack.ce("CE3", "N3", "N1", "N2", 420, 640), place.LOWER)]
    placed = place.positions(slots, 3000)
    nets = {1: ("N1",), 2: ("N2",), 3: ("N3",)}
    near, far = (1, 2), (1, 3)
    pieces = place.node_pieces(placed, nets)
    w_near = place.window([pieces[k] for k in near])
    w_far = place.window([pieces[k] for k in far])
    assert w_near < w_far
    assert place.score(placed, [near, far], nets) == (w_near, 1)
    assert place.score(placed, [far, near], nets) == (w_near, 1)


def _small():
    slots = [(stack.ce(f"CE{k}", f"N{k}", f"N{k % 4 + 1}", f"N{(k + 1) % 4 + 1}", 420, 640),
              place.LOWER if k % 2 else place.UPPER) for k in range(1, 5)]
    nets = {k: (f"N{k}",) for k in range(1, 5)}
    sets = [(1, 2, 3), (2, 3, 4)]
    return slots, sets, nets


def test_search_is_fixed_by_its_seed():
    slots, sets, nets = _small()
    no_extra = lambda placed: {}
    a = place.search(slots, sets, nets, 3000, no_extra, 5, seed=3, moves=50)
    b = place.search(slots, sets, nets, 3000, no_extra, 5, seed=3, moves=50)
    assert [s.name for s, _ in a[0]] == [s.name for s, _ in b[0]] and a[1] == b[1]


def test_search_fails_when_no_order_fits():
    slots, sets, nets = _small()
    with pytest.raises(BlstashError, match="fits 0 tracks"):
        place.search(slots, sets, nets, 3000, lambda placed: {}, 0, moves=20)
