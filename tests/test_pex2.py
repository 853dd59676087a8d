import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

from blstash.errors import BlstashError
from blstash.upset import subject as su

ROOT = Path(__file__).resolve().parents[1]
_spec = importlib.util.spec_from_file_location("pex2", ROOT / "tools" / "pex2.py")
pex2 = importlib.util.module_from_spec(_spec)
sys.modules[_spec.name] = pex2
_spec.loader.exec_module(pex2)

CELL = "bl_rlat_r2_x1"
PINS = ("D", "GATE", "Q", "VDDR", "VDDV", "VSS")
NETS = ("N1", "N2", "N3", "N4", "N5", "N6", "N7", "N8", "GATEB1", "GATEB3", "GATEB5")

# the way KLayout-PEX writes the cell: every labelled net is a pin, inner nodes are NET.PART.LAYER
KPEX_PIECE = """\
*** NGSPICE file created by KLayout-PEX
.SUBCKT bl_rlat_r2_x1 VDDR D N5 N1 N3 Q N7 N2 N4 GATEB3 QB GATEB1 N6 GATE N8
+ GATEB5 VSS VDDV
X$1 GATEB1 GATE.P0.GatPoly VSS.P0.nSD VSS sg13_lv_nmos w=3e-07 l=1.3e-07
X$2 \\$40 N1 VSS.P1.nSD VSS sg13_lv_nmos w=4.2e-07 l=1.3e-07
X$3 N2 N7 \\$40 VSS sg13_lv_nmos w=4.2e-07 l=1.3e-07
X$4 N3 N4 N5 VSS sg13_lv_nmos w=4.2e-07 l=1.3e-07
X$5 N6 N8 GATEB3 VDDR sg13_lv_pmos w=4.2e-07 l=1.3e-07
X$6 GATEB5 GATE Q VDDR sg13_lv_pmos w=4.2e-07 l=1.3e-07
Cext_1 N1.$1.Metal1 VSS 1f
Cext_2 N1 N1.$2.Metal1 2f
Cext_3 N1.$1.Metal1 N2 0.003p
Rext_1 N1 N1.$1.Metal1 0.5
Rext_2 N1 N1.$2.Metal1 17
.ENDS bl_rlat_r2_x1
"""


def _write(tmp_path, text, name="k.spice"):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_pins_become_the_schematic_pins_and_the_body_stays(tmp_path):
    path = _write(tmp_path, KPEX_PIECE)
    out = pex2.pins_only(KPEX_PIECE, CELL, PINS, NETS, path, "* banner")
    lines = out.splitlines()
    assert lines[0] == "* banner"
    assert lines[2] == ".subckt bl_rlat_r2_x1 D GATE Q VDDR VDDV VSS"
    assert "+ GATEB5 VSS VDDV" not in out
    assert lines[3:] == KPEX_PIECE.splitlines()[3:]


def test_the_engine_takes_the_written_netlist(tmp_path):
    path = _write(tmp_path, pex2.pins_only(KPEX_PIECE, CELL, PINS, NETS, tmp_path / "raw", "* banner"))
    subject = su.balloon_subject(CELL, tmp_path / "none", tmp_path / "work", netlist=path)
    assert subject.ports == PINS
    assert set(subject.nodes) == set(NETS[:8]) and set(subject.controls) == set(NETS[8:])


def test_the_cell_pins_and_nets_come_from_the_schematic():
    assert pex2.needed(CELL) == (PINS, NETS)
    with pytest.raises(BlstashError, match="nokit_cell"):
        pex2.needed("nokit_cell")


def test_a_missing_pin_is_named(tmp_path):
    text = KPEX_PIECE.replace("+ GATEB5 VSS VDDV", "+ GATEB5 VSS")
    with pytest.raises(BlstashError, match=r"k\.spice: \.subckt bl_rlat_r2_x1 has no pin VDDV"):
        pex2.pins_only(text, CELL, PINS, NETS, tmp_path / "k.spice", "*")


def test_a_missing_net_is_named(tmp_path):
    # GATEB5 stays a pin of the header, but no element touches it
    text = KPEX_PIECE.replace("X$6 GATEB5 GATE", "X$6 GATEB7 GATE")
    with pytest.raises(BlstashError, match=r"k\.spice: no net GATEB5 in \.subckt bl_rlat_r2_x1"):
        pex2.pins_only(text, CELL, PINS, NETS, tmp_path / "k.spice", "*")


@pytest.mark.parametrize("text, message", [
    ("garbage\x00\x01 not a netlist\n", r"no \.subckt bl_rlat_r2_x1"),
    (KPEX_PIECE.replace(".ENDS bl_rlat_r2_x1\n", ""), r"has no \.ends"),
    (KPEX_PIECE + KPEX_PIECE, r"appears 2 times"),
])
def test_a_garbled_netlist_is_refused(tmp_path, text, message):
    path = tmp_path / "k.spice"
    with pytest.raises(BlstashError, match=message):
        pex2.pins_only(text, CELL, PINS, NETS, path, "*")
    path.write_text(text)
    with pytest.raises(BlstashError, match=message):
        pex2.read(path, CELL)


