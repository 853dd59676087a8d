from __future__ import annotations

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
DECK = REPO / "benches" / "hdrsw_x2.sp"

R_ON = 100.0
G_OFF = 1e-9
C_ACK = 0.5e-12
# the deck's own load on VDDV
LOAD_F = 10e-12
LEAK_OHM = 100e3

# The switch conducts 1/R_ON while SLEEP is below vdd/2 and G_OFF otherwise. gate is SLEEP
# sharpened to a sub-picosecond edge about the same crossing, and SLEEP_ACK follows gate
# through C_ACK and the rise or fall resistance. The slower edge must settle within the
# 20 ns between SLEEP's edges, so that each edge starts from a rail.
STAND_IN = """\
.subckt bl_hdrsw_x2 SLEEP SLEEP_ACK VDDR VDDV VSS
bswitch VDDR VDDV i = (V(SLEEP) < {{vdd/2}} ? {on:g} : {off:g}) * (V(VDDR) - V(VDDV))
bgate gate VSS v = {{vdd/2}} * (1 + tanh(1000 * (V(SLEEP) - {{vdd/2}})))
blag VSS lag i = (V(gate) - V(lag)) / (V(gate) > V(lag) ? {rise:g} : {fall:g})
clag lag VSS {capacitance:g}
back SLEEP_ACK VSS v = V(lag)
.ends
"""

# SLEEP_ACK is SLEEP sharpened, and gate lags it by 1 kohm into C_ACK
LEADING = """\
.subckt bl_hdrsw_x2 SLEEP SLEEP_ACK VDDR VDDV VSS
bswitch VDDR VDDV i = (V(SLEEP) < {{vdd/2}} ? {on:g} : {off:g}) * (V(VDDR) - V(VDDV))
bsharp sharp VSS v = {{vdd/2}} * (1 + tanh(1000 * (V(SLEEP) - {{vdd/2}})))
blag VSS gate i = (V(sharp) - V(gate)) / 1k
clag gate VSS {capacitance:g}
back SLEEP_ACK VSS v = V(sharp)
.ends
"""


def _stand_in(text: str = STAND_IN, on: float = 1 / R_ON, rise: float = 1e3, fall: float = 3e3) -> str:
    return text.format(on=on, off=G_OFF, rise=rise, fall=fall, capacitance=C_ACK)


def _run(vdd: float, folder: Path, stand_in: str) -> subprocess.CompletedProcess:
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    title, *body = DECK.read_text().splitlines()
    deck = folder / "run.sp"
    deck.write_text("\n".join([title, f".param vdd={vdd}", stand_in, *body]) + "\n")
    return subprocess.run([ngspice, "-b", str(deck)], cwd=folder, capture_output=True, text=True,
                          env={**os.environ, "OMP_NUM_THREADS": "1"}, timeout=60)


def _figures(vdd: float, folder: Path, stand_in: str) -> dict[str, float]:
    run = _run(vdd, folder, stand_in)
    assert run.returncode == 0, run.stdout + run.stderr
    return {name: float(value) for name, value
            in re.findall(r"^(\w+) = (\S+)$", run.stdout, re.MULTILINE)}


def _delay_ps(ohm: float) -> float:
    return ohm * C_ACK * math.log(2) * 1e12


@pytest.mark.parametrize("vdd", [1.2, 1.08])
def test_on_resistance_and_off_current(vdd, tmp_path):
    figures = _figures(vdd, tmp_path, _stand_in())
    assert figures["ron_ohm"] == pytest.approx(R_ON, rel=1e-6)
    assert figures["ioff_na"] == pytest.approx(vdd * G_OFF * 1e9, rel=1e-6)


@pytest.mark.parametrize("vdd", [1.2, 1.08])
@pytest.mark.parametrize("rise, fall", [(1e3, 3e3), (3e3, 1e3)])
def test_ack_after_gate_is_the_faster_edge(vdd, rise, fall, tmp_path):
    figures = _figures(vdd, tmp_path, _stand_in(rise=rise, fall=fall))
    assert figures["ack_after_gate_ps"] == pytest.approx(_delay_ps(min(rise, fall)), rel=1e-4)
    assert figures["sleep_ack_rise_ps"] == pytest.approx(_delay_ps(rise), rel=1e-4)
    assert figures["sleep_ack_fall_ps"] == pytest.approx(_delay_ps(fall), rel=1e-4)


@pytest.mark.parametrize("vdd", [1.2, 1.08])
def test_ack_ahead_of_the_gate_is_negative(vdd, tmp_path):
    figures = _figures(vdd, tmp_path, _stand_in(LEADING))
    assert figures["ack_after_gate_ps"] == pytest.approx(-_delay_ps(1e3), rel=1e-4)


@pytest.mark.parametrize("vdd", [1.2, 1.08])
def test_wake_into_the_load(vdd, tmp_path):
    start = vdd * G_OFF / (G_OFF + 1 / LEAK_OHM)
    final = vdd * LEAK_OHM / (LEAK_OHM + R_ON)
    tau = R_ON * LEAK_OHM / (R_ON + LEAK_OHM) * LOAD_F
    wake = tau * math.log((final - start) / (final - 0.95 * vdd))
    figures = _figures(vdd, tmp_path, _stand_in())
    assert figures["wake_ns"] == pytest.approx(wake * 1e9, rel=1e-4)
    # the first time point after the switch closes has already charged the load a little
    assert figures["wake_peak_ma"] == pytest.approx((vdd - start) / R_ON * 1e3, rel=5e-3)


@pytest.mark.parametrize("vdd", [1.2, 1.08])
def test_switch_never_on_fails_the_wake(vdd, tmp_path):
    run = _run(vdd, tmp_path, _stand_in(on=G_OFF))
    assert not re.search(r"^wake_ns\s*=", run.stdout, re.MULTILINE)
    assert run.returncode != 0 or re.search(r"error.*\bwake\b", run.stdout + run.stderr, re.IGNORECASE)
