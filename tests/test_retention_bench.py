from __future__ import annotations

import importlib.util
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from blstash import balloon as bl
from blstash import schematic
from blstash.cells import rdff
from blstash.errors import BlstashError

import retention_run as rr

REPO = rr.REPO
BENCHES = REPO / "signoff" / "blstash.toml"
SWAP = REPO / "tests" / "faults" / "save_restore_swap.patch"
NOT_KEPT = "retention: a flop did not keep its value"
NO_SEARCH = "retention: no search of the least pulses"
# the searches' bracket, 0 to 1 ns in 8 halvings
STEP_PS = 1000 / 2 ** 8


# parsing the printed figures

LOG = "\n".join(f"{name} = 1.500000e+00" for name in (*rr.FIGURES, "restore_to_q_ps")) + "\n"


def test_figures_parse():
    assert rr.figures(LOG, "run.out", rr.FIGURES) == dict.fromkeys((*rr.FIGURES, "restore_to_q_ps"), 1.5)


def test_restore_to_q_absent_is_no_error():
    log = LOG.replace("restore_to_q_ps = 1.500000e+00\n", "")
    assert rr.figures(log, "run.out", rr.FIGURES) == dict.fromkeys(rr.FIGURES, 1.5)


@pytest.mark.parametrize("name", rr.FIGURES)
def test_a_missing_figure_is_an_error(name):
    log = LOG.replace(f"{name} = 1.500000e+00\n", "")
    with pytest.raises(BlstashError, match=rf"run.out: {name} printed 0 times"):
        rr.figures(log, "run.out", rr.FIGURES)


@pytest.mark.parametrize("value", ["nan", "3.8e+02 ps", ""])
@pytest.mark.parametrize("name", (*rr.FIGURES, "restore_to_q_ps"))
def test_a_garbled_figure_is_an_error(name, value):
    log = LOG.replace(f"{name} = 1.500000e+00", f"{name} = {value}")
    with pytest.raises(BlstashError, match=rf"run.out: {name} = '{re.escape(value)}' is not a number"):
        rr.figures(log, "run.out", rr.FIGURES)


@pytest.mark.parametrize("name", (*rr.FIGURES, "restore_to_q_ps"))
def test_a_figure_printed_twice_is_an_error(name):
    with pytest.raises(BlstashError, match=rf"run.out: {name} printed 2 times"):
        rr.figures(LOG + f"{name} = 2.0\n", "run.out", rr.FIGURES)


def test_a_deck_without_its_cut_is_an_error():
    body = rr.DECK.read_text().replace(rr.STEADY, "* the steady state")
    with pytest.raises(BlstashError, match="0 lines start"):
        rr.sequence_only(body)


# the deck's wiring

def test_signoff_runs_the_deck_and_locks_its_figure():
    benches = {b["name"]: b for b in tomllib.loads(BENCHES.read_text())["bench"]}
    assert benches["retention"]["deck"] == "benches/retention.sp"
    rows = {r["name"]: r for r in tomllib.loads(rr.LIMITS.read_text())["spec"]}
    assert rows["retention_kept"]["figure"] == "retention.kept_states"
    assert rows["retention_kept"]["min"] == 2
    # every row on this deck reads a figure it prints
    read = {r["figure"].split(".", 1)[1] for r in rows.values() if r["figure"].startswith("retention.")}
    assert read <= {*rr.FIGURES, "restore_to_q_ps"}


def test_the_nodesets_are_the_balloons_stored_states():
    text = rr.DECK.read_text().replace("\n+", " ")
    nodesets = " ".join(line for line in text.splitlines() if line.startswith(".nodeset "))
    level = {"0": 0, "{vdd}": 1}
    balloons = {(int(v), int(k)): level[x] for v, k, x in re.findall(r"v\(xff(\d)\.n(\d+)\)=(\S+)", nodesets)}
    b = bl.balloon(rdff.RECOVER)
    assert balloons == {(v, k): x for v in (0, 1) for k, x in b.stored(v).items()}
    # BQ, which stores D, at V; nothing of the VDDV domain, which is down in the sleep's
    # operating points
    others = {(int(v), net): level[x] for v, net, x in re.findall(r"v\(xff(\d)\.([a-z]+)\)=(\S+)", nodesets)}
    assert others == {(0, "bq"): 0, (1, "bq"): 1}
    # the reads take the odd nodes at the held value
    odd = " ".join(str(k) for k, follows in sorted(b.follows_d.items()) if follows)
    even = " ".join(str(k) for k, follows in sorted(b.follows_d.items()) if not follows)
    assert f"set odd = ( {odd} )" in text and f"set even = ( {even} )" in text