def test_an_unreadable_netlist_is_named(tmp_path):
    with pytest.raises(BlstashError, match=r"none\.spice: cannot read"):
        pex2.read(tmp_path / "none.spice", CELL)
    path = tmp_path / "binary.spice"
    path.write_bytes(b"\xff\xfe\x00garbled")
    with pytest.raises(BlstashError, match=r"binary\.spice: cannot read"):
        pex2.read(path, CELL)


@pytest.mark.parametrize("line, message", [
    ("Cext_9 N1 VSS x1.5f", r"Cext_9: 'x1\.5f' is not a SPICE number"),
    ("Rext_9 N1 N2", r"Rext_9: a resistor needs two nodes and a value"),
    ("X$9 N1 N2 VSS sg13_lv_nmos w=1u l=1u", r"X\$9: not a transistor"),
    ("L1 N1 N2 1n", r"L1: an element this reader does not know"),
])
def test_a_garbled_element_is_named(tmp_path, line, message):
    path = _write(tmp_path, KPEX_PIECE.replace(".ENDS", f"{line}\n.ENDS"))
    with pytest.raises(BlstashError, match=message):
        pex2.read(path, CELL)


@pytest.mark.parametrize("text, value", [
    ("3e-07", 3e-7), ("0.64u", 0.64e-6), ("84.8f", 84.8e-15), ("2m", 2e-3), ("2meg", 2e6), ("17", 17.0),
    ("1.5pF", 1.5e-12), (".5n", 0.5e-9),
])
def test_spice_numbers(text, value):
    assert pex2.number(text, "here") == pytest.approx(value)


@pytest.mark.parametrize("node, name", [
    ("D.$0.Metal1", "D"), ("N1.P1.GatPoly", "N1"), ("n1__label10xt5", "N1"), ("n1_n1", "N1_N1"), ("\\$40", "\\$40"),
])
def test_a_node_belongs_to_its_net(node, name):
    assert pex2.net(node) == name


def test_the_figures_of_a_netlist_worked_by_hand(tmp_path):
    found = pex2.read(_write(tmp_path, KPEX_PIECE), CELL)
    assert len(found.devices) == 6 and len(found.resistors) == 2 and len(found.capacitors) == 3
    assert found.devices[1].w == 420 and found.devices[1].l == 130
    # 1 fF to VSS and 3 fF to N2; the 2 fF within N1 counts for no net
    assert found.capacitance("N1") == pytest.approx(4e-15)
    assert found.capacitance("N2") == pytest.approx(3e-15)
    assert found.capacitance("N8") == 0


SUPPLY = """\
.SUBCKT bl_rlat_r2_x1 D GATE Q VDDR VDDV VSS
X$1 N1 N2 VSS.$2.Metal1 VSS sg13_lv_nmos w=4.2e-07 l=1.3e-07
X$2 N3 N4 VSS.$1.Metal1 VSS sg13_lv_nmos w=4.2e-07 l=1.3e-07
R1 VSS VSS.$1.Metal1 10
R2 VSS.$1.Metal1 VSS.$2.Metal1 20
R3 VSS.$2.Metal1 VSS.$1.Metal1 20
R4 VDDR VDDR.$1.Metal1 5
.ENDS bl_rlat_r2_x1
"""


def test_the_resistance_of_a_supply_worked_by_hand(tmp_path):
    lines = SUPPLY.splitlines()
    for order in (lines, [lines[0], lines[2], lines[1], *lines[3:]]):
        found = pex2.read(_write(tmp_path, "\n".join(order) + "\n"), CELL)
        # 10 ohm, then two of 20 ohm in parallel
        assert found.supply_resistance("VSS") == pytest.approx(20.0)
    # VDDR has a resistor but no transistor
    assert found.supply_resistance("VDDR") is None


def test_a_terminal_the_resistors_do_not_reach_is_open(tmp_path):
    found = pex2.read(_write(tmp_path, SUPPLY.replace("R1 VSS VSS.$1.Metal1 10\n", "")), CELL)
    assert found.supply_resistance("VSS") == float("inf")
    found = pex2.read(_write(tmp_path, SUPPLY.replace("VSS.$2.Metal1 VSS sg13", "VSS VSS sg13")), CELL)
    assert found.supply_resistance("VSS") == pytest.approx(10.0)


def test_a_resistor_of_no_ohm_is_refused(tmp_path):
    found = pex2.read(_write(tmp_path, SUPPLY.replace("R1 VSS VSS.$1.Metal1 10", "R1 VSS VSS.$1.Metal1 0")), CELL)
    with pytest.raises(BlstashError, match=r"k\.spice: a resistor of 0 ohm between VSS and VSS\.\$1\.Metal1"):
        found.supply_resistance("VSS")


