"""The views written from bl_iso_and_x1's layout and netlist description (LEF, SPICE,
Verilog), and the built GDS against the template's plan (architecture section 2)."""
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

CELL = iso.NAME

# The plan (architecture section 2), in um: the cell is 13 sites by two kit rows; the
# VDDR stripe and the rails are 0.44 wide; the stripe stops at the rails' inner edges.
PLAN_SIZE = (6.24, 7.56)
PLAN_STRIPE = {"width": 0.44, "x": 0.48, "y": (0.22, 7.34)}
PLAN_RAILS = {"width": 0.44, "y": (0.0, 3.78, 7.56)}


def nm(um: float) -> int:
    return round(um * 1000)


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


def parse_lef(text: str) -> dict:
    """SIZE, SITE, PINs in order with their attributes and rectangles (nm), OBS."""
    lef = {"pins": {}, "obs": {}}
    where, layer = None, None
    for line in text.splitlines():
        f = line.split()
        if not f or f[0] == "#":
            continue
        if f[0] == "SIZE":
            lef["size"] = (float(f[1]), float(f[3]))
        elif f[0] == "SITE" and len(f) == 3:
            lef["site"] = f[1]
        elif f[0] == "PIN":
            where = lef["pins"].setdefault(f[1], {"attrs": {}, "rects": {}})
        elif f[0] == "OBS":
            where = {"attrs": {}, "rects": lef["obs"]}
        elif f[0] == "LAYER":
            layer = f[1]
        elif f[0] == "RECT":
            where["rects"].setdefault(layer, []).append(tuple(nm(float(v)) for v in f[1:5]))
        elif f[0] in ("DIRECTION", "USE", "SHAPE"):
            where["attrs"][f[0]] = f[1]
    return lef


def _boxes(rects) -> kdb.Region:
    r = kdb.Region()
    for a, b, c, d in rects:
        r.insert(kdb.Box(a, b, c, d))
    return r.merged()


def _tiny_gds(path: Path, cell: str, shapes=(), labels=(), outline=None) -> Path:
    """A small flat GDS: shapes (layer, box), labels (metal, net, x, y), in nm, on the
    kit's layer numbers as tech.layer() reads them. Layers are made in the order given."""
    ly = kdb.Layout()
    ly.dbu = 0.001
    top = ly.create_cell(cell)
    if outline is not None:
        top.shapes(ly.layer(*tech.boundary_layer())).insert(kdb.Box(*outline))
    for layer, box in shapes:
        top.shapes(ly.layer(*tech.layer(layer))).insert(kdb.Box(*box))
    for metal, net, x, y in labels:
        top.shapes(ly.layer(*tech.layer(metal, "text"))).insert(kdb.Text(net, kdb.Trans(x, y)))
    ly.write(str(path))
    return path


def _tiny_netlist(cell: str, ports: tuple[str, ...]) -> Netlist:
    sup = tuple(p for p in ports if p.startswith("V"))
    ins = tuple(p for p in ports if p not in sup)
    return Netlist(cell=cell, ports=ports, inputs=ins, outputs=(), supplies=sup,
                   devices=(), function={}, power=sup[0])


def _tiny_frame() -> tuple[int, int, int]:
    """Width, height and rail width of a tiny test cell: two sites by one kit row."""
    return 2 * template.site_w(), template.row_h(), template.RAIL_W


# --- LEF ----------------------------------------------------------------------------------

def test_lef_size_and_site(built):
    lef = parse_lef((built / "lef" / f"{CELL}.lef").read_text())
    assert lef["size"] == PLAN_SIZE
    assert lef["site"] == template.SITE_NAME == "bl_site"
    site = (built / "lef" / "bl_site.lef").read_text()
    assert re.search(rf"SITE bl_site\b.*SIZE 0\.48 BY {PLAN_SIZE[1]:.2f} ;", site, re.S)


