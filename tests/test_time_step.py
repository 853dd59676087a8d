from __future__ import annotations

from pathlib import Path

import pytest

from blstash.char import engine, spice
from blstash.char.measure import Thresholds

REPO = Path(__file__).resolve().parents[1]

INVERTER = """* an inverter with the output stage widths of sg13g2_and2_1
.subckt inv A Y VDD VSS
XMN Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMP Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends
"""


def _edges(tmp_path: Path, name: str):
    netlist = tmp_path / "inv.spice"
    netlist.write_text(INVERTER)
    subject = engine.Subject("inv", netlist, ("A",), ("Y",), {"Y": "!A"}, ("VSS",), ("VDD",)).with_ports()
    corner = spice.pick(["tt"], REPO / "signoff/blstash.limits.toml")[0]
    # a slow input into the lightest load: the output switches far faster than the ramp
    points = [(0, 0, 1.263e-9, 1e-15)]
    (found,) = engine.sweep_settled(subject, corner, tmp_path / name, "A", {}, {"Y": -1}, "Y", points, Thresholds())
    return found.rise["Y"][1], found.fall["Y"][1]


def test_light_load_slew_holds_against_a_finer_step(tmp_path, monkeypatch):
    coarse = _edges(tmp_path, "coarse")
    monkeypatch.setattr(engine, "LEAST_STEP", engine.LEAST_STEP / 10)
    monkeypatch.setattr(engine, "STEPS_PER_EDGE", engine.STEPS_PER_EDGE * 10)
    fine = _edges(tmp_path, "fine")
    for ours, finer in zip(coarse, fine):
        assert ours.slew == pytest.approx(finer.slew, rel=0.05)
        assert ours.delay == pytest.approx(finer.delay, rel=0.05, abs=2e-12)
