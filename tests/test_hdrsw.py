from __future__ import annotations

import re
import subprocess
from pathlib import Path

import klayout.db as kdb
import pytest

import blstash
from blstash import api, rules, tech, template, views
from blstash.canvas import Canvas, Frame, grid_nm, nm
from blstash.cells import hdrsw
from blstash.errors import BlstashError
from blstash.leaves.header import bar_h, fingers, stack

import gdsfiles

REPO = Path(__file__).resolve().parents[1]
BLSTASH = REPO / ".venv" / "bin" / "blstash"
PORTS = ("SLEEP", "SLEEP_ACK", "VDDR", "VDDV", "VSS")
CHAIN = ("SLEEP", "SLEEPB", "GATE", "ACKB", "SLEEP_ACK")


def _region(cv: Canvas, layer: str, purpose: str = "drawing") -> kdb.Region:
    li = cv.layout.find_layer(*tech.layer(layer, purpose))
    return kdb.Region() if li is None else kdb.Region(cv.top.begin_shapes_rec(li)).merged()


def _edges(box: kdb.Box) -> tuple[int, int, int, int]:
    return box.left, box.bottom, box.right, box.top


@pytest.fixture(scope="module")
def cell() -> Canvas:
    return hdrsw.layout()


def _pmos(cv: Canvas) -> kdb.Region:
    return (_region(cv, "Activ") & _region(cv, "pSD")).interacting(_region(cv, "GatPoly"))


# netlist

def test_ports_and_function():
    nl = hdrsw.netlist()
    assert nl.ports == PORTS
    assert nl.function == {"SLEEP_ACK": "SLEEP"}


def test_vddv_is_only_the_switch_drain():
    touching = [m for m in hdrsw.netlist().devices if "VDDV" in (m.d, m.g, m.s, m.b)]
    assert len(touching) == 1
    switch = touching[0]
    assert switch.kind == "p" and switch.d == "VDDV"
    assert "VDDV" not in (switch.g, switch.s, switch.b)


def test_every_pmos_sits_on_vddr():
    pmos = [m for m in hdrsw.netlist().devices if m.kind == "p"]
    assert pmos
    for m in pmos:
        assert (m.s, m.b) == ("VDDR", "VDDR"), m.name


def test_switch_width_is_its_fingers():
    (switch,) = [m for m in hdrsw.netlist().devices if m.d == "VDDV"]
    assert switch.w == hdrsw.FINGERS * hdrsw.finger_w()


def test_buffer_chain_takes_sleep_ack_from_gate():
    devices = hdrsw.netlist().devices
    buffers = [m for m in devices if m.d != "VDDV"]
    for net_in, net_out in zip(CHAIN, CHAIN[1:]):
        stage = [m for m in buffers if m.g == net_in]
        assert sorted(m.kind for m in stage) == ["n", "p"], net_in
        assert {m.d for m in stage} == {net_out}, net_in
        for m in stage:
            assert m.s == m.b == ("VDDR" if m.kind == "p" else "VSS"), m.name
    assert len(buffers) == 2 * (len(CHAIN) - 1)
    (switch,) = [m for m in devices if m.d == "VDDV"]
    assert switch.g == "GATE"


# layout

def test_outline_is_the_sites_by_the_cell_height(cell):
    outline = _region(cell, "prBoundary", "boundary").bbox()
    assert _edges(outline) == (0, 0, hdrsw.SITES * template.site_w(), template.cell_h())


def test_nwell_keeps_out_of_both_sides(cell):
    width, keepout = hdrsw.SITES * template.site_w(), template.keepout()
    wells = _region(cell, "NWell")
    assert not wells.is_empty()
    for well in wells.each():
        assert well.bbox().left >= keepout and well.bbox().right <= width - keepout, well


def test_every_pmos_activ_lies_in_nwell(cell):
    pmos = _pmos(cell)
    assert not pmos.is_empty()
    assert (pmos.sized(nm("NW.c")) - _region(cell, "NWell")).is_empty()