def test_lef_pins_are_the_netlist_ports(built):
    lef = parse_lef((built / "lef" / f"{CELL}.lef").read_text())
    nl = iso.netlist()
    assert list(lef["pins"]) == list(nl.ports)
    for p in nl.inputs:
        assert lef["pins"][p]["attrs"]["DIRECTION"] == "INPUT"
    for p in nl.outputs:
        assert lef["pins"][p]["attrs"]["DIRECTION"] == "OUTPUT"
    assert lef["pins"]["VSS"]["attrs"]["USE"] == "GROUND"
    assert lef["pins"]["VDDR"]["attrs"]["USE"] == lef["pins"]["VDDV"]["attrs"]["USE"] == "POWER"


def test_lef_rails_abut_and_vddr_is_on_metal2(built):
    pins = parse_lef((built / "lef" / f"{CELL}.lef").read_text())["pins"]
    assert pins["VSS"]["attrs"].get("SHAPE") == "ABUTMENT"
    assert pins["VDDV"]["attrs"].get("SHAPE") == "ABUTMENT"
    for p in ("A", "ISO", "Y"):
        assert "SHAPE" not in pins[p]["attrs"]
    assert list(pins["VDDR"]["rects"]) == ["Metal2"]


def test_lef_pins_lie_on_their_labelled_metal(built, gds):
    ly, top = _read(gds)
    pins = parse_lef((built / "lef" / f"{CELL}.lef").read_text())["pins"]
    for net, pin in pins.items():
        for metal, rects in pin["rects"].items():
            metal_r = _region(ly, top, metal)
            shape = _boxes(rects)
            assert (shape - metal_r).is_empty(), f"{net}: LEF rectangles off the {metal} in the GDS"
            # and that metal carries the net's own label
            assert any(n == net and any(q.inside(pt) for q in shape.each())
                       for n, pt in _labels(ly, top, metal)), f"{net}: no {net} label on its {metal}"


def _lef_covers_all_metal(lef_text: str, ly: kdb.Layout, top: kdb.Cell) -> list[str]:
    """Metal in the GDS that is neither PIN nor OBS in the LEF (or LEF rectangles where
    the GDS has none): a router would take it as free."""
    lef = parse_lef(lef_text)
    misses = []
    for metal in views.METALS:
        rects = [r for pin in lef["pins"].values() for r in pin["rects"].get(metal, [])]
        rects += lef["obs"].get(metal, [])
        gds_r, lef_r = _region(ly, top, metal), _boxes(rects)
        if not (gds_r ^ lef_r).is_empty():
            misses.append(f"{metal}: GDS and LEF differ at {(gds_r ^ lef_r).bbox()}")
    return misses


def test_lef_accounts_for_all_metal(built, gds):
    ly, top = _read(gds)
    assert _lef_covers_all_metal((built / "lef" / f"{CELL}.lef").read_text(), ly, top) == []


