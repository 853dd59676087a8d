import shutil
import subprocess

import pytest

import blstash
from blstash import balloon, cli, library, place, tech, template
from blstash.api import NotBuilt
from blstash.canvas import nm
from blstash.cells import rlat
from blstash.errors import BlstashError

import gdsfiles

CELL = "bl_rlat_r2_x1"


@pytest.fixture(scope="module")
def gds(tmp_path_factory):
    out = tmp_path_factory.mktemp("rlat")
    paths = library.build_cell(CELL, out)
    return paths["gds"]


def _region(ly, layer):
    import klayout.db as kdb
    li = ly.find_layer(*tech.layer(layer))
    return kdb.Region() if li is None else kdb.Region(ly.top_cell().begin_shapes_rec(li)).merged()


def test_plan_is_the_same_each_time():
    rlat.plan.cache_clear()
    first = rlat.plan(2)
    rlat.plan.cache_clear()
    again = rlat.plan(2)
    assert [(p.slot.name, p.half, p.x) for p in first.placed] == \
           [(p.slot.name, p.half, p.x) for p in again.placed]
    assert first.sites == again.sites


def test_only_recover_2_is_drawn():
    with pytest.raises(BlstashError, match="not drawn"):
        rlat.plan(3)
    with pytest.raises(NotBuilt):
        blstash.retention_latch(recover=3, drive=1)
    with pytest.raises(NotBuilt):
        blstash.retention_latch(recover=4, drive=1)


def test_every_gate_of_the_netlist_is_drawn(gds):
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(str(gds))
    gates = _region(ly, "GatPoly") & _region(ly, "Activ")
    devices = rlat.netlist(2).devices
    # Q's output stage is drawn as two fingers of each device
    assert gates.count() == len(devices) + 2


def test_every_pmos_lies_in_the_island(gds):
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(str(gds))
    w = rlat.plan(2).width
    # the ptaps under the VSS rails are P+ Activ too
    th = template.tap_h() // 2
    inner = kdb.Region(kdb.Box(0, th, w, template.cell_h() - th))
    pactiv = _region(ly, "Activ") & _region(ly, "pSD") & inner
    assert not pactiv.is_empty()
    well = _region(ly, "NWell")
    k = template.keepout()
    assert (pactiv - well.sized(-nm("NW.c"))).is_empty()
    assert well.bbox().left >= k and well.bbox().right <= w - k


def test_pins_and_internal_labels(gds):
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(str(gds))
    texts = set()
    for layer in ("Metal1", "Metal2"):
        li = ly.find_layer(*tech.layer(layer, "text"))
        if li is not None:
            texts |= {s.text.string for s in ly.top_cell().shapes(li).each() if s.is_text()}
    b = balloon.balloon(2)
    assert set(rlat.PORTS) <= texts
    assert {f"N{k}" for k in b.nodes} | set(rlat.controls(2)) | {"QB"} <= texts


def test_tracks_fit_each_half():
    pl = rlat.plan(2)
    n = len(place.tracks())
    for half in (place.LOWER, place.UPPER):
        assert pl.tracks[half] is not None
        assert max(pl.tracks[half].values()) < n


def test_api_builds_the_latch(tmp_path):
    c = blstash.retention_latch(recover=2, drive=1)
    path = tmp_path / "l.gds"
    c.write_gds(path)
    assert path.stat().st_size > 0


def test_verilog_is_a_latch(tmp_path):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not on PATH")
    from blstash import views
    model = tmp_path / "cell.v"
    model.write_text(views.verilog(rlat.netlist(2)))
    bench = tmp_path / "tb.v"
    bench.write_text(f"""`timescale 1ns/10ps
module tb;
  reg D, GATE; wire Q;
  {CELL} dut (.D(D), .GATE(GATE), .Q(Q));
  initial begin
    GATE = 1; D = 1; #1 $display("open1 %b", Q);
    D = 0; #1 $display("open0 %b", Q);
    D = 1; #1 GATE = 0; #1 D = 0; #1 $display("held %b", Q);
    $finish;
  end
endmodule
""")
    run = tmp_path / "sim"
    subprocess.run(["iverilog", "-o", str(run), str(model), str(bench)], check=True)
    text = subprocess.run(["vvp", str(run)], capture_output=True, text=True, check=True).stdout
    assert "open1 1" in text and "open0 0" in text and "held 1" in text


