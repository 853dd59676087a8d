from __future__ import annotations

import re
import shutil
import subprocess
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
DECK = REPO / "benches" / "iso_and_float.sp"

# VDDR feeds 1 Mohm to VSS and 1 Mohm to A, so it draws 2 vdd / 1 Mohm at A = 0 and
# half that at A = vdd. VDDV's 1 Mohm must not count. Y is A halved, so its largest
# value needs the sweep's last point at vdd.
STAND_IN = """\
.subckt bl_iso_and_x1 A ISO Y VDDR VDDV VSS
rrail VDDR VSS 1meg
rinput VDDR A 1meg
rvirtual VDDV VSS 1meg
rupper A Y 1meg
rlower Y VSS 1meg
.ends
"""


# The same with the largest current at the sweep's end: VDDR feeds a source of 1 uA per
# volt of A, so it draws vdd x 1 uA there. Y is fixed at a third of VDDR.
RISING = """\
.subckt bl_iso_and_x1 A ISO Y VDDR VDDV VSS
gload VDDR VSS A VSS 1u
rinput A VSS 1meg
rvirtual VDDV VSS 1meg
rupper VDDR Y 2meg
rlower Y VSS 1meg
.ends
"""


def _figures(vdd: float, folder: Path, stand_in: str = STAND_IN) -> dict[str, float]:
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    title, *body = DECK.read_text().splitlines()
    deck = folder / "run.sp"
    deck.write_text("\n".join([title, f".param vdd={vdd}", stand_in, *body]) + "\n")
    run = subprocess.run([ngspice, "-b", str(deck)], cwd=folder, capture_output=True,
                         text=True, timeout=30)
    assert run.returncode == 0, run.stdout + run.stderr
    return {name: float(value) for name, value
            in re.findall(r"^(\w+) = (\S+)$", run.stdout, re.MULTILINE)}


@pytest.mark.parametrize("vdd", [1.2, 1.08])
def test_measure_on_resistors(vdd, tmp_path):
    figures = _figures(vdd, tmp_path)
    assert figures["vddr_na"] == pytest.approx(2 * vdd / 1e6 * 1e9, rel=1e-6)
    assert figures["y_max_mv"] == pytest.approx(vdd / 2 * 1e3, rel=1e-6)


@pytest.mark.parametrize("vdd", [1.2, 1.08])
def test_measure_takes_the_largest_current_at_the_sweep_end(vdd, tmp_path):
    figures = _figures(vdd, tmp_path, RISING)
    assert figures["vddr_na"] == pytest.approx(vdd * 1e3 + vdd / 3e6 * 1e9, rel=1e-6)
    assert figures["y_max_mv"] == pytest.approx(vdd / 3 * 1e3, rel=1e-6)