def test_lef_keeps_metal_of_an_internal_label_as_obs(tmp_path):
    w, h, rail = _tiny_frame()
    cell = "bl_tiny"
    gds = _tiny_gds(tmp_path / "tiny.gds", cell, outline=(0, 0, w, h),
                    shapes=[("Metal1", (0, 0, w, rail)), ("Metal1", (0, h - rail, w, h))],
                    labels=[("Metal1", "VSS", w // 2, rail // 2), ("Metal1", "AN", w // 2, h - rail // 2)])
    text = views.lef(gds, _tiny_netlist(cell, ("VSS",)))
    ly = kdb.Layout()
    ly.read(str(gds))
    assert _lef_covers_all_metal(text, ly, ly.cell(cell)) == []


def test_lef_short_names_both_nets(tmp_path):
    w, h, rail = _tiny_frame()
    cell = "bl_tiny"
    gds = _tiny_gds(tmp_path / "short.gds", cell, outline=(0, 0, w, h),
                    shapes=[("Metal1", (0, 0, w, rail))],
                    labels=[("Metal1", "VSS", w // 4, rail // 2), ("Metal1", "VDDV", 3 * w // 4, rail // 2)])
    with pytest.raises(BlstashError, match=r"'VDDV', 'VSS'.*short"):
        views.lef(gds, _tiny_netlist(cell, ("VDDV", "VSS")))


def test_lef_without_outline_raises(tmp_path, gds):
    ly, top = _read(gds)
    ly.delete_layer(ly.find_layer(*tech.boundary_layer()))
    ly.write(str(tmp_path / "nooutline.gds"))
    with pytest.raises(BlstashError, match="outline"):
        views.lef(tmp_path / "nooutline.gds", iso.netlist())


def test_lef_without_outline_layer_raises_whatever_layer_comes_first(tmp_path):
    w, h, rail = _tiny_frame()
    cell = "bl_tiny"
    # Metal1 first in the file, from the origin: nothing here is an outline
    gds = _tiny_gds(tmp_path / "nooutline.gds", cell, shapes=[("Metal1", (0, 0, w, rail))],
                    labels=[("Metal1", "VSS", w // 2, rail // 2)])
    with pytest.raises(BlstashError, match="outline"):
        views.lef(gds, _tiny_netlist(cell, ("VSS",)))


def test_lef_port_without_labelled_metal_raises(tmp_path, gds):
    ly, top = _read(gds)
    ti = ly.find_layer(*tech.layer("Metal1", "text"))
    for s in [s for s in top.shapes(ti).each() if s.is_text() and s.text_string == "A"]:
        top.shapes(ti).erase(s)
    ly.write(str(tmp_path / "nolabel.gds"))
    with pytest.raises(BlstashError, match=r"no labelled metal for ports \['A'\]"):
        views.lef(tmp_path / "nolabel.gds", iso.netlist())


def test_lef_of_a_garbled_file_raises(tmp_path):
    bad = tmp_path / "garbled.gds"
    bad.write_text("this is not a GDS stream\n")
    # klayout's own reader error names the file; either way no LEF text comes back
    with pytest.raises(BlstashError, match="garbled.gds"):
        views.lef(bad, iso.netlist())


# --- SPICE --------------------------------------------------------------------------------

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


# --- Verilog ------------------------------------------------------------------------------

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


# --- the template against the plan --------------------------------------------------------

def test_vddr_stripe_as_planned(gds):
    ly, top = _read(gds)
    m2 = _region(ly, top, "Metal2")
    labelled = [p for p in m2.each() if any(n == "VDDR" and p.inside(pt) for n, pt in _labels(ly, top, "Metal2"))]
    assert len(labelled) == 1
    stripe = labelled[0]
    assert stripe.is_box(), "the VDDR stripe is one rectangle"
    b = stripe.bbox()
    assert b.width() == nm(PLAN_STRIPE["width"])
    assert b.center().x == nm(PLAN_STRIPE["x"])
    assert (b.bottom, b.top) == tuple(nm(y) for y in PLAN_STRIPE["y"])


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


def test_metal1_rails_as_planned(gds):
    ly, top = _read(gds)
    bnd = _outline(ly, top)
    half = nm(PLAN_RAILS["width"]) // 2
    want = [(nm(y) - half, nm(y) + half) for y in PLAN_RAILS["y"]]
    assert _full_width_bands(_region(ly, top, "Metal1"), bnd.left, bnd.right) == want


def island_keepout_misses(ly: kdb.Layout, top: kdb.Cell, keepout: int) -> list[str]:
    """NWell closer than keepout (nm) to the cell's left or right side (review R1)."""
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
    assert island_keepout_misses(ly, top, nm(rules.island_keepout())) == []


@pytest.mark.parametrize("side", ["left", "right"])
def test_island_one_grid_step_inside_the_keepout_is_reported(gds, side):
    ly, top = _read(gds)
    step = nm(rules.grid())
    nw = top.shapes(ly.find_layer(*tech.layer("NWell")))
    nw.transform(kdb.Trans(-step if side == "left" else step, 0))
    misses = island_keepout_misses(ly, top, nm(rules.island_keepout()))
    assert len(misses) == 1 and f"from the {side} side" in misses[0], misses