def test_spacing_reports_every_set(gds, capsys, tmp_path):
    from blstash.oracle import claims
    rc = cli.main(["spacing", CELL, "--gds", str(gds), "--out", str(tmp_path)])
    out = capsys.readouterr().out
    assert rc == 0
    sets = claims.minimal_failing(balloon.balloon(2))
    lines = [line for line in out.splitlines() if "R(S) =" in line and not line.startswith("least")]
    assert len(lines) == len(sets)
    assert "least R(S) = " in out and "placement" in out
    assert (tmp_path / "spacing" / f"{CELL}.txt").read_text().strip().endswith(out.strip().splitlines()[-2])


@pytest.mark.parametrize("case", ["missing", "garbled", "unknown"])
def test_spacing_bad_input(case, tmp_path, capsys):
    cell = CELL
    path = tmp_path / "x.gds"
    if case == "garbled":
        path.write_bytes(b"\x00\x06not a gds file at all")
    if case == "unknown":
        cell = "bl_iso_and_x1"
    rc = cli.main(["spacing", cell, "--gds", str(path), "--out", str(tmp_path)])
    assert rc == 2
    err = capsys.readouterr().err
    assert "error" in err and (str(path) in err or cell in err)


def _run(seed, r, least=4000, count=1):
    return (seed, [], (least, -count, -20000), r, (1, 2, 3))


def test_choose_takes_the_largest_radius_in_both_orders():
    a, b = _run(1, 2500.0), _run(2, 2800.0)
    assert rlat.choose([a, b])[0] == 2 and rlat.choose([b, a])[0] == 2
    # equal to 1 nm: the better x-window, in both orders
    c, d = _run(3, 2800.2, least=4000), _run(4, 2799.9, least=4500)
    assert rlat.choose([c, d])[0] == 4 and rlat.choose([d, c])[0] == 4
    # all equal: the lower seed
    e, f = _run(5, 2800.0), _run(6, 2800.0)
    assert rlat.choose([f, e])[0] == 5
    with pytest.raises(BlstashError, match="none of 0"):
        rlat.choose([])
    # a search that found nothing is passed over
    assert rlat.choose([(7, None, None, None, None), a])[0] == 1
    with pytest.raises(BlstashError, match="none of 1"):
        rlat.choose([(7, None, None, None, None)])


def test_committed_order_fits_and_matches_its_head():
    text = rlat.order_path(2).read_text()
    head = text.splitlines()[1]
    pl = rlat.plan(2)
    r, worst = place.least_radius(pl.placed, rlat.failing_sets(2), rlat.node_nets(2),
                                  rlat._heights(), template.cell_h())
    assert f"least R(S) on the slots {r / 1000:.3f} um" in head
    assert f"least x-window {pl.score[0] / 1000:.3f} um" in head


@pytest.mark.parametrize("case", ["missing", "garbled", "half", "short"])
def test_bad_order_file(case, tmp_path):
    path = tmp_path / "x.order"
    lines = rlat.order_path(2).read_text().splitlines()
    if case == "garbled":
        path.write_text("\n".join(lines[:3] + ["CE1 sideways"] + lines[3:]) + "\n")
    elif case == "half":
        path.write_text("\n".join(line.replace("lower", "upper") for line in lines) + "\n")
    elif case == "short":
        path.write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(BlstashError, match=str(path)):
        rlat.read_order(2, path)


def test_the_kept_seed_gives_the_committed_order():
    head = rlat.order_path(2).read_text().splitlines()[1]
    seed = int(head.split("kept seed ")[1].split(":")[0])
    _, order, _, _, _ = rlat._restart(2, seed, place.MOVES)
    assert order == [(slot.name, half) for slot, half in rlat.read_order(2)]


def test_place_command(tmp_path, capsys):
    rc = cli.main(["place", CELL, "--restarts", "2", "--moves", "400", "-j", "1", "--out", str(tmp_path)])
    assert rc == 0
    text = (tmp_path / "place" / f"{CELL}.order").read_text()
    assert "2 restarts of 400 swaps" in text
    assert len(rlat.read_order(2, tmp_path / "place" / f"{CELL}.order")) == len(rlat.slots(2))


@pytest.mark.parametrize("argv", [["place", CELL, "--restarts", "0"], ["place", "bl_iso_and_x1"],
                                  ["place", CELL, "--moves", "0"],
                                  ["place", CELL, "--restarts", "1", "--moves", "5", "-j", "1"]])
def test_place_bad_input(argv, capsys):
    assert cli.main(argv) == 2
    assert "error" in capsys.readouterr().err


def test_radius_on_the_gds_equals_the_slots(gds):
    from blstash import spacing
    from blstash.oracle import claims
    sets = claims.minimal_failing(balloon.balloon(2))
    _, lowest = spacing.measure(gds, CELL, sets, 2)
    pl = rlat.plan(2)
    r, worst = place.least_radius(pl.placed, rlat.failing_sets(2), rlat.node_nets(2),
                                  rlat._heights(), template.cell_h())
    assert lowest.nm == round(r) and lowest.nodes == worst


