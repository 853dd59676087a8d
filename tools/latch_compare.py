"""bl_rlat_r2_x1 beside sg13g2_dlhq_1, both characterised by blstash's engine: a markdown
table from lib/blstash_CORNER.lib and build/char/kit/CORNER/sg13g2_dlhq_1.lib.

    python tools/latch_compare.py [--ours lib] [--kit build/char/kit]
"""
from __future__ import annotations

import argparse
import sys
from pathlib import Path


from blstash.char import liberty
from blstash.errors import BlstashError

CORNERS = ("tt", "ss")
OURS, KIT = "bl_rlat_r2_x1", "sg13g2_dlhq_1"
# design choice: delays at the second index of the latch's 4x4 tables (174 ps, 39 fF), the
# entry its Verilog specify delays take
POINT = (1, 1)


def _timing(pin, related: str, kind: str | None = None):
    found = [t for t in pin.all("timing") if t.attrs.get("related_pin") == related
             and (kind is None or t.attrs.get("timing_type") == kind)]
    if len(found) != 1:
        raise BlstashError(f"pin {pin.name}: {len(found)} timing groups from {related} {kind or ''}")
    return found[0]


def figures(cell, d: str = "D", gate: str = "GATE", q: str = "Q") -> dict[str, float]:
    i, j = POINT
    out = cell.one("pin", q)
    found = {"area (um2)": float(cell.attrs["area"])}
    for related, name in ((d, "D to Q"), (gate, "GATE to Q")):
        timing = _timing(out, related)
        for edge in ("rise", "fall"):
            found[f"{name}, Q {edge} (ps)"] = 1e3 * timing.one(f"cell_{edge}").table()[i, j]
    for kind in ("setup", "hold"):
        timing = _timing(cell.one("pin", d), gate, f"{kind}_falling")
        for edge in ("rise", "fall"):
            found[f"{kind}, D {edge} (ps)"] = 1e3 * timing.one(f"{edge}_constraint").table()[0, 0]
    pulse = _timing(cell.one("pin", gate), gate, "min_pulse_width")
    found["least GATE pulse (ps)"] = 1e3 * pulse.one("rise_constraint").table().ravel()[0]
    for pin in (d, gate):
        found[f"{pin} capacitance (fF)"] = 1e3 * float(cell.one("pin", pin).attrs["capacitance"])
    found["leakage, mean of states (pW)"] = float(cell.attrs["cell_leakage_power"])
    return found


def table(ours: Path, kit: Path) -> str:
    columns, rows = [], {}
    for corner in CORNERS:
        for path, name in ((ours / f"blstash_{corner}.lib", OURS), (kit / corner / f"{KIT}.lib", KIT)):
            _, cell = liberty.read_cell(path, name)
            columns.append(f"{name} {corner}")
            for key, value in figures(cell).items():
                rows.setdefault(key, []).append(value)
    lines = [f"| figure | {' | '.join(columns)} |", "|---" * (len(columns) + 1) + "|"]
    for key, values in rows.items():
        lines.append(f"| {key} | {' | '.join(f'{v:.4g}' for v in values)} |")
    return "\n".join(lines)


def main(argv=None) -> int:
    p = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    p.add_argument("--ours", default="lib")
    p.add_argument("--kit", default="build/char/kit")
    args = p.parse_args(argv)
    try:
        print(table(Path(args.ours), Path(args.kit)))
    except BlstashError as e:
        print(f"latch_compare: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
