from __future__ import annotations

from dataclasses import dataclass

from .. import balloon as bl
from ..netlist import Mos, Netlist

PORTS = ("D", "GATE", "Q", "VDDR", "VDDV", "VSS")


@dataclass(frozen=True)
class Sizes:
    """Device widths of a balloon latch, nm."""
    ce_n: int = 420
    ce_p: int = 640
    tg_n: int = 420
    tg_p: int = 420
    # each GATEB inverter drives one TG PMOS and one gated CE's NMOS
    inv_n: int = 300
    inv_p: int = 420
    # Q's buffer: a small first stage off the balloon node, then sg13g2_inv_1's devices
    buf1_n: int = 300
    buf1_p: int = 420
    buf2_n: int = 740
    buf2_p: int = 1120

    def total(self, recover: int) -> int:
        """Device width of the balloon, its TGs and their GATEB inverters (the buffer is
        the same at every size)."""
        b = bl.balloon(recover)
        ces = len(b.nodes) * 2 * (self.ce_n + self.ce_p) + len(b.gated) * (self.ce_n + self.ce_p)
        tgs = len(b.written) * (self.tg_n + self.tg_p + self.inv_n + self.inv_p)
        return ces + tgs


# the balloon sizing's choice: the least total width at which every 1- and 2-node set and
# the paper's lists recover at tt and ss, the TGs win their writes at ss, no node's critical
# charge is under sg13g2_dlhq_1's, and a floating D adds under 5 nA at ss
SIZES = Sizes()


def name(recover: int) -> str:
    return f"bl_rlat_r{recover}_x1"


def gateb(k: int) -> str:
    return f"GATEB{k}"


def controls(recover: int) -> tuple[str, ...]:
    """The control nets an upset can strike: each TG's own GATEB."""
    return tuple(gateb(k) for k in bl.balloon(recover).written)


def netlist(recover: int, sizes: Sizes = SIZES) -> Netlist:
    # D reaches only the TGs' source/drains and drives no gate, so a floating D opens no
    # path from VDDR to VSS
    b = bl.balloon(recover)
    devices = []
    for k in b.nodes:
        a, c = b.inputs[k]
        out = f"N{k}"
        pull_up = [f"N{a}", f"N{c}"]
        pull_down = [f"N{a}", f"N{c}"]
        if k in b.gated:
            # the clock pair sits at the rails, so the node's own diffusions are the data pair's
            pull_up.insert(0, "GATE")
            pull_down.insert(0, gateb(k))
        devices += _stack("p", out, "VDDR", pull_up, sizes.ce_p, f"CE{k}")
        devices += _stack("n", out, "VSS", pull_down, sizes.ce_n, f"CE{k}")
    for k in b.written:
        devices += [
            Mos(f"MN_INV{k}", "n", gateb(k), "GATE", "VSS", "VSS", sizes.inv_n),
            Mos(f"MP_INV{k}", "p", gateb(k), "GATE", "VDDR", "VDDR", sizes.inv_p),
            Mos(f"MN_TG{k}", "n", f"N{k}", "GATE", "D", "VSS", sizes.tg_n),
            Mos(f"MP_TG{k}", "p", f"N{k}", gateb(k), "D", "VDDR", sizes.tg_p),
        ]
    devices += [
        Mos("MN_QB", "n", "QB", f"N{b.q}", "VSS", "VSS", sizes.buf1_n),
        Mos("MP_QB", "p", "QB", f"N{b.q}", "VDDR", "VDDR", sizes.buf1_p),
        Mos("MN_Q", "n", "Q", "QB", "VSS", "VSS", sizes.buf2_n),
        Mos("MP_Q", "p", "Q", "QB", "VDDR", "VDDR", sizes.buf2_p),
    ]
    return Netlist(
        cell=name(recover), ports=PORTS, inputs=("D", "GATE"), outputs=("Q",),
        supplies=("VDDR", "VDDV", "VSS"), devices=tuple(devices),
        function={"Q": "D"}, power="VDDR",
    )


def _stack(kind: str, out: str, rail: str, gates: list[str], w: int, ce: str) -> list[Mos]:
    """Series devices from the rail (first gate) to the output (last gate)."""
    side = "P" if kind == "p" else "N"
    nets = [rail] + [f"{out}_{side}{i}" for i in range(1, len(gates))] + [out]
    return [Mos(f"M{side}_{ce}_{i}", kind, nets[i + 1], g, nets[i], rail, w)
            for i, g in enumerate(gates)]
