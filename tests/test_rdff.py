"""bl_rdff_r4_x1's netlist description: the balloon shared with the latch, the domains, the
save and restore paths, and the cell's state in the library (a schematic, no layout)."""
from __future__ import annotations

import re
from pathlib import Path

import pytest

import blstash
from blstash import api, balloon as bl, cli, library, schematic
from blstash.cells import rdff, rlat
from blstash.errors import BlstashError

REPO = Path(__file__).resolve().parents[1]
NL = rdff.netlist()
B = bl.balloon(4)


def drivers(net: str):
    return [m for m in NL.devices if net in (m.d, m.s)]


# the TGs between the domains, off while VDDV is down (SAVE = RESTORE = 0)
BRIDGES = {f"M{s}_TG{k}" for k in B.written for s in "NP"} | {"MN_RESTORE", "MP_RESTORE"}


def vddr_driven() -> set[str]:
    """Nets that VDDR can pull up: those reached from VDDR through the sources and drains of
    VDDR-bodied PMOS, the bridging TGs left out."""
    nets, todo = {"VDDR"}, ["VDDR"]
    while todo:
        net = todo.pop()
        for m in NL.devices:
            if m.kind == "p" and m.b == "VDDR" and m.name not in BRIDGES and net in (m.d, m.s):
                for other in {m.d, m.s} - nets:
                    nets.add(other)
                    todo.append(other)
    return nets


def test_ports_are_the_flops():
    assert NL.ports == ("D", "CLK", "SAVE", "RESTORE", "Q", "VDDR", "VDDV", "VSS")
    text = (REPO / "spice" / f"{rdff.NAME}.spice").read_text()
    assert re.search(r"^\.subckt bl_rdff_r4_x1 D CLK SAVE RESTORE Q VDDR VDDV VSS$", text, re.MULTILINE)


def test_committed_schematic_is_the_writers():
    assert (REPO / "spice" / f"{rdff.NAME}.spice").read_text() == schematic.spice(NL)


def test_balloon_is_the_latches_with_save_in_gates_place():
    ours = [m for m in NL.devices if m.name.startswith(("MN_CE", "MP_CE", "MN_INV", "MP_INV", "MN_TG", "MP_TG"))]
    swap = {"GATE": "SAVE", "D": "W", **{rlat.gateb(k): rdff.saveb(k) for k in B.written}}
    theirs = [type(m)(m.name, m.kind, *(swap.get(n, n) for n in (m.d, m.g, m.s, m.b)), m.w)
              for m in rlat.balloon_devices(4)]
    assert ours == theirs
    assert len(ours) == 24 * 4 + len(B.gated) * 2 + len(B.written) * 4


def test_each_write_tg_has_its_own_saveb_inverter():
    for k in B.written:
        net = rdff.saveb(k)
        gated = [m.name for m in NL.devices if m.g == net]
        assert sorted(gated) == sorted([f"MP_TG{k}"] + ([f"MN_CE{k}_0"] if k in B.gated else [])), net
        assert sorted(m.name for m in drivers(net)) == [f"MN_INV{k}", f"MP_INV{k}"]


def test_w_reaches_only_the_write_tgs_and_its_driver():
    assert not [m.name for m in NL.devices if m.g == "W"]
    on_w = sorted(m.name for m in drivers("W"))
    assert on_w == sorted(["MN_W", "MP_W"] + [f"M{s}_TG{k}" for k in B.written for s in "NP"])


def test_read_node_is_the_oracles_and_feeds_the_c_element():
    from blstash.oracle import read
    assert rdff.READ == read.choose(read.counts(B))
    gates = sorted(m.g for m in NL.devices if m.name.startswith(("MN_READ", "MP_READ")))
    assert gates == sorted([f"N{B.q}", f"N{rdff.READ}"] * 2)


@pytest.mark.parametrize("read", [B.q, 2, 25])
def test_read_node_that_does_not_store_d_is_refused(read):
    with pytest.raises(ValueError, match=f"N{read} is no node that stores D"):
        rdff.netlist(read=read)


