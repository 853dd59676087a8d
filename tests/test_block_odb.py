from __future__ import annotations

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from blstash.block import checks
from blstash.cli import main
from blstash.errors import BlstashError

LEF = Path(__file__).parents[1] / "lef"
PATTERNS = ["ISO", "SLEEP", "y"]

# bad.odb differs from good.odb in four ways: a third switch, no Via2 on the iso cell, a
# kit buffer between the iso cell and its output port, and another between the SAVE port
# and the latch's GATE
BUILD = """
import sys

import odb

out, *lefs = sys.argv[1:]


def database(bad):
    db = odb.dbDatabase.create()
    for lef in lefs:
        odb.read_lef(db, lef)
    tech = db.getTech()
    chip = odb.dbChip.create(db, tech)
    block = odb.dbBlock.create(chip, "tiny")
    site = next(lib.findSite("bl_site") for lib in db.getLibs() if lib.findSite("bl_site"))
    kit_site = next(lib.findSite("CoreSite") for lib in db.getLibs() if lib.findSite("CoreSite"))
    w, h = site.getWidth(), site.getHeight()

    core = odb.Rect(20 * w, h, 160 * w, 3 * h)
    block.setDieArea(odb.Rect(10 * w, 0, 170 * w, 4 * h))
    block.setCoreArea(core)
    for k in range(2):
        odb.dbRow.create(block, f"ROW_{k}", site, core.xMin(), core.yMin() + k * h, "R0", "HORIZONTAL", 140, w)
    odb.dbRow.create(block, "ROW_KIT", kit_site, core.xMin(), core.yMin(), "R0", "HORIZONTAL", 140, w)

    nets = {}
    uses = {"VDDR": "POWER", "VDDV": "POWER", "VSS": "GROUND"}

    def net(name):
        if name not in nets:
            nets[name] = odb.dbNet.create(block, name)
            nets[name].setSigType(uses.get(name, "SIGNAL"))
            if name in uses:
                nets[name].setSpecial()
        return nets[name]

    def port(name, direction):
        odb.dbBTerm.create(net(name), name).setIoType(direction)

    def place(name, master, x, y, pins):
        inst = odb.dbInst.create(block, db.findMaster(master), name)
        inst.setLocation(x, y)
        inst.setPlacementStatus("FIRM")
        for pin, net_name in pins.items():
            inst.findITerm(pin).connect(net(net_name))
        return inst

    supplies = {"VDDR": "VDDR", "VDDV": "VDDV", "VSS": "VSS"}
    strap_x = core.xMin() + 10 * w
    switches = [
        place("sw0", "bl_hdrsw_x2", strap_x, core.yMin(), {**supplies, "SLEEP": "SLEEP", "SLEEP_ACK": "ack0"}),
        place("sw1", "bl_hdrsw_x2", strap_x, core.yMin() + h, {**supplies, "SLEEP": "ack0"}),
    ]
    if bad:
        place("sw2", "bl_hdrsw_x2", strap_x + 30 * w, core.yMin() + h, {**supplies, "SLEEP": "ack0"})
    iso_out = "y_iso" if bad else "y"
    iso = place("iso0", "bl_iso_and_x1", core.xMin() + 50 * w, core.yMin(),
                {**supplies, "A": "a", "ISO": "ISO", "Y": iso_out})
    place("buf0", "sg13g2_buf_1", core.xMin() + 70 * w, core.yMin(),
          {"VDD": "VDDV", "VSS": "VSS", "A": iso_out, "X": "y" if bad else "spare"})
    place("fill0", "sg13g2_fill_2", core.xMin() + 75 * w, core.yMin(), {})
    gate = "save_buffered" if bad else "SAVE"
    latch = place("lat0", "bl_rlat_r2_x1", core.xMin() + 80 * w, core.yMin() + h,
                  {**supplies, "D": "a", "GATE": gate, "Q": "q"})
    if bad:
        place("buf1", "sg13g2_buf_1", core.xMin() + 80 * w, core.yMin(),
              {"VDD": "VDDV", "VSS": "VSS", "A": "SAVE", "X": gate})
    for name in ("SLEEP", "ISO", "SAVE", "a"):
        port(name, "INPUT")
    port("y", "OUTPUT")

    # VDDR strap, kit Via2 on the switches, block Via2 on the iso cell and the latch
    metal2, metal3 = tech.findLayer("Metal2"), tech.findLayer("Metal3")
    swire = odb.dbSWire.create(net("VDDR"), "ROUTED")
    odb.dbSBox.create(swire, tech.findLayer("Metal4"), strap_x, core.yMin(), strap_x + 4 * w, core.yMax(), "STRIPE")
    kit_via = next(v for v in tech.getVias() if v.getBottomLayer() == metal2 and v.getTopLayer() == metal3)
    for inst in switches:
        stripe = inst.findITerm("VDDR").getBBox()
        odb.dbSBox.create(swire, kit_via, stripe.xCenter(), stripe.yMin() + h // 4, "STRIPE")
    stripe = iso.findITerm("VDDR").getBBox()
    assert stripe.dx() == latch.findITerm("VDDR").getBBox().dx()
    cut = tech.findLayer("Via2")
    enclosure = (stripe.dx() - cut.getWidth()) // 2
    params = odb.dbViaParams()
    params.setBottomLayer(metal2)
    params.setCutLayer(cut)
    params.setTopLayer(metal3)
    params.setXCutSize(cut.getWidth())
    params.setYCutSize(cut.getWidth())
    params.setXCutSpacing(cut.getSpacing())
    params.setYCutSpacing(cut.getSpacing())
    for set_enclosure in (params.setXBottomEnclosure, params.setYBottomEnclosure,
                          params.setXTopEnclosure, params.setYTopEnclosure):
        set_enclosure(enclosure)
    via = odb.dbVia.create(block, "bl_via2")
    via.setViaParams(params)
    for inst in [latch] if bad else [iso, latch]:
        stripe = inst.findITerm("VDDR").getBBox()
        odb.dbSBox.create(swire, via, stripe.xCenter(), stripe.yMin() + h // 4, "STRIPE")

    # a routed signal net of 20 sites
    encoder = odb.dbWireEncoder()
    encoder.begin(odb.dbWire.create(net("a")))
    encoder.newPath(metal2, "ROUTED")
    encoder.addPoint(core.xMin(), core.yMin() + h // 2)
    encoder.addPoint(core.xMin() + 20 * w, core.yMin() + h // 2)
    encoder.end()
    return db


odb.write_db(database(False), f"{out}/good.odb")
odb.write_db(database(True), f"{out}/bad.odb")
db = odb.dbDatabase.create()
for lef in lefs:
    odb.read_lef(db, lef)
odb.write_db(db, f"{out}/noblock.odb")
"""


