from __future__ import annotations

import re
import shutil
import subprocess
from pathlib import Path

import klayout.db as kdb
import pytest

from blstash import library, rules, schematic, tech, template, views
from blstash.cells import iso
from blstash.errors import BlstashError
from blstash.netlist import Netlist

import gdsfiles

CELL = iso.NAME


@pytest.fixture(scope="module")
def built(tmp_path_factory) -> Path:
    out = tmp_path_factory.mktemp("build")
    library.write_site(out)
    library.build_cell(CELL, out)
    return out


@pytest.fixture(scope="module")
def gds(built) -> Path:
    return built / "gds" / f"{CELL}.gds"


def _read(path: Path) -> tuple[kdb.Layout, kdb.Cell]:
    ly = kdb.Layout()
    ly.read(str(path))
    return ly, ly.cell(CELL)


def _region(ly: kdb.Layout, top: kdb.Cell, name: str, purpose: str = "drawing") -> kdb.Region:
    li = ly.find_layer(*tech.layer(name, purpose))
    return kdb.Region() if li is None else kdb.Region(top.begin_shapes_rec(li)).merged()


def _labels(ly: kdb.Layout, top: kdb.Cell, metal: str) -> list[tuple[str, kdb.Point]]:
    li = ly.find_layer(*tech.layer(metal, "text"))
    if li is None:
        return []
    return [(s.text_string, s.text_pos) for s in top.shapes(li).each() if s.is_text()]


def _outline(ly: kdb.Layout, top: kdb.Cell) -> kdb.Box:
    return _region(ly, top, "prBoundary", "boundary").bbox()


# LEF writer on made-up cells

W, H = 2000, 3000          # made-up outline (nm)


def _tiny_gds(path: Path, cell: str, shapes=(), labels=(), outline=(0, 0, W, H), dbu=0.001) -> Path:
    return gdsfiles.write(path, cell, shapes, labels, outline, dbu)


def _tiny_netlist(cell: str, ports: tuple[str, ...]) -> Netlist:
    sup = tuple(p for p in ports if p.startswith("V"))
    ins = tuple(p for p in ports if p not in sup)
    return Netlist(cell=cell, ports=ports, inputs=ins, outputs=(), supplies=sup,
                   devices=(), function={}, power=sup[0])


def _lef_rects(text: str, section: str) -> dict[str, list[tuple[int, int, int, int]]]:
    """{metal: rectangles in nm} under one PIN of a tiny cell's LEF, or under its OBS."""
    start, end = ("OBS", "END") if section == "OBS" else (f"PIN {section}", f"END {section}")
    out: dict[str, list] = {}
    inside, metal = False, None
    for line in text.splitlines():
        f = line.split()
        if line.strip() == start:
            inside = True
        elif inside and line.strip() == end:
            break
        elif inside and f[0] == "LAYER":
            metal = f[1]
            out[metal] = []
        elif inside and f[0] == "RECT":
            out[metal].append(tuple(round(float(v) * 1000) for v in f[1:5]))
    return out


RAIL = (0, -200, W, 200)
STRIPE = (800, 200, 1200, H - 200)


