"""The on-resistance, off current and wake current of bl_hdrsw_x2 estimated from one
device against its bench, and the wake into the bench's load against the RC estimate, at
every corner. Run after `make lib`, which leaves the extracted netlist in
build/extracted/.

    .venv/bin/python tools/hdrsw_estimate.py
"""
from __future__ import annotations

import math
import sys
from pathlib import Path

from blstash.char import spice, switch
from blstash.errors import BlstashError

NETLIST = Path("build/extracted/bl_hdrsw_x2.spice")
DECK = Path("benches/hdrsw_x2.sp")
LOAD_F = 10e-12        # the bench's cload
WAKE_SHARE = 0.95      # the bench's wake threshold


def main() -> int:
    rows = []
    try:
        for corner in spice.pick(None):
            folder = Path("build/estimate") / corner.name
            estimate = switch.estimate(NETLIST, corner, folder / "device")
            figures = switch.bench(DECK, NETLIST, corner, folder / "bench")
            rc = figures["ron_ohm"] * LOAD_F * math.log(1 / (1 - WAKE_SHARE)) * 1e9
            rows.append((corner.name, estimate, figures, rc))
    except (BlstashError, KeyError) as e:
        print(f"hdrsw_estimate: error: {e}", file=sys.stderr)
        return 1
    print("| corner | ohm um | channel | wires | estimate | bench | wake | R C ln 20 | wake / R C ln 20 |")
    print("|---|---|---|---|---|---|---|---|---|")
    for name, h, f, rc in rows:
        print(f"| {name} | {h['ohm_um']:.0f} | {h['channel_ohm']:.1f} | {h['wires_ohm']:.1f} | "
              f"{h['ron_ohm']:.1f} | {f['ron_ohm']:.1f} | {f['wake_ns']:.2f} | {rc:.2f} | {f['wake_ns'] / rc:.2f} |")
    print()
    print("| corner | off current, estimate / bench (nA) | on current with VDDV at 0, estimate / bench peak (mA) |")
    print("|---|---|---|")
    for name, h, f, _ in rows:
        print(f"| {name} | {h['ioff_na']:.2f} / {f['ioff_na']:.2f} | {h['ion_ma']:.2f} / {f['wake_peak_ma']:.2f} |")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