def test_area_split_adds_up():
    import importlib.util
    from pathlib import Path
    spec = importlib.util.spec_from_file_location(
        "rlat_area", Path(__file__).parents[1] / "tools" / "rlat_area.py")
    tool = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(tool)
    parts = tool.split(2)
    assert sum(parts.values()) == rlat.plan(2).width
    assert parts["keep-out columns"] == 2 * template.keepout()
    assert all(v >= 0 for v in parts.values())


def _labelled(ly, layer, net):
    """The merged pieces of a layer that carry the net's text label on that layer."""
    import klayout.db as kdb
    top = ly.top_cell()
    ti = ly.find_layer(*tech.layer(layer, "text"))
    at = [s.text.trans.disp for s in top.shapes(ti).each() if s.is_text() and s.text.string == net]
    return [p for p in _region(ly, layer).each() if any(p.inside(kdb.Point(d.x, d.y)) for d in at)]


def test_vss_strap_joins_the_rails(gds):
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(str(gds))
    straps = _labelled(ly, "Metal2", "VSS")
    assert len(straps) == 1
    strap = straps[0].bbox()
    half, h = template.RAIL_W // 2, template.cell_h()
    assert (strap.bottom, strap.top) == (-half, h + half)
    assert strap.width() == template.via1_pad()
    w = rlat.plan(2).width
    rails = kdb.Region([kdb.Box(0, -half, w, half), kdb.Box(0, h - half, w, h + half)])
    vias = _region(ly, "Via1") & kdb.Region(strap)
    assert vias.count() == 2 and (vias - rails).is_empty()
    assert {v.bbox().center().y for v in vias.each()} == {0, h}

    bottom, vddv, top = gdsfiles.rail_nets(ly)
    assert bottom == top and vddv != bottom


def test_the_rails_are_apart_without_the_strap(gds):
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(str(gds))
    strap = _labelled(ly, "Metal2", "VSS")[0].bbox()
    shapes = ly.top_cell().shapes(ly.find_layer(*tech.layer("Metal2")))
    rest = kdb.Region(shapes) - kdb.Region(strap)
    shapes.clear()
    shapes.insert(rest)
    bottom, _, top = gdsfiles.rail_nets(ly)
    assert bottom != top


def test_q_keeps_its_metal2_access(gds):
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(str(gds))
    q = _labelled(ly, "Metal1", "Q")
    strap = _labelled(ly, "Metal2", "VSS")[0].bbox()
    assert len(q) == 1
    assert strap.left - q[0].bbox().right == nm("M2.b")
    assert strap.right <= rlat.plan(2).width - nm("M2.b") // 2


def test_lef_shows_the_strap_in_the_vss_pin(gds):
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(str(gds))
    s = _labelled(ly, "Metal2", "VSS")[0].bbox()
    text = (gds.parent.parent / "lef" / f"{CELL}.lef").read_text()
    pin = text.split("  PIN VSS")[1].split("  END VSS")[0]
    um = lambda v: f"{v / 1000:g}"
    assert f"LAYER Metal2 ;\n        RECT {um(s.left)} {um(s.bottom)} {um(s.right)} {um(s.top)} ;" in pin


@pytest.mark.parametrize("side", ["left", "right"])
def test_vss_strap_keeps_m2b_from_other_metal2(side):
    from blstash.canvas import Canvas, grid_nm
    x0, w, b, p = 5000, 20 * template.site_w(), nm("M2.b"), template.via1_pad()
    for gap in (b, b - grid_nm()):
        cv = Canvas("strap")
        if side == "left":
            cv.rect("Metal2", x0 - gap - 500, 1000, x0 - gap, 1300)
        else:
            cv.rect("Metal2", x0 + p + gap, 1000, x0 + p + gap + 500, 1300)
        if gap == b:
            assert rlat.vss_strap(cv, x0, w)[0] == x0
        else:
            with pytest.raises(BlstashError, match="within M2.b"):
                rlat.vss_strap(cv, x0, w)


def test_vss_strap_needs_room_at_the_side():
    from blstash.canvas import Canvas, grid_nm
    w = 20 * template.site_w()
    last = w - nm("M2.b") // 2 - template.via1_pad()
    assert rlat.vss_strap(Canvas("strap"), last, w)[2] == w - nm("M2.b") // 2
    with pytest.raises(BlstashError, match="no room for the VSS strap"):
        rlat.vss_strap(Canvas("strap"), last + grid_nm(), w)
