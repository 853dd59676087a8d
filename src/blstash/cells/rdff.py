"""bl_rdff_r4_x1: a rising-edge master-slave flop on VDDV with the 24-CE balloon of
bl_rlat_r4_x1 on VDDR, SAVE in the place of GATE. The netlist description only: the cell is
not drawn yet, so the library writes its schematic and no other view."""
from __future__ import annotations

from dataclasses import dataclass

from .. import balloon as bl
from ..netlist import Mos, Netlist
from . import rlat

NAME = "bl_rdff_r4_x1"
RECOVER = 4
PORTS = ("D", "CLK", "SAVE", "RESTORE", "Q", "VDDR", "VDDV", "VSS")

# the node read with N9 on restore: the oracle's choice (`blstash oracle bl_rdff_r4_x1`)
READ = 3


@dataclass(frozen=True)
class Sizes:
    """Device widths of the flop's own devices, nm; the balloon's are rlat.SIZES."""
    # the flop on VDDV: clock inverters, tri-state inverters, the storage inverters
    logic_n: int = 420
    logic_p: int = 640
    # Q's buffer: sg13g2_inv_1's devices
    q_n: int = 740
    q_p: int = 1120
    # the save path: a small first stage off the slave, then the driver of W into five TGs
    w1_n: int = 420
    w1_p: int = 640
    w2_n: int = 1480
    w2_p: int = 2240
    # the restore path on VDDR: the read C-element, BQ's inverter and the restore TG
    read_n: int = 420
    read_p: int = 640
    bq_n: int = 740
    bq_p: int = 1120
    restore_n: int = 740
    restore_p: int = 740
    # each SAVEB, RESTOREB and the slave's RESTORE inverter
    inv_n: int = 300
    inv_p: int = 420


# the sizing's choice ("The retention flop", section "Sizes"): W's driver is the least of the
# three tried whose least SAVE pulse at ss is within 0.6 of the stated 1 ns; the restore TG's
# NMOS is as wide as BQ's inverter's, so that the inverter sets the restore's pace
SIZES = Sizes()


def saveb(k: int) -> str:
    return f"SAVEB{k}"


def controls() -> tuple[str, ...]:
    """The control nets an upset can strike: each write TG's own SAVEB."""
    return tuple(saveb(k) for k in bl.balloon(RECOVER).written)


def _inv(name: str, out: str, inp: str, rail: str, n: int, p: int) -> list[Mos]:
    return [Mos(f"MN_{name}", "n", out, inp, "VSS", "VSS", n),
            Mos(f"MP_{name}", "p", out, inp, rail, rail, p)]


def _stack(name: str, out: str, rail: str, up: list[str], down: list[str], n: int, p: int) -> list[Mos]:
    """A CMOS stage: PMOS in series from rail to out with gates `up` (rail first), NMOS in
    series from VSS to out with gates `down` (VSS first)."""
    devices = []
    for kind, gates, supply, w in (("p", up, rail, p), ("n", down, "VSS", n)):
        side = kind.upper()
        nets = [supply] + [f"{name}_{side}{i}" for i in range(1, len(gates))] + [out]
        devices += [Mos(f"M{side}_{name}_{i}", kind, nets[i + 1], g, nets[i], supply, w)
                    for i, g in enumerate(gates)]
    return devices


def netlist(sizes: Sizes = SIZES, read: int = READ) -> Netlist:
    b = bl.balloon(RECOVER)
    if read == b.q or not b.follows_d.get(read):
        raise ValueError(f"{NAME}: N{read} is no node that stores D beside N{b.q}")
    ln, lp = sizes.logic_n, sizes.logic_p
    v = "VDDV"
    # The flop on VDDV. CKB and CK are CLK's inverter pair; the master follows D while
    # CLK = 0 and the slave follows the master while CLK = 1. MA and SA hold !D and D.
    flop = (
        _inv("CKB", "CKB", "CLK", v, ln, lp)
        + _inv("CK", "CK", "CKB", v, ln, lp)
        + _stack("MIN", "MA", v, ["D", "CK"], ["D", "CKB"], ln, lp)
        + _inv("MB", "MB", "MA", v, ln, lp)
        + _stack("MFB", "MA", v, ["MB", "CKB"], ["MB", "CK"], ln, lp)
        + _stack("SIN", "SA", v, ["MA", "CKB"], ["MA", "CK"], ln, lp)
        + _inv("SB", "SB", "SA", v, ln, lp)
        # the slave's feedback: a series pair that RESTORE turns off, so that the restore
        # TG does not fight it
        + _stack("SFB", "SA", v, ["SB", "RESTORE", "CK"], ["SB", "RV", "CKB"], ln, lp)
        + _inv("RV", "RV", "RESTORE", v, sizes.inv_n, sizes.inv_p)
        + _inv("Q", "Q", "SB", v, sizes.q_n, sizes.q_p)
        # the save path: W reaches only the write TGs' sources and drains
        + _inv("WB", "WB", "SA", v, sizes.w1_n, sizes.w1_p)
        + _inv("W", "W", "WB", v, sizes.w2_n, sizes.w2_p)
    )
    # The balloon on VDDR with its write TGs from W, and the restore path: N9 and the read
    # node through a C-element, BQ's inverter, and the restore TG into the slave's SA
    r = "VDDR"
    island = (
        rlat.balloon_devices(RECOVER, gate="SAVE", inverted=saveb, d="W")
        + _stack("READ", "RD", r, [f"N{b.q}", f"N{read}"], [f"N{b.q}", f"N{read}"], sizes.read_n, sizes.read_p)
        + _inv("BQ", "BQ", "RD", r, sizes.bq_n, sizes.bq_p)
        + _inv("RESTOREB", "RESTOREB", "RESTORE", r, sizes.inv_n, sizes.inv_p)
        + [Mos("MN_RESTORE", "n", "SA", "RESTORE", "BQ", "VSS", sizes.restore_n),
           Mos("MP_RESTORE", "p", "SA", "RESTOREB", "BQ", r, sizes.restore_p)]
    )
    return Netlist(
        cell=NAME, ports=PORTS, inputs=("D", "CLK", "SAVE", "RESTORE"), outputs=("Q",),
        supplies=("VDDR", "VDDV", "VSS"), devices=tuple(flop + island),
        function={}, power="VDDV",
    )