# the schematic and its faults on the sequence alone at tt

@pytest.fixture(scope="module")
def tt():
    return rr.corner("tt")


def swapped_netlist(copy: Path, monkeypatch):
    """rdff.py and its generated schematic copied under `copy`, the swap patch applied there,
    and the patched module's netlist."""
    cells = copy / "src" / "blstash" / "cells"
    cells.mkdir(parents=True)
    (cells / "rdff.py").write_text((REPO / "src" / "blstash" / "cells" / "rdff.py").read_text())
    (copy / "spice").mkdir()
    (copy / "spice" / f"{rdff.NAME}.spice").write_text(schematic.spice(rdff.netlist()))
    done = subprocess.run(["patch", "-p1", "-i", str(SWAP)], cwd=copy, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    assert not list(copy.rglob("*.rej")) and not list(copy.rglob("*.orig"))

    # the copy imports as a sibling of rdff, so that its relative imports resolve
    name = "blstash.cells.rdff_swapped"
    spec = importlib.util.spec_from_file_location(name, cells / "rdff.py")
    module = importlib.util.module_from_spec(spec)
    monkeypatch.setitem(sys.modules, name, module)
    spec.loader.exec_module(module)
    netlist = module.netlist()
    assert (copy / "spice" / f"{rdff.NAME}.spice").read_text() == schematic.spice(netlist)
    return netlist


def test_the_swap_patch_is_marked_and_swaps_the_pins(tmp_path, monkeypatch):
    assert SWAP.read_text().startswith("Deliberate test bug")
    ports = list(rdff.PORTS)
    save, restore = ports.index("SAVE"), ports.index("RESTORE")
    ports[save], ports[restore] = ports[restore], ports[save]
    assert swapped_netlist(tmp_path, monkeypatch).ports == tuple(ports)


def test_the_swap_fault_loses_a_value(tt, retention_tt, tmp_path, monkeypatch):
    netlist = swapped_netlist(tmp_path / "copy", monkeypatch)
    flop = rr.flop_schematic(tmp_path / "cell", netlist)
    log, found = rr.run(tmp_path / "run", rr.sequence_only(rr.deck(tt, flop)))
    assert found["kept_states"] < 2 and NOT_KEPT in log
    assert "restore_to_q_ps" not in found
    assert retention_tt[1]["kept_states"] == 2


def test_restore_held_low_loses_both_values(tt, retention_tt, tmp_path):
    body, cuts = re.subn(r"^vrestore restore 0 pwl\([^)]*\)$", "vrestore restore 0 0", rr.DECK.read_text(),
                         flags=re.MULTILINE)
    assert cuts == 1
    flop = rr.flop_schematic(tmp_path / "cell")
    log, found = rr.run(tmp_path / "run", rr.deck(tt, flop, body), rr.SEQUENCE + rr.SLEEP)
    assert found["kept_states"] < 2 and NOT_KEPT in log
    assert "restore_to_q_ps" not in found
    assert NO_SEARCH in log and "save_least_ps" not in log and "restore_least_ps" not in log
    assert retention_tt[1]["kept_states"] == 2


# The searches on a stand-in flop. Master, slave and balloon are each one node held by its
# own buffer through 10 kohm and written through 100 ohm; the other balloon nodes, BQ, SB and
# Q copy them. Each pulse charges its own node at 1 V a ns of the pulse, weighted by the pulse's
# level, so the node reaches the pulse's width at the pulse's end and holds it until a
# low-pass of the pulse has fallen to 1% of VDD. The balloon takes the slave while the SAVE
# node is above save_ns, and the slave takes the balloon while the RESTORE node is above
# restore_ns.
STAND_IN = """\
.subckt bl_rdff_r4_x1 D CLK SAVE RESTORE Q VDDR VDDV VSS
bmhold mh VSS v = V(VDDV) / (1 + exp(-40 * (V(m) / {{vdd}} - 0.5)))
rmhold mh m 10k
cm m VSS 1f
bsahold sah VSS v = V(VDDV) / (1 + exp(-40 * (V(sa) / {{vdd}} - 0.5)))
rsahold sah sa 10k
csa sa VSS 1f
bn1hold n1h VSS v = V(VDDR) / (1 + exp(-40 * (V(n1) / {{vdd}} - 0.5)))
rn1hold n1h n1 10k
cn1 n1 VSS 1f
bmwrite VSS m i = (V(CLK) < {{vdd}} / 2 ? 1 : 0) * (V(D) - V(m)) / 100
bsawrite VSS sa i = (V(CLK) > {{vdd}} / 2 ? 1 : 0) * (V(m) - V(sa)) / 100
bsarestore VSS sa i = (V(held_restore) > {restore_ns} ? 1 : 0) * (V(n1) - V(sa)) / 100
bn1write VSS n1 i = (V(held_save) > {save_ns} ? 1 : 0) * (V(sa) - V(n1)) / 100
{copies}
bsb sb VSS v = V(VDDV) - V(sa)
bq Q VSS v = V(sa)
bbq bq VSS v = V(n1)
{pulses}.ends
"""

PULSE = """\
rslow_{name} {pin} slow_{name} 1k
cslow_{name} slow_{name} VSS 0.5p
cheld_{name} held_{name} VSS 1p
bcharge_{name} VSS held_{name} i = 1m * V({pin}) / {{vdd}}
breset_{name} held_{name} VSS i = (V({pin}) < 0.01 * {{vdd}} && V(slow_{name}) < 0.01 * {{vdd}} ? 1 : 0)
+ * V(held_{name}) / 10
"""


def stand_in(save_ns: float, restore_ns: float) -> str:
    copies = [f"bn{k} n{k} VSS v = {'V(n1)' if k % 2 else 'V(VDDR) - V(n1)'}" for k in range(2, 25)]
    pulses = "".join(PULSE.format(name=name.lower(), pin=name) for name in ("SAVE", "RESTORE"))
    return STAND_IN.format(copies="\n".join(copies), pulses=pulses, save_ns=save_ns, restore_ns=restore_ns)


# Each least pulse just past a step of the bisection and just under one, both ways round, and
# both under two edges. The margin is 0.3 ps, a thirteenth of a step.
MARGIN_PS = 0.3
LEAST = {
    "save_past_restore_under": ((97, MARGIN_PS), (24, -MARGIN_PS)),
    "save_under_restore_past": ((97, -MARGIN_PS), (24, MARGIN_PS)),
    # pulses shorter than two 50 ps edges, which the deck draws with steeper edges
    "both_under_two_edges": ((2, MARGIN_PS), (2, -MARGIN_PS)),
}


@pytest.mark.parametrize("case", LEAST)
def test_the_searches_step_to_the_next_boundary(case, tt, tmp_path):
    (save_step, save_margin), (restore_step, restore_margin) = LEAST[case]
    save_ps = save_step * STEP_PS + save_margin
    restore_ps = restore_step * STEP_PS + restore_margin
    flop = tmp_path / f"{rdff.NAME}.spice"
    flop.write_text(stand_in(save_ps / 1000, restore_ps / 1000))
    log, found = rr.run(tmp_path / "run", rr.deck(tt, flop), rr.FIGURES)
    assert found["kept_states"] == 2 and NOT_KEPT not in log
    assert found["save_least_ps"] == pytest.approx((save_step + (save_margin > 0)) * STEP_PS, abs=1e-3)
    assert found["restore_least_ps"] == pytest.approx((restore_step + (restore_margin > 0)) * STEP_PS, abs=1e-3)
    # Q moves once the RESTORE node passes restore_ns, a quarter of the 50 ps edge after
    # RESTORE's half-way point, where that comes after the half-way point
    if restore_ps > 25:
        assert restore_ps - 12.5 < found["restore_to_q_ps"] < restore_ps - 12.5 + 2


# the whole deck on the schematic at tt

def test_the_whole_deck_keeps_both_values_and_searches(retention_tt):
    log, found = retention_tt
    assert found["kept_states"] == 2 and NOT_KEPT not in log and NO_SEARCH not in log
    assert "restore_to_q_ps" in found


def test_the_whole_decks_figures_are_plausible(tt, retention_tt):
    _, found = retention_tt
    assert 95 < found["vddv_woken_pct"] <= 100.5
    assert 20 < found["restore_to_q_ps"] < 1000
    assert 0 < found["sleep_vddr_na"] < 100
    assert 0 <= found["vddv_floor_mv"] < 100
    assert found["vddv_floor_mv"] < 0.1 * tt.vdd * 1000
    for name in rr.SEARCHES:
        assert 0 < found[name] < 1000, name
        assert found[name] == pytest.approx(round(found[name] / STEP_PS) * STEP_PS, abs=1e-3), name


def test_the_cut_drops_the_steady_state_and_the_searches():
    cut = rr.sequence_only(rr.DECK.read_text())
    assert "tran 100p 108n" in cut and "\nop\n" not in cut and "while" not in cut
    assert cut.endswith(".endc\n.end\n")