def test_every_nmos_activ_lies_outside_nwell(cell):
    nmos = (_region(cell, "Activ") - _region(cell, "pSD")).interacting(_region(cell, "GatPoly"))
    assert not nmos.is_empty()
    assert (nmos & _region(cell, "NWell")).is_empty()


def test_switch_activ_is_a_finger_tall_across_the_vddv_rail(cell):
    width, row, half = hdrsw.SITES * template.site_w(), template.row_h(), template.RAIL_W // 2
    rail = kdb.Region(kdb.Box(0, row - half, width, row + half))
    crossing = list(_pmos(cell).interacting(rail).each())
    assert len(crossing) == 1
    activ = crossing[0].bbox()
    assert activ.height() == hdrsw.finger_w()
    assert activ.bottom < row - half and activ.top > row + half

    gates = list((_region(cell, "GatPoly") & kdb.Region(activ)).each())
    assert len(gates) == hdrsw.FINGERS
    assert all(g.bbox().height() == hdrsw.finger_w() for g in gates)


@pytest.mark.parametrize("upper", [False, True], ids=["lower", "upper"])
def test_stripe_via_count_in_each_half(cell, upper):
    row, half, x = template.row_h(), template.RAIL_W // 2, template.stripe_x()
    y0, y1 = (row + half, template.cell_h() - half) if upper else (half, row - half)

    # the strap pad: the Metal1 under the stripe's centre line between the rails
    pad = _region(cell, "Metal1") & kdb.Region(kdb.Box(x - grid_nm(), y0, x + grid_nm(), y1))
    assert pad.count() == 1
    expected = template.stripe_vias(Canvas("probe"), pad.bbox().bottom, pad.bbox().top)

    stripe = kdb.Region(kdb.Box(x - template.STRIPE_W // 2, y0, x + template.STRIPE_W // 2, y1))
    assert (_region(cell, "Via1") & stripe).count() == expected


def test_pins_are_labelled_on_their_metal(cell):
    found = set()
    for metal in views.METALS:
        li = cell.layout.find_layer(*tech.layer(metal, "text"))
        if li is None:
            continue
        drawn = _region(cell, metal)
        for s in cell.top.shapes(li).each():
            if not s.is_text():
                continue
            p = s.text_pos
            spot = kdb.Region(kdb.Box(p.x - 1, p.y - 1, p.x + 1, p.y + 1))
            assert (spot - drawn).is_empty(), f"{s.text_string} off {metal} at {p}"
            found.add(s.text_string)
    assert found == set(PORTS)


def test_island_has_an_ntap(cell):
    ntaps = (_region(cell, "Activ") - _region(cell, "pSD")).inside(_region(cell, "NWell"))
    ntaps = ntaps.not_interacting(_region(cell, "GatPoly"))
    assert not ntaps.is_empty()
    assert not ntaps.interacting(_region(cell, "Cont")).is_empty()


@pytest.mark.parametrize("sites, fails", [(hdrsw.SITES - 1, True), (hdrsw.SITES, False)])
def test_the_cell_needs_its_sites(monkeypatch, sites, fails):
    monkeypatch.setattr(hdrsw, "SITES", sites)
    if fails:
        with pytest.raises(BlstashError, match="less than NW.c inside the island"):
            hdrsw.layout()
    else:
        hdrsw.layout()


def test_vss_strap_stands_right_of_the_pins_inside_the_rails(cell):
    straps = [box for net, layer, box in cell.pins if (net, layer) == ("VSS", "Metal2")]
    assert len(straps) == 1
    x0, y0, x1, y1 = straps[0]
    bars = max(box[2] for net, _, box in cell.pins if net in ("SLEEP", "SLEEP_ACK"))
    assert x0 == bars + nm("M2.b")
    assert x1 - x0 == template.via1_pad()
    assert (y0, y1) == template.stripe_y()
    vias = _region(cell, "Via1") & kdb.Region(kdb.Box(*straps[0]))
    assert vias.count() == 2


# the VSS strap's drawer, on a bare canvas 20 sites wide

STRAP_X, STRAP_W = 5000, 20 * template.site_w()


@pytest.mark.parametrize("side", ["left", "right"])
def test_vss_strap_keeps_m2b_from_other_metal2(side):
    b, p = nm("M2.b"), template.via1_pad()
    for gap in (b, b - grid_nm()):
        cv = Canvas("strap")
        if side == "left":
            cv.rect("Metal2", STRAP_X - gap - 500, 1000, STRAP_X - gap, 1300)
        else:
            cv.rect("Metal2", STRAP_X + p + gap, 1000, STRAP_X + p + gap + 500, 1300)
        if gap == b:
            assert template.vss_strap(cv, STRAP_X, STRAP_W)[0] == STRAP_X
        else:
            with pytest.raises(BlstashError, match="within M2.b"):
                template.vss_strap(cv, STRAP_X, STRAP_W)


@pytest.mark.parametrize("upper", [False, True])
def test_vss_strap_tab_keeps_its_gap_from_other_metal1(upper):
    gap0, p = template.strap_gap(), template.via1_pad()
    top = template.stripe_y()[0] + p
    h = template.cell_h()
    for gap in (gap0, gap0 - grid_nm()):
        cv = Canvas("strap")
        y0, y1 = (top + gap, top + gap + 300) if not upper else (h - top - gap - 300, h - top - gap)
        cv.rect("Metal1", STRAP_X, y0, STRAP_X + p, y1)
        if gap == gap0:
            template.vss_strap(cv, STRAP_X, STRAP_W)
        else:
            with pytest.raises(BlstashError, match="Metal1 tab"):
                template.vss_strap(cv, STRAP_X, STRAP_W)


def test_vss_strap_needs_room_at_the_side():
    last = STRAP_W - nm("M2.b") // 2 - template.via1_pad()
    assert template.vss_strap(Canvas("strap"), last, STRAP_W)[2] == STRAP_W - nm("M2.b") // 2
    with pytest.raises(BlstashError, match="no room for the VSS strap"):
        template.vss_strap(Canvas("strap"), last + grid_nm(), STRAP_W)


def test_vss_strap_joins_the_rails_of_a_bare_frame(tmp_path):
    cv = Canvas("nokit_strap")
    width = template.frame(cv, 20)
    gds = tmp_path / "strap.gds"
    cv.write_gds(gds)
    ly = kdb.Layout()
    ly.read(str(gds))
    bottom, _, top = gdsfiles.rail_nets(ly)
    assert bottom != top
    template.vss_strap(cv, STRAP_X, width)
    cv.write_gds(gds)
    ly = kdb.Layout()
    ly.read(str(gds))
    bottom, vddv, top = gdsfiles.rail_nets(ly)
    assert bottom == top != vddv


def test_frame_mirrors_in_x_and_y():
    g = grid_nm()
    x0, height = 100 * g, 400 * g
    cv = Canvas("frame")
    frame = Frame(cv, x0, flip_x=True, height=height)
    assert frame.rect("Metal1", 30 * g, 50 * g, 10 * g, 20 * g) == (10 * g, 20 * g, 30 * g, 50 * g)
    drawn = _region(cv, "Metal1").bbox()
    assert _edges(drawn) == (x0 - 30 * g, height - 50 * g, x0 - 10 * g, height - 20 * g)


# header leaf, on a made-up kit

KIT = {"Cnt.a": 0.2, "Cnt.b": 0.2, "Cnt.c": 0.1, "Cnt.d": 0.1, "Cnt.f": 0.1, "Gat.a": 0.15,
       "Gat.c": 0.2, "M1.c1": 0.06, "pSD.c": 0.2, "pSD.i": 0.3}
GRID = 0.01
Y0, Y1 = 0, 2000          # made-up Activ, nm
GATES = 3
BAR_X1 = 10_000


@pytest.fixture
def kit(monkeypatch):
    values = dict(KIT)
    rules.grid.cache_clear()
    monkeypatch.setattr(rules, "rule", lambda name: values[name])
    monkeypatch.setattr(rules, "grid", lambda: GRID)
    yield values


def _windows(n: int, lo: int | None = None, hi: int | None = None) -> list[list[tuple[int, int]]]:
    c = nm("Cnt.c")
    return [[(Y0 + c if lo is None else lo, Y1 - c if hi is None else hi)]] * n


def test_fingers_run_between_two_bars(kit):
    cv = Canvas("t")
    row = fingers(cv, 0, Y0, Y1, GATES, _windows(GATES + 1), BAR_X1)
    gc, h = nm("Gat.c"), bar_h()
    poly = _region(cv, "GatPoly")
    band = kdb.Region(kdb.Box(-BAR_X1, Y0 - gc, 2 * BAR_X1, Y1 + gc))

    between = list((poly & band).each())
    assert len(between) == GATES
    assert all((p.bbox().bottom, p.bbox().top) == (Y0 - gc, Y1 + gc) for p in between)
    bars = sorted(_edges(p.bbox()) for p in (poly - band).each())
    left = row.gates[0][0]
    assert bars == [(left, Y0 - gc - h, BAR_X1, Y0 - gc), (left, Y1 + gc, BAR_X1, Y1 + gc + h)]

    # every finger crosses the whole Activ
    crossings = list((poly & _region(cv, "Activ")).each())
    assert len(crossings) == GATES
    assert all(p.bbox().height() == Y1 - Y0 for p in crossings)


@pytest.mark.parametrize("side", ["below", "above"])
def test_window_outside_cnt_c_fails(kit, side):
    c, g = nm("Cnt.c"), grid_nm()
    bad = _windows(GATES + 1, lo=Y0 + c - g) if side == "below" else _windows(GATES + 1, hi=Y1 - c + g)
    with pytest.raises(BlstashError, match="leaves the Activ's Cnt.c"):
        fingers(Canvas("t"), 0, Y0, Y1, GATES, bad, BAR_X1)


@pytest.mark.parametrize("count", [GATES, GATES + 2])
def test_wrong_number_of_windows_fails(kit, count):
    with pytest.raises(BlstashError, match=f"{count} contact windows for {GATES + 1} diffusions"):
        fingers(Canvas("t"), 0, Y0, Y1, GATES, _windows(count), BAR_X1)


@pytest.mark.parametrize("offset, fails", [(-1, True), (0, True), (1, False)])
def test_bar_ending_inside_the_last_finger_fails(kit, offset, fails):
    last = fingers(Canvas("t"), 0, Y0, Y1, GATES, _windows(GATES + 1), BAR_X1).gates[-1][1]
    bar_x1 = last + offset * grid_nm()
    if fails:
        with pytest.raises(BlstashError, match="inside the last finger"):
            fingers(Canvas("t"), 0, Y0, Y1, GATES, _windows(GATES + 1), bar_x1)
    else:
        fingers(Canvas("t"), 0, Y0, Y1, GATES, _windows(GATES + 1), bar_x1)


# on the made-up kit: a pitch of 400 nm, so these hold 1, 3 and 7 contacts
@pytest.mark.parametrize("lo, hi, count", [(100, 300, 1), (100, 1130, 3), (-500, 2470, 7)])
def test_stack_stays_in_its_window(kit, lo, hi, count):
    a, b = nm("Cnt.a"), nm("Cnt.b")
    contacts = stack(lo, hi)
    assert len(contacts) == count
    assert all(lo <= y0 and y1 <= hi and y1 - y0 == a for y0, y1 in contacts)
    assert all(upper[0] - lower[1] == b for lower, upper in zip(contacts, contacts[1:]))


# stripe vias

def _via_ys(cv: Canvas) -> list[tuple[int, int]]:
    return sorted((p.bbox().bottom, p.bbox().top) for p in _region(cv, "Via1").each())


def test_stripe_vias_pad_too_short_fails():
    pad = nm("V1.a") + 2 * nm("V1.c1") - grid_nm()
    with pytest.raises(BlstashError, match=f"{pad} nm tall holds no Via1"):
        template.stripe_vias(Canvas("probe"), 0, pad)


def test_stripe_vias_pad_just_tall_enough_holds_one():
    a, e = nm("V1.a"), nm("V1.c1")
    cv = Canvas("probe")
    assert template.stripe_vias(cv, 0, a + 2 * e) == 1
    assert _via_ys(cv) == [(e, e + a)]


@pytest.mark.parametrize("pitches", [3, 10])
@pytest.mark.parametrize("spare", ["none", "most"])
def test_stripe_vias_fill_a_tall_pad(pitches, spare):
    a, b, e, g = nm("V1.a"), nm("V1.b"), nm("V1.c1"), grid_nm()
    pad = a + 2 * e + pitches * (a + b) + (0 if spare == "none" else a + b - g)
    cv = Canvas("probe")
    n = template.stripe_vias(cv, 0, pad)
    assert n == (pad - 2 * e - a) // (a + b) + 1 == pitches + 1
    ys = _via_ys(cv)
    assert len(ys) == n
    assert ys[0][0] >= e and ys[-1][1] <= pad - e
    assert all(upper[0] - lower[1] == b for lower, upper in zip(ys, ys[1:]))


# api

def test_header_switch_x2_is_a_component():
    """The one test here that imports gdsfactory (about 15 s)."""
    comp = blstash.header_switch(drive=2)
    import gdsfactory as gf
    assert isinstance(comp, gf.Component)
    assert comp.name == hdrsw.NAME


@pytest.mark.parametrize("drive", [1, 4])
def test_header_switch_drive_not_built_yet(drive):
    with pytest.raises(api.NotBuilt, match=rf"brief:cell:bl_hdrsw_x{drive}\)"):
        blstash.header_switch(drive=drive)


def test_header_switch_drive_3_names_the_allowed():
    with pytest.raises(ValueError, match=r"drive=3.*allowed: 1, 2, 4"):
        blstash.header_switch(drive=3)


# command line

@pytest.fixture(scope="module")
def built(tmp_path_factory) -> tuple[Path, subprocess.CompletedProcess]:
    assert BLSTASH.is_file(), f"{BLSTASH} missing: run `make setup`"
    out = tmp_path_factory.mktemp("hdrsw")
    run = subprocess.run([str(BLSTASH), "build", hdrsw.NAME, "--out", str(out)],
                         capture_output=True, text=True, timeout=60)
    return out, run


def test_build_writes_the_four_views(built):
    out, run = built
    assert run.returncode == 0, run.stderr
    name = hdrsw.NAME
    for p in (out / "gds" / f"{name}.gds", out / "lef" / f"{name}.lef",
              out / "spice" / f"{name}.spice", out / "verilog" / f"{name}.v"):
        assert p.is_file() and p.stat().st_size > 0, p


def test_lef_supplies_and_site(built):
    out, run = built
    assert run.returncode == 0, run.stderr
    lef = (out / "lef" / f"{hdrsw.NAME}.lef").read_text()
    pins = {m[1]: m[2] for m in re.finditer(r"^\s*PIN (\w+)\n(.*?)^\s*END \1\b", lef, re.S | re.M)}
    assert set(pins) == set(PORTS)

    for net, use in (("VDDV", "POWER"), ("VDDR", "POWER"), ("VSS", "GROUND")):
        assert re.search(rf"^\s*USE {use} ;", pins[net], re.M), net
    assert set(re.findall(r"^\s*LAYER (\w+) ;", pins["VDDR"], re.M)) == {"Metal2"}
    assert re.search(r"^\s*CLASS CORE ;", lef, re.M)
    assert re.search(rf"^\s*SITE {template.SITE_NAME} ;", lef, re.M)