SCHEMATIC = """\
.subckt bl_rlat_r2_x1 D GATE Q VDDR VDDV VSS
XMN_Q Q QB VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMN_A N1_N1 N8 VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XMN_B N1 N6 N1_N1 VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
.ends
"""

LAYOUT = """\
.SUBCKT bl_rlat_r2_x1 D GATE Q VDDR VDDV VSS
X$1 VSS.P5.nSD QB Q.P0.nSD VSS sg13_lv_nmos w=3.7e-07 l=1.3e-07
X$2 Q.P1.nSD QB.P1.GatPoly VSS.P5.nSD VSS sg13_lv_nmos w=3.7e-07 l=1.3e-07
X$3 \\$9 N8 VSS VSS sg13_lv_nmos w=4.2e-07 l=1.3e-07
X$4 N1 N6.P0.GatPoly \\$9 VSS sg13_lv_nmos w=4.2e-07 l=1.3e-07
.ENDS bl_rlat_r2_x1
"""


def test_fingers_merge_into_the_schematic_transistor(tmp_path):
    schematic = pex2.read(_write(tmp_path, SCHEMATIC, "s.spice"), CELL)
    layout = pex2.read(_write(tmp_path, LAYOUT, "l.spice"), CELL)
    assert len(layout.devices) == 4 and len(pex2.merged(layout.devices)) == 3
    assert pex2.compare(schematic, layout) == [] and pex2.compare(layout, schematic) == []


def test_fingers_merge_in_either_order(tmp_path):
    lines = LAYOUT.splitlines()
    swapped = "\n".join([lines[0], lines[2], lines[1], *lines[3:]]) + "\n"
    schematic = pex2.read(_write(tmp_path, SCHEMATIC, "s.spice"), CELL)
    assert pex2.compare(schematic, pex2.read(_write(tmp_path, swapped, "l.spice"), CELL)) == []


@pytest.mark.parametrize("old, new, missing, extra", [
    ("X$3 \\$9 N8 VSS VSS sg13_lv_nmos w=4.2e-07", "X$3 \\$9 N8 VSS VSS sg13_lv_nmos w=4.21e-07",
     "W=420 nm L=130 nm gate N8", "W=421 nm L=130 nm gate N8"),
    ("X$4 N1 N6.P0.GatPoly", "X$4 N1 N7.P0.GatPoly", "gate N6", "gate N7"),
    ("X$2 Q.P1.nSD QB.P1.GatPoly VSS.P5.nSD VSS sg13_lv_nmos", "X$2 Q.P1.nSD QB.P1.GatPoly VSS.P5.nSD VSS sg13_lv_pmos",
     "sg13_lv_nmos W=740 nm", "sg13_lv_pmos W=370 nm"),
])
def test_a_different_transistor_is_reported_from_both_sides(tmp_path, old, new, missing, extra):
    assert old in LAYOUT
    schematic = pex2.read(_write(tmp_path, SCHEMATIC, "s.spice"), CELL)
    layout = pex2.read(_write(tmp_path, LAYOUT.replace(old, new), "l.spice"), CELL)
    for first, second in ((schematic, layout), (layout, schematic)):
        found = pex2.compare(first, second)
        assert any(missing in line and line.endswith(f"only in {schematic.path}") for line in found), found
        assert any(extra in line and line.endswith(f"only in {layout.path}") for line in found), found


def test_a_missing_transistor_is_reported(tmp_path):
    schematic = pex2.read(_write(tmp_path, SCHEMATIC, "s.spice"), CELL)
    layout = pex2.read(_write(tmp_path, LAYOUT.replace("X$3 \\$9 N8 VSS VSS sg13_lv_nmos w=4.2e-07 l=1.3e-07\n", ""),
                              "l.spice"), CELL)
    assert pex2.compare(schematic, layout) == [
        f"1 x sg13_lv_nmos W=420 nm L=130 nm gate N8 bulk VSS between * and VSS: only in {schematic.path}"]


def _tool(*args):
    return subprocess.run([sys.executable, str(ROOT / "tools" / "pex2.py"), *map(str, args)],
                          capture_output=True, text=True, cwd=ROOT)


def test_match_exits_on_a_difference(tmp_path):
    good = pex2.schematic_of(CELL, tmp_path / "good")
    done = _tool("match", CELL, good, "--work", tmp_path / "work")
    assert done.returncode == 0, done.stderr
    assert "matches the schematic" in done.stdout
    bad = _write(tmp_path, good.read_text().replace("w=1.12u", "w=1.1u"), "bad.spice")
    done = _tool("match", CELL, bad, "--work", tmp_path / "work")
    assert done.returncode == 1 and "differs from the schematic" in done.stdout
    assert "W=1100 nm" in done.stdout and "W=1120 nm" in done.stdout


def test_extract_names_a_missing_gds(tmp_path):
    done = _tool("extract", CELL, "--gds", tmp_path / "none.gds", "--out", tmp_path / "out")
    assert done.returncode == 2 and "none.gds: no such GDS" in done.stderr
    assert not (tmp_path / "out").exists()