def test_lef_pins_lie_on_their_labelled_metal(tmp_path):
    gds = _tiny_gds(tmp_path / "tiny.gds", "bl_tiny",
                    shapes=[("Metal1", RAIL), ("Metal2", STRIPE)],
                    labels=[("Metal1", "VSS", W // 2, 0), ("Metal2", "VDDR", 1000, H // 2)])
    text = views.lef(gds, _tiny_netlist("bl_tiny", ("VDDR", "VSS")))
    assert _lef_rects(text, "VSS") == {"Metal1": [RAIL]}
    assert _lef_rects(text, "VDDR") == {"Metal2": [STRIPE]}
    assert _lef_rects(text, "OBS") == {}


def test_lef_keeps_metal_of_an_internal_label_as_obs(tmp_path):
    inner = (500, 1000, 1500, 1200)
    bare = (200, 2000, 600, 2600)
    gds = _tiny_gds(tmp_path / "tiny.gds", "bl_tiny",
                    shapes=[("Metal1", RAIL), ("Metal1", inner), ("Metal2", bare)],
                    labels=[("Metal1", "VSS", W // 2, 0), ("Metal1", "AN", 1000, 1100)])
    text = views.lef(gds, _tiny_netlist("bl_tiny", ("VSS",)))
    assert _lef_rects(text, "VSS") == {"Metal1": [RAIL]}
    assert _lef_rects(text, "OBS") == {"Metal1": [inner], "Metal2": [bare]}
    assert "PIN AN" not in text


def test_lef_size_is_the_outline(tmp_path):
    gds = _tiny_gds(tmp_path / "tiny.gds", "bl_tiny", outline=(0, 0, 2005, 3780),
                    shapes=[("Metal1", RAIL)], labels=[("Metal1", "VSS", W // 2, 0)])
    text = views.lef(gds, _tiny_netlist("bl_tiny", ("VSS",)))
    assert "  SIZE 2.005 BY 3.78 ;" in text.splitlines()


@pytest.mark.parametrize("dx, dy", [(1, 0), (0, 1), (-1, 0), (0, -1)])
def test_lef_outline_one_nm_off_the_origin_raises(tmp_path, dx, dy):
    gds = _tiny_gds(tmp_path / "off.gds", "bl_tiny", outline=(dx, dy, W + dx, H + dy),
                    shapes=[("Metal1", RAIL)], labels=[("Metal1", "VSS", W // 2, 0)])
    with pytest.raises(BlstashError, match="outline"):
        views.lef(gds, _tiny_netlist("bl_tiny", ("VSS",)))


def test_lef_short_names_both_nets(tmp_path):
    gds = _tiny_gds(tmp_path / "short.gds", "bl_tiny", shapes=[("Metal1", RAIL)],
                    labels=[("Metal1", "VSS", W // 4, 0), ("Metal1", "VDDV", 3 * W // 4, 0)])
    with pytest.raises(BlstashError, match=r"'VDDV', 'VSS'.*short"):
        views.lef(gds, _tiny_netlist("bl_tiny", ("VDDV", "VSS")))


def test_lef_without_outline_layer_raises_whatever_layer_comes_first(tmp_path):
    # Metal1 first in the file, from the origin: nothing here is an outline
    gds = _tiny_gds(tmp_path / "nooutline.gds", "bl_tiny", outline=None,
                    shapes=[("Metal1", (0, 0, W, 400))], labels=[("Metal1", "VSS", W // 2, 200)])
    with pytest.raises(BlstashError, match="outline"):
        views.lef(gds, _tiny_netlist("bl_tiny", ("VSS",)))


def test_lef_port_without_labelled_metal_raises(tmp_path):
    gds = _tiny_gds(tmp_path / "nolabel.gds", "bl_tiny",
                    shapes=[("Metal1", RAIL), ("Metal1", (500, 1000, 1500, 1200))],
                    labels=[("Metal1", "VSS", W // 2, 0)])
    with pytest.raises(BlstashError, match=r"no labelled metal for ports \['A'\]"):
        views.lef(gds, _tiny_netlist("bl_tiny", ("A", "VSS")))


def test_lef_of_another_database_unit_raises(tmp_path):
    gds = _tiny_gds(tmp_path / "halfnm.gds", "bl_tiny", dbu=0.0005,
                    shapes=[("Metal1", RAIL)], labels=[("Metal1", "VSS", W // 2, 0)])
    with pytest.raises(BlstashError, match="database unit"):
        views.lef(gds, _tiny_netlist("bl_tiny", ("VSS",)))


def test_lef_of_a_slanted_metal_edge_raises(tmp_path):
    wedge = kdb.Polygon([kdb.Point(0, -200), kdb.Point(0, 200), kdb.Point(W, 200), kdb.Point(W - 400, -200)])
    gds = _tiny_gds(tmp_path / "wedge.gds", "bl_tiny", shapes=[("Metal1", wedge)],
                    labels=[("Metal1", "VSS", W // 2, 0)])
    with pytest.raises(BlstashError, match="non-rectangular"):
        views.lef(gds, _tiny_netlist("bl_tiny", ("VSS",)))


def test_lef_of_a_garbled_file_raises(tmp_path):
    bad = tmp_path / "garbled.gds"
    bad.write_text("this is not a GDS stream\n")
    with pytest.raises(BlstashError, match="garbled.gds"):
        views.lef(bad, _tiny_netlist("bl_tiny", ("VSS",)))


# SPICE

def _spice_um(v: str) -> float:
    assert v.endswith("u"), v
    return float(v[:-1])


def test_spice_devices_models_and_ports(built):
    nl = iso.netlist()
    lines = (built / "spice" / f"{CELL}.spice").read_text().splitlines()
    sub = [l.split() for l in lines if l.startswith(".subckt")]
    assert sub == [[".subckt", CELL, *nl.ports]]
    assert lines.count(".ends") == 1
    xs = {f[0]: f for f in (l.split() for l in lines if l.startswith("X"))}
    assert len(xs) == len(nl.devices) == sum(l.startswith("X") for l in lines)
    for m in nl.devices:
        f = xs[f"X{m.name}"]
        assert f[1:5] == [m.d, m.g, m.s, m.b]
        assert f[5] == {"n": "sg13_lv_nmos", "p": "sg13_lv_pmos"}[m.kind]
        params = dict(p.split("=") for p in f[6:])
        assert _spice_um(params["l"]) == pytest.approx(rules.rule("Gat.a"), abs=1e-9)
        assert _spice_um(params["w"]) == pytest.approx(m.w / 1000, abs=1e-9)
        assert params["ng"] == params["m"] == "1"
    assert set(schematic.MODEL.values()) == {"sg13_lv_nmos", "sg13_lv_pmos"}


# Verilog

def _preprocess(text: str, defines: set[str]) -> str:
    """`ifdef/`else/`endif as the simulator reads them (no nesting in these files)."""
    out, on = [], [True]
    for line in text.splitlines():
        f = line.split()
        if f and f[0] == "`ifdef":
            on.append(f[1] in defines)
        elif f and f[0] == "`else":
            on[-1] = not on[-1]
        elif f and f[0] == "`endif":
            on.pop()
        elif all(on):
            out.append(line)
    assert on == [True], "unbalanced `ifdef"
    return "\n".join(out)


def _module(text: str) -> tuple[str, list[str], dict[str, set[str]]]:
    m = re.search(r"module\s+(\w+)\s*\(([^)]*)\)\s*;(.*)endmodule", text, re.S)
    assert m, "no module"
    decls: dict[str, set[str]] = {}
    for kind, names in re.findall(r"^\s*(input|output|inout)\s+([^;]+);", m[3], re.M):
        decls.setdefault(kind, set()).update(n.strip() for n in names.split(","))
    return m[1], [p.strip() for p in m[2].replace("\n", " ").split(",") if p.strip()], decls


def test_verilog_ports_and_power_pin_guard(built):
    nl = iso.netlist()
    text = (built / "verilog" / f"{CELL}.v").read_text()
    signals = [p for p in nl.ports if p not in nl.supplies]
    name, ports, decls = _module(_preprocess(text, set()))
    assert (name, ports) == (CELL, signals)
    assert decls == {"input": set(nl.inputs), "output": set(nl.outputs)}
    assert not any(re.search(rf"\b{s}\b", _preprocess(text, set())) for s in nl.supplies)
    name, ports, decls = _module(_preprocess(text, {"USE_POWER_PINS"}))
    assert (name, ports) == (CELL, signals + list(nl.supplies))
    assert decls["inout"] == set(nl.supplies)


def _eval(expr: str, values: dict[str, int]) -> int:
    """A netlist description's function (&, |, !, parentheses) on 0/1 values."""
    py = re.sub(r"\w+", lambda m: str(values[m[0]]), expr)
    py = py.replace("&", " and ").replace("|", " or ").replace("!", " not ")
    return int(bool(eval(py, {"__builtins__": {}})))


TESTBENCH = """`timescale 1ns/10ps
module tb;
  reg A, ISO;
  wire Y;
  integer i;
`ifdef USE_POWER_PINS
  supply1 VDDR, VDDV;
  supply0 VSS;
  bl_iso_and_x1 dut (.A(A), .ISO(ISO), .Y(Y), .VDDR(VDDR), .VDDV(VDDV), .VSS(VSS));
`else
  bl_iso_and_x1 dut (.A(A), .ISO(ISO), .Y(Y));
`endif
  initial begin
    for (i = 0; i < 4; i = i + 1) begin
      {A, ISO} = i;
      #1 $display("A=%b ISO=%b Y=%b", A, ISO, Y);
    end
    $finish;
  end
endmodule
"""


@pytest.mark.parametrize("power_pins", [False, True], ids=["plain", "USE_POWER_PINS"])
def test_verilog_simulates_the_function(built, tmp_path, power_pins):
    iverilog, vvp = shutil.which("iverilog"), shutil.which("vvp")
    assert iverilog and vvp, "iverilog/vvp not on PATH: the Verilog model cannot be simulated"
    tb = tmp_path / "tb.v"
    tb.write_text(TESTBENCH)
    sim = tmp_path / "tb.vvp"
    defs = ["-DUSE_POWER_PINS"] if power_pins else []
    r = subprocess.run([iverilog, "-g2005", *defs, "-o", str(sim), str(tb),
                        str(built / "verilog" / f"{CELL}.v")], capture_output=True, text=True, timeout=60)
    assert r.returncode == 0, r.stderr
    r = subprocess.run([vvp, "-n", str(sim)], capture_output=True, text=True, timeout=60)
    assert r.returncode == 0, r.stderr
    rows = re.findall(r"A=(\S) ISO=(\S) Y=(\S)", r.stdout)
    assert len(rows) == 4, r.stdout
    nl = iso.netlist()
    for a, s, y in rows:
        v = {"A": int(a), "ISO": int(s)}
        assert y == str(v["A"] & (1 - v["ISO"])), f"A={a} ISO={s}: Y={y}, want A & !ISO"
        assert y == str(_eval(nl.function["Y"], v)), "the netlist description's function disagrees"




# the template against the plan

@pytest.fixture(scope="module")
def kit_row() -> dict[str, int]:
    """Site width, row height and rail width (nm) as the kit's one-site filler cell has them."""
    ly = kdb.Layout()
    ly.read(str(tech.stdcell_gds()))
    assert ly.dbu == pytest.approx(0.001)
    fill = ly.cell("sg13g2_fill_1")
    assert fill is not None, f"{tech.stdcell_gds()}: no sg13g2_fill_1"
    outline = _outline(ly, fill)
    rails = _full_width_bands(_region(ly, fill, "Metal1"), outline.left, outline.right)
    assert [(lo + hi) // 2 for lo, hi in rails] == [outline.bottom, outline.top], rails
    assert rails[0][1] - rails[0][0] == rails[1][1] - rails[1][0], rails
    return {"site": outline.width(), "row": outline.height(), "rail": rails[0][1] - rails[0][0]}


def _full_width_bands(region: kdb.Region, x0: int, x1: int) -> list[tuple[int, int]]:
    """The y spans over which region covers x0..x1 without a gap."""
    bb = region.bbox()
    gaps = (kdb.Region(kdb.Box(x0, bb.bottom, x1, bb.top)) - region).merged()
    spans = sorted((p.bbox().bottom, p.bbox().top) for p in gaps.each())
    bands, y = [], bb.bottom
    for lo, hi in spans:
        if lo > y:
            bands.append((y, lo))
        y = max(y, hi)
    if y < bb.top:
        bands.append((y, bb.top))
    return bands


def test_vddr_stripe_as_planned(gds, kit_row):
    ly, top = _read(gds)
    m2 = _region(ly, top, "Metal2")
    labelled = [p for p in m2.each() if any(n == "VDDR" and p.inside(pt) for n, pt in _labels(ly, top, "Metal2"))]
    assert len(labelled) == 1
    stripe = labelled[0]
    assert stripe.is_box(), "the VDDR stripe is one rectangle"
    b = stripe.bbox()
    rail = kit_row["rail"]
    # as wide as a rail, on the first site-column line, M2.b inside the rails' inner edges
    assert b.width() == rail
    assert b.center().x == kit_row["site"]
    end = rail // 2 + round(rules.rule("M2.b") * 1000)
    assert (b.bottom, b.top) == (end, 2 * kit_row["row"] - end)


def test_metal1_rails_as_planned(gds, kit_row):
    ly, top = _read(gds)
    bnd = _outline(ly, top)
    half = kit_row["rail"] // 2
    want = [(y - half, y + half) for y in (0, kit_row["row"], 2 * kit_row["row"])]
    assert _full_width_bands(_region(ly, top, "Metal1"), bnd.left, bnd.right) == want


def island_keepout_misses(ly: kdb.Layout, top: kdb.Cell, keepout: int) -> list[str]:
    """NWell closer than keepout (nm) to the cell's left or right side."""
    bnd = _outline(ly, top)
    misses = []
    for p in _region(ly, top, "NWell").each():
        b = p.bbox()
        for side, d in (("left", b.left - bnd.left), ("right", bnd.right - b.right)):
            if d < keepout:
                misses.append(f"NWell {b} is {d} nm from the {side} side, keep-out {keepout} nm")
    return misses


def test_islands_keep_out_of_both_sides(gds):
    ly, top = _read(gds)
    assert not _region(ly, top, "NWell").is_empty(), "no VDDR island drawn"
    assert island_keepout_misses(ly, top, round(rules.island_keepout() * 1000)) == []


@pytest.mark.parametrize("dx, side", [(0, None), (-1, "left"), (1, "right")],
                         ids=["at the keep-out", "1 nm left", "1 nm right"])
def test_keepout_misses_of_a_made_up_island(dx, side):
    # outline 8000 wide, keep-out 2000: an island from 2000 to 6000 just keeps it
    ly = kdb.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("bl_tiny")
    top.shapes(ly.layer(*tech.boundary_layer())).insert(kdb.Box(0, 0, 8000, 6000))
    top.shapes(ly.layer(*tech.layer("NWell"))).insert(kdb.Box(2000 + dx, 1000, 6000 + dx, 5000))
    misses = island_keepout_misses(ly, top, 2000)
    if side is None:
        assert misses == []
    else:
        assert len(misses) == 1 and f"1999 nm from the {side} side" in misses[0], misses


# design choice: past the one Metal2 pitch that puts a track over the pin wherever the cell
# sits, room for the Via1 landing on it (a probe's pin A once left 0.425 um against 0.42)
PIN_MARGIN = 0.10


def _kit_pitch(layer: str) -> float:
    text = (tech.kit_root() / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_tech.lef").read_text()
    found = re.search(rf"^LAYER {layer}\b(.*?)^END {layer}\b", text, re.S | re.M)
    return float(re.search(r"^\s*PITCH\s+([\d.]+)", found[1], re.M)[1])


@pytest.mark.parametrize("cell", sorted(library.CELLS))
def test_every_signal_pin_leaves_a_metal2_pitch_and_a_margin_on_metal1(cell):
    text = (Path(__file__).parents[1] / "lef" / f"{cell}.lef").read_text()
    need = round((_kit_pitch("Metal2") + PIN_MARGIN) * 1000)
    pins = re.findall(r"^\s*PIN (\S+)\s*$(?:(?!END \1).)*?USE SIGNAL", text, re.S | re.M)
    assert pins
    for pin in pins:
        rects = _lef_rects(text, pin)["Metal1"]
        assert max(x1 - x0 for x0, _, x1, _ in rects) >= need, f"{cell} pin {pin}"


# a row places VSS on both outer rails, and the LEF's one VSS port tells the router that
# the cell joins them
RAILS_APART = {"bl_iso_and_x1": "listed miss case:iso_and_vss_rails in signoff/pending"}


@pytest.mark.parametrize("cell", [pytest.param(c, marks=pytest.mark.xfail(reason=RAILS_APART[c], strict=True))
                                  if c in RAILS_APART else c for c in sorted(library.CELLS)])
def test_vss_rails_are_one_net_in_the_cells_metal(cell, tmp_path):
    gds = tmp_path / f"{cell}.gds"
    library.CELLS[cell].layout().write_gds(gds)
    ly = kdb.Layout()
    ly.read(str(gds))
    bottom, vddv, top = gdsfiles.rail_nets(ly)
    assert vddv != bottom
    assert bottom == top


def test_rail_nets_of_a_cell_without_an_outline_fails(tmp_path):
    path = gdsfiles.write(tmp_path / "nokit_cell.gds", "nokit_cell", [("Metal1", (0, -220, 960, 220))])
    ly = kdb.Layout()
    ly.read(str(path))
    with pytest.raises(ValueError, match="no outline"):
        gdsfiles.rail_nets(ly)


def test_rail_nets_of_a_cell_without_a_rail_fails(tmp_path):
    h = template.cell_h()
    path = gdsfiles.write(tmp_path / "nokit_cell.gds", "nokit_cell", [("Metal1", (0, -220, 960, 220))],
                          outline=(0, 0, 960, h))
    ly = kdb.Layout()
    ly.read(str(path))
    with pytest.raises(ValueError, match="no Metal1 rail"):
        gdsfiles.rail_nets(ly)


# Cells in the double rows above and below meet on the shared VSS rail at any site offset,
# in either orientation. Only Metal2 and Via1 reach that far (the VDDR stripe ends M2.b
# short of a rail's pad).
STACKING_MISSES = {("bl_rlat_r2_x1", "bl_rlat_r2_x1"): "listed miss case:rlat_vss_strap_stacking in signoff/pending"}


def _row_metal(cell: str) -> tuple[int, dict[str, kdb.Region]]:
    """A row cell's width and its merged Metal2 and Via1."""
    cv = library.CELLS[cell].layout()
    outline = cv.top.bbox_per_layer(cv.layout.layer(*tech.boundary_layer()))
    if outline.empty():
        raise ValueError(f"{cell}: no outline")
    return outline.width(), {layer: kdb.Region(cv.top.shapes(cv.layout.layer(*tech.layer(layer)))).merged()
                             for layer in ("Metal2", "Via1")}


def _stacking_misses(low: tuple[int, dict], up: tuple[int, dict]) -> list[str]:
    """Where the upper cell, in the double row above the lower one at any site offset and
    flip, brings Metal2 within M2.b of the lower cell's or makes a Via1 that is no V1.a
    square."""
    h, site, b = template.cell_h(), template.site_w(), round(rules.rule("M2.b") * 1000)
    a = round(rules.rule("V1.a") * 1000)
    (w_low, low), (w_up, up) = low, up
    misses = []
    for mirror_y in (False, True):
        for mirror_x in (False, True):
            for k in range(-(w_up // site), w_low // site + 1):
                # the upper cell in [h, 2h]: R0 shifted up, or MX about its own middle
                t = kdb.Trans(0, mirror_y, k * site + (w_up if mirror_x else 0), 2 * h if mirror_y else h)
                if mirror_x:
                    t = t * kdb.Trans(kdb.Trans.M90)
                metal2 = (low["Metal2"] + up["Metal2"].transformed(t)).merged()
                vias = (low["Via1"] + up["Via1"].transformed(t)).merged()
                where = f"at {k} sites, mirror_x={mirror_x}, mirror_y={mirror_y}"
                if not metal2.space_check(b).is_empty():
                    misses.append(f"M2.b: {where}")
                if any((v.bbox().width(), v.bbox().height()) != (a, a) or v.num_points() != 4 for v in vias.each()):
                    misses.append(f"V1.a: {where}")
    return misses


@pytest.mark.parametrize("lower, upper", [
    pytest.param(x, y, marks=pytest.mark.xfail(reason=STACKING_MISSES[x, y], strict=True))
    if (x, y) in STACKING_MISSES else (x, y)
    for x in sorted(library.CELLS) for y in sorted(library.CELLS)])
def test_metal2_and_via1_of_cells_in_stacked_double_rows(lower, upper):
    misses = _stacking_misses(_row_metal(lower), _row_metal(upper))
    assert not misses, "\n".join(misses[:5])


# made-up cells one site wide: the lower one's Metal2 reaches past its top rail by `reach`,
# the upper one's stands 430 nm (the VDDR stripe's end) inside both of its rails

def _made_up(metal2=(), vias=()) -> tuple[int, dict]:
    return template.site_w(), {"Metal2": kdb.Region([kdb.Box(*b) for b in metal2]).merged(),
                               "Via1": kdb.Region([kdb.Box(*b) for b in vias]).merged()}


@pytest.mark.parametrize("reach, fails", [(220, False), (225, True)])
def test_stacking_metal2_just_past_m2b_is_a_miss(reach, fails):
    h, end = template.cell_h(), round(rules.rule("M2.b") * 1000) + 220
    low = _made_up(metal2=[(0, h - 1000, 290, h + reach)])
    up = _made_up(metal2=[(0, end, 290, h - end)])
    assert bool(_stacking_misses(low, up)) == fails
    assert bool(_stacking_misses(up, low)) == fails


@pytest.mark.parametrize("shift, fails", [(0, False), (100, True)])
def test_stacking_vias_that_overlap_in_part_are_a_miss(shift, fails):
    h, a = template.cell_h(), round(rules.rule("V1.a") * 1000)
    # both on the shared rail's centre line; in a one-site cell every flip keeps them over
    # each other, so only a shift makes them overlap in part
    low = _made_up(vias=[(145, h - a // 2, 145 + a, h + a // 2)])
    up = _made_up(vias=[(145 + shift, -(a // 2), 145 + shift + a, a // 2)])
    misses = _stacking_misses(low, up)
    assert bool(misses) == fails
    assert all(m.startswith("V1.a") for m in misses)


def test_row_metal_of_a_cell_without_an_outline_fails(monkeypatch):
    from blstash.canvas import Canvas
    bare = type("Bare", (), {"layout": staticmethod(lambda: Canvas("nokit_cell"))})
    monkeypatch.setitem(library.CELLS, "nokit_cell", bare)
    with pytest.raises(ValueError, match="no outline"):
        _row_metal("nokit_cell")
