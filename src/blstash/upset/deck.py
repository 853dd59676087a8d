"""One strike as a plain ngspice deck: the latch written, held, then struck."""
from __future__ import annotations

from dataclasses import dataclass

from ..char.spice import Corner, model_lines
from .subject import Subject

# design choice: KLU for the sparse solve; on bl_rlat_r2_x1's RC netlist a strike run takes
# 28% less time than with ngspice's default solver, with waveforms equal to 5 pV. The
# characteriser keeps the default: with KLU, its operating points after `reset` met a
# singular matrix at a wire piece of the same netlist.
SOLVER = ".option klu"
TAU_R = 5e-12
TAU_F = 50e-12
# design choices: GATE is high until GATE_FALL (the write, with D at the stored value),
# the strike comes at STRIKE, and every node must be back within RAIL_TOL of its rail
# RECOVER after it, where the transient ends
GATE_FALL = 0.2e-9
EDGE = 20e-12
D_MOVE = 0.3e-9
STRIKE = 0.5e-9
RECOVER = 1.5e-9
STOP = STRIKE + RECOVER
# design choice: Q drives about two kit inputs
Q_LOAD = 5e-15
# Time steps. The simulator integrates the ideal strike source at its own time points, so
# a coarse step near the strike delivers the wrong charge (4% at 20 ps). A grid of
# breakpoints, FINE apart through the rise and COARSE apart through the tail, keeps it
# under 0.05%; elsewhere the step is at most TMAX.
FINE = (5e-12, 6)
COARSE = (20e-12, 15)
TMAX = 100e-12


@dataclass(frozen=True)
class Strike:
    nets: tuple[str, ...]
    charge: float                    # C, each net
    senses: tuple[int, ...]          # the value each net holds: 1 is discharged to ground
    tau_r: float = TAU_R
    tau_f: float = TAU_F

    def amplitude(self) -> float:
        # the double exponential I0 (exp(-t/tau_f) - exp(-t/tau_r)) carries I0 (tau_f - tau_r)
        return self.charge / (self.tau_f - self.tau_r)


def probe(net: str) -> str:
    return f"xdut.{net.lower()}"


def waves(subject: Subject, strike: Strike) -> list[str]:
    nets = sorted({*subject.nodes, *subject.controls, *strike.nets}, key=str.lower)
    return ([f"v({probe(n)})" for n in nets] + [f"v({subject.q.lower()})"]
            + [f"i(vs{k})" for k in range(len(strike.nets))])


def breakpoints(strike: Strike) -> list[float]:
    scale = strike.tau_r / TAU_R
    (fine, n_fine), (coarse, n_coarse) = FINE, COARSE
    points = [STRIKE + i * fine * scale for i in range(n_fine + 1)]
    return points + [points[-1] + i * coarse * scale for i in range(1, n_coarse + 1)]


def deck(subject: Subject, corner: Corner, strike: Strike, d: int, d_hold: int, title: str,
         header: list[str] | None = None) -> str:
    """d: the value written; d_hold: D from D_MOVE on. Writes w.txt."""
    power, ground = subject.power, subject.ground
    sources = {power: "{vdd}", ground: "0", **{p: "{vdd}" for p in subject.others}}
    lines = [f"* blstash upset: {title}", *(header if header is not None else model_lines(corner)), SOLVER,
             f".include {subject.netlist.resolve()}",
             f"Xdut {' '.join(subject.ports)} {subject.cell}"]
    lines += [f"V{p} {p} 0 {v}" for p, v in sources.items()]
    lines += [f"V{subject.gate} {subject.gate} 0 pwl(0 {{vdd}} {GATE_FALL:g} {{vdd}} {GATE_FALL + EDGE:g} 0)",
              f"V{subject.d} {subject.d} 0 pwl(0 {{{d}*vdd}} {D_MOVE:g} {{{d}*vdd}} "
              f"{D_MOVE + EDGE:g} {{{d_hold}*vdd}})",
              f"C{subject.q} {subject.q} 0 {Q_LOAD:g}"]
    held = [f"v({probe(n)})={{{'vdd' if subject.expected(n, d) else '0'}}}" for n in subject.nodes]
    lines.append(".ic " + " ".join(held))

    amp = strike.amplitude()
    for k, (net, sense) in enumerate(zip(strike.nets, strike.senses)):
        # Vs<k> measures the strike: its current is positive in both senses
        shape = f"exp(0 {amp:.6g} {STRIKE:g} {strike.tau_r:g} {STRIKE:g} {strike.tau_f:g})"
        if sense:
            lines += [f"I{k} {probe(net)} s{k} {shape}", f"Vs{k} s{k} {ground} 0"]
        else:
            lines += [f"I{k} {power} s{k} {shape}", f"Vs{k} s{k} {probe(net)} 0"]
    # breakpoints: a PWL corner is a point the simulator must step on
    grid = " ".join(f"{t:.6g} 0" for t in breakpoints(strike))
    lines += [f"Vgrid grid 0 pwl({grid})", "Rgrid grid 0 1k"]

    lines += [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
              f"tran {TMAX / 10:g} {STOP:g} 0 {TMAX:g}",
              f"wrdata w.txt {' '.join(waves(subject, strike))}", ".endc", ".end", ""]
    return "\n".join(lines)
