import shutil
import subprocess

import pytest

import blstash
from blstash import balloon, cli, library, place, tech, template
from blstash.api import NotBuilt
from blstash.canvas import nm
from blstash.cells import rlat
from blstash.errors import BlstashError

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