def _kit_lef() -> Path:
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lef"


@pytest.fixture(scope="module")
def databases(tmp_path_factory) -> Path:
    openroad = shutil.which("openroad")
    assert openroad, "openroad is not on PATH"
    folder = tmp_path_factory.mktemp("odb")
    script = folder / "build.py"
    script.write_text(BUILD)
    lefs = [_kit_lef() / "sg13g2_tech.lef", _kit_lef() / "sg13g2_stdcell.lef",
            LEF / "bl_site.lef", LEF / "bl_iso_and_x1.lef", LEF / "bl_hdrsw_x2.lef", LEF / "bl_rlat_r2_x1.lef"]
    run = subprocess.run([openroad, "-python", "-no_splash", "-exit", str(script), str(folder), *map(str, lefs)],
                         capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr
    return folder


@pytest.fixture(scope="module")
def good(databases) -> checks.Model:
    return checks.read(databases / "good.odb", databases / "work")


@pytest.fixture(scope="module")
def bad(databases) -> checks.Model:
    return checks.read(databases / "bad.odb", databases / "work")


def test_model_of_a_database(good):
    tech = (_kit_lef() / "sg13g2_tech.lef").read_text()
    assert good.dbu == int(re.search(r"DATABASE\s+MICRONS\s+(\d+)", tech)[1])
    assert [r.site for r in good.rows] == ["bl_site", "bl_site", "CoreSite"]
    assert {p.name: p.direction for p in good.ports} == {
        "SLEEP": "INPUT", "ISO": "INPUT", "SAVE": "INPUT", "a": "INPUT", "y": "OUTPUT"}

    insts = {i.name: i for i in good.insts}
    assert insts["fill0"].master_type == "CORE_SPACER" and insts["buf0"].master_type == "CORE"
    assert insts["sw0"].status == "FIRM"
    vddr = insts["iso0"].pins["VDDR"]
    assert (vddr.net, vddr.direction, vddr.use) == ("VDDR", "INOUT", "POWER")
    assert insts["iso0"].pins["ISO"].direction == "INPUT" and insts["iso0"].pins["Y"].direction == "OUTPUT"
    assert checks.inside(vddr.bbox, insts["iso0"].bbox)
    assert insts["lat0"].pins["GATE"].direction == "INPUT" and insts["lat0"].pins["GATE"].net == "SAVE"

    vias = [s for s in good.special if s.via]
    assert len(vias) == 4 and all((s.net, s.layer, s.bottom, s.top) == ("VDDR", None, "Metal2", "Metal3")
                                  for s in vias)
    straps = [s for s in good.special if not s.via]
    assert [(s.net, s.layer) for s in straps] == [("VDDR", "Metal4")]

    site_w = float(re.search(r"SIZE\s+(\S+)\s+BY", (LEF / "bl_site.lef").read_text())[1])
    wires = {n.name: n for n in good.nets}
    assert wires["a"].wire_um == pytest.approx(20 * site_w)
    assert wires["VDDR"].use == "POWER" and wires["VSS"].use == "GROUND"


def test_good_database_passes(good):
    result = checks.switches(good)
    assert result.passed and result.figure == 2
    result = checks.supplies(good)
    assert result.passed and (result.figure, result.total) == (4, 4)
    result = checks.always_on(good, PATTERNS)
    assert result.passed and result.figure == 5


def test_bad_database_fails(bad):
    assert "3 bl_hdrsw_x2 instances, expected 2" in checks.switches(bad).problems[0]
    assert any(p.startswith("iso0 (bl_iso_and_x1): pin VDDR at") for p in checks.supplies(bad).problems)
    problems = checks.always_on(bad, PATTERNS).problems
    assert "net y: driven by buf0/X (sg13g2_buf_1), which is not on VDDR; sinks: port y" in problems
    assert "net save_buffered: driven by buf1/X (sg13g2_buf_1), which is not on VDDR; " \
           "sinks: lat0/GATE (bl_rlat_r2_x1)" in problems


def test_cli_on_databases(databases, tmp_path, capsys):
    report = tmp_path / "figures.txt"
    good = databases / "good.odb"
    assert main(["block-check", str(good), "--stage", "final", "--always-on", *PATTERNS, "--report", str(report)]) == 0
    assert "vddr_pins_reached 4 pins" in capsys.readouterr().out
    assert report.read_text().startswith(f"written by `blstash block-check --stage final` from {good}")
    assert main(["block-check", str(databases / "bad.odb"), "--stage", "pdn"]) == 1
    out = capsys.readouterr().out
    assert "switches: FAIL, 3 bl_hdrsw_x2 instances" in out and "supplies: FAIL, 2 of 3" in out
    assert "  sw2 (bl_hdrsw_x2): pin VDDR at" in out


def test_missing_database_is_an_error(tmp_path, capsys):
    with pytest.raises(BlstashError, match="odb_read: .*nothing.odb: no such database"):
        checks.read(tmp_path / "nothing.odb", tmp_path / "work")
    assert main(["block-check", str(tmp_path / "nothing.odb"), "--stage", "pdn"]) == 2
    assert "no such database" in capsys.readouterr().err


def test_garbled_database_is_an_error(tmp_path, databases):
    text = tmp_path / "x.odb"
    text.write_text("not a database\n")
    with pytest.raises(BlstashError, match="x.odb: openroad could not read it"):
        checks.read(text, tmp_path / "work")
    cut = tmp_path / "cut.odb"
    cut.write_bytes((databases / "good.odb").read_bytes()[:5000])
    with pytest.raises(BlstashError, match="cut.odb: openroad could not read it"):
        checks.read(cut, tmp_path / "work")


def test_database_without_a_block_is_an_error(databases):
    with pytest.raises(BlstashError, match="noblock.odb: the database holds no block"):
        checks.read(databases / "noblock.odb", databases / "work")


# the flow's own steps in block/, run on good.odb by OpenROAD's Tcl

BLOCK = Path(__file__).parents[1] / "block"
FLOW_ENV = {"BLOCK_SWITCH": "bl_hdrsw_x2", "BLOCK_ALWAYS_ON": "ISO S*"}

# a Metal3 to Metal4 via where the Metal3 strap of each double row crosses the Metal4
# strap, as pdngen's stack on a switch's pin stands there
STACKS = """
set tech [ord::get_db_tech]
set params [odb::dbViaParams]
$params setBottomLayer [$tech findLayer Metal3]
$params setCutLayer [$tech findLayer Via3]
$params setTopLayer [$tech findLayer Metal4]
$params setXCutSize 190
$params setYCutSize 190
set stack [odb::dbVia_create $block stack34]
$stack setViaParams $params
set vddr [$block findNet VDDR]
foreach box [[lindex [$vddr getSWires] 0] getWires] {
  if {![$box isVia] && [[$box getTechLayer] getName] == "Metal4"} { set strap $box }
}
set swire [odb::dbSWire_create $vddr ROUTED]
foreach row [$block getRows] {
  if {[[$row getSite] getName] != "bl_site"} { continue }
  set y [expr {[lindex [$row getOrigin] 1] + [strap_offset]}]
  odb::dbSBox_create $swire $stack [expr {([$strap xMin] + [$strap xMax]) / 2}] $y STRIPE
}
"""


def _flow_step(databases, tmp_path, before: str, step: str, after: str = "") -> tuple[int, str]:
    script = tmp_path / "step.tcl"
    script.write_text(f"read_db {databases / 'good.odb'}\nset block [ord::get_db_block]\n"
                      f"source {BLOCK / 'odb_util.tcl'}\n{before}\nsource {BLOCK / step}\n{after}\n")
    run = subprocess.run(["openroad", "-no_splash", "-exit", str(script)], capture_output=True, text=True,
                         timeout=120, cwd=tmp_path, env={**os.environ, **FLOW_ENV})
    return run.returncode, run.stdout + run.stderr


def test_via2_step_lands_on_each_bl_cell_but_the_switches(databases, tmp_path):
    # placed, not FIRM as the database has them, so that the step's own FIRM shows
    placed = "foreach name {iso0 lat0} { [$block findInst $name] setPlacementStatus PLACED }"
    rc, out = _flow_step(databases, tmp_path, placed, "vias.tcl", """
foreach swire [[$block findNet VDDR] getSWires] {
  foreach box [$swire getWires] {
    if {[$box isVia] && [$box getBlockVia] != "NULL" && [string match bl_via2_* [[$box getBlockVia] getName]]} {
      puts "via [[$box getBlockVia] getName] [$box xMin] [$box yMin] [$box xMax] [$box yMax]"
    }
  }
}
puts "status [[$block findInst iso0] getPlacementStatus] [[$block findInst lat0] getPlacementStatus]"
""")
    assert rc == 0, out
    assert "blstash: 2 Via2 to bl cells' VDDR stripes" in out
    found = re.findall(r"^via (\S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+)$", out, re.M)
    vias = [(name, *map(int, box)) for name, *box in found]
    model = checks.read(databases / "good.odb", tmp_path / "work")
    cells = [i for i in model.insts if i.name in ("iso0", "lat0")]
    assert len(vias) == len(cells) == 2
    for cell in cells:
        stripe = cell.pins["VDDR"].bbox
        name, x0, y0, x1, y1 = next(v for v in vias if (v[1], v[3]) == (stripe[0], stripe[2]))
        assert name == f"bl_via2_{x1 - x0}_{y1 - y0}"
        assert (y0 + y1) // 2 == cell.bbox[1] + round(1.89 * model.dbu)
    assert "status FIRM FIRM" in out


def test_via2_step_stops_on_a_cell_off_the_double_rows(databases, tmp_path):
    rc, out = _flow_step(databases, tmp_path, """
set iso [$block findInst iso0]
$iso setPlacementStatus PLACED
set where [$iso getLocation]
$iso setLocation [lindex $where 0] [expr {[lindex $where 1] + 3780}]
""", "vias.tcl")
    assert rc != 0 and "FLW-0004" in out and "iso0 (bl_iso_and_x1) is not on a double row" in out


def test_via2_step_stops_on_a_vddr_pin_off_vddr(databases, tmp_path):
    rc, out = _flow_step(databases, tmp_path, "[[$block findInst iso0] findITerm VDDR] connect [$block findNet VDDV]",
                         "vias.tcl")
    assert rc != 0 and "FLW-0003" in out and "iso0: VDDR pin is not on net VDDR" in out


def test_via2_that_does_not_fit_stops_the_flow(databases, tmp_path):
    rc, out = _flow_step(databases, tmp_path, "", "odb_util.tcl", "via2 $block 280 440")
    assert rc != 0 and "FLW-0007" in out and "no cut fits a crossing of 280 x 440" in out
    rc, out = _flow_step(databases, tmp_path, "", "odb_util.tcl", "puts [[via2 $block 290 440] getName]")
    assert rc == 0 and "bl_via2_290_440" in out, out


def test_metal3_straps_join_where_a_stack_stands(databases, tmp_path):
    rc, out = _flow_step(databases, tmp_path, STACKS, "straps.tcl")
    assert rc == 0, out
    assert "blstash: 2 Metal3 VDDR straps" in out


def test_metal3_straps_stop_at_a_crossing_without_a_stack(databases, tmp_path):
    rc, out = _flow_step(databases, tmp_path, "", "straps.tcl")
    assert rc != 0 and "FLW-0002" in out and "no switch via stack where its Metal3 strap crosses" in out


def test_metal3_straps_stop_without_a_metal4_strap(databases, tmp_path):
    rc, out = _flow_step(databases, tmp_path, "odb::dbSWire_destroy [lindex [[$block findNet VDDR] getSWires] 0]",
                         "straps.tcl")
    assert rc != 0 and "FLW-0001" in out and "no Metal4 VDDR strap" in out


def test_ack_port_comes_from_the_deepest_switch(databases, tmp_path):
    rc, out = _flow_step(databases, tmp_path, "", "ack.tcl", """
set port [$block findBTerm SLEEP_ACK]
puts "port [$port getIoType] [[$port getNet] getName]"
foreach iterm [[$port getNet] getITerms] { puts "on [[$iterm getInst] getName]/[[$iterm getMTerm] getName]" }
""")
    assert rc == 0, out
    assert "blstash: SLEEP_ACK from sw1, switch 2 of the chain" in out
    assert "port OUTPUT SLEEP_ACK" in out and "on sw1/SLEEP_ACK" in out


def test_ack_port_stops_on_a_switch_off_the_chain(databases, tmp_path):
    rc, out = _flow_step(databases, tmp_path,
                         "[[$block findInst sw1] findITerm SLEEP] connect [odb::dbNet_create $block other]", "ack.tcl")
    assert rc != 0 and "FLW-0005" in out and "1 switches are not on the chain from SLEEP" in out


def test_ack_port_stops_where_the_deepest_ack_is_taken(databases, tmp_path):
    rc, out = _flow_step(databases, tmp_path,
                         "[[$block findInst sw1] findITerm SLEEP_ACK] connect [odb::dbNet_create $block taken]",
                         "ack.tcl")
    assert rc != 0 and "FLW-0006" in out and "sw1: its SLEEP_ACK already drives taken" in out


def test_always_on_nets_are_set_dont_touch(databases, tmp_path):
    rc, out = _flow_step(databases, tmp_path, "", "always_on.tcl", """
foreach net [$block getNets] { puts "touch [$net getName] [$net isDoNotTouch]" }
""")
    assert rc == 0, out
    assert "blstash: 4 always-on nets set dont_touch" in out
    touched = set(re.findall(r"^touch (\S+) 1$", out, re.M))
    assert touched == {"ISO", "SLEEP", "SAVE", "ack0"}