def test_restore_path():
    tg = {m.name: m for m in NL.devices if m.name in ("MN_RESTORE", "MP_RESTORE")}
    assert {(m.d, m.g, m.s, m.b) for m in tg.values()} == {("SA", "RESTORE", "BQ", "VSS"),
                                                           ("SA", "RESTOREB", "BQ", "VDDR")}
    # RESTOREB's inverter is the TG's own, on VDDR
    assert sorted(m.name for m in NL.devices if m.g == "RESTOREB") == ["MP_RESTORE"]
    assert {m.b for m in drivers("RESTOREB")} == {"VSS", "VDDR"}
    # the slave's feedback has a series pair that RESTORE turns off
    feedback = [m for m in NL.devices if m.name.startswith(("MP_SFB", "MN_SFB"))]
    assert {m.g for m in feedback if m.kind == "p"} == {"SB", "RESTORE", "CK"}
    assert {m.g for m in feedback if m.kind == "n"} == {"SB", "RV", "CKB"}
    assert {m.g for m in NL.devices if m.name in ("MN_RV", "MP_RV")} == {"RESTORE"}


def test_domains():
    vddr = vddr_driven()
    inner_n = {n for m in NL.devices for n in (m.d, m.s)
               if n not in NL.ports and all(o.kind == "n" for o in drivers(n))}
    assert {f"N{k}" for k in B.nodes} | {"RD", "BQ", "RESTOREB"} | set(rdff.controls()) <= vddr
    assert not vddr & {"W", "SA", "VDDV", "WB", "SB", "Q"}
    for m in NL.devices:
        on = {m.d, m.s}
        if m.b == "VDDV":
            # no VDDV PMOS has a source or drain on a net that VDDR drives
            assert not on & vddr, m
        elif m.kind == "n" and on & vddr and m.name not in BRIDGES:
            # an NMOS on a VDDR net is in the island's stacks, between VSS, VDDR's nets and
            # the inner nets of NMOS stacks
            assert on <= vddr | {"VSS"} | inner_n, m
    # VDDV's devices take SAVE and RESTORE only on gates, and no device has them on a diffusion
    assert not [m for m in NL.devices if {m.d, m.s} & {"SAVE", "RESTORE"}]
    # the bridges: the write TGs between W and the balloon, the restore TG between BQ and SA
    for m in NL.devices:
        if m.name in BRIDGES:
            assert {m.d, m.s} & {"W", "SA"} and {m.d, m.s} & vddr, m
            assert m.b == ("VDDR" if m.kind == "p" else "VSS"), m


def test_flop_on_vddv():
    vddv = [m for m in NL.devices if m.b == "VDDV"]
    assert {m.s for m in vddv if m.s.startswith("VDD")} == {"VDDV"}
    assert {m.name[3:] for m in vddv} >= {"CKB", "CK", "MB", "SB", "Q", "WB", "W", "RV"}
    assert [m.d for m in NL.devices if m.name in ("MN_Q", "MP_Q")] == ["Q", "Q"]


def test_library_has_its_schematic_and_no_layout(tmp_path, capsys):
    assert rdff.NAME not in library.CELLS and rdff.NAME in library.CIRCUITS
    assert cli.main(["build", rdff.NAME, "--out", str(tmp_path)]) == 2
    err = capsys.readouterr().err
    assert "not drawn yet" in err and f"brief:cell:{rdff.NAME}" in err
    assert not (tmp_path / "gds").exists()
    assert cli.main(["build", "--all", "--out", str(tmp_path)]) == 0
    assert (tmp_path / "spice" / f"{rdff.NAME}.spice").read_text() == schematic.spice(NL)
    assert not (tmp_path / "gds" / f"{rdff.NAME}.gds").exists()


def test_api_raises_not_built_naming_the_pending_row():
    with pytest.raises(api.NotBuilt, match=f"brief:cell:{rdff.NAME}") as e:
        blstash.retention_flop()
    assert isinstance(e.value, BlstashError)
