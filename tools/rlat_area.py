"""Where the width of a drawn balloon latch goes, in um and um2 of the double row:
.venv/bin/python tools/rlat_area.py [RECOVER]"""
from __future__ import annotations

import sys

from blstash import template
from blstash.cells import rlat
from blstash.leaves.stack import col_edge


def split(recover: int) -> dict[str, int]:
    pl = rlat.plan(recover)
    k = template.keepout()
    parts = {"keep-out columns": 2 * k, "C-elements": 0, "write TGs": 0,
             "GATEB inverters": 0, "Q buffer": 0, "space between slots": 0,
             "ties and pins inside the island": 0}
    spans = []
    for p in pl.placed:
        x0 = p.x + min(r.x0 for r in p.slot.rows)
        x1 = p.x + max(r.x1 for r in p.slot.rows)
        spans.append((x0, x1))
        name = p.slot.name
        if name.startswith("CE") and len(p.slot.rows) == 3:
            # the gated CE ends at its node's column; the TG's devices follow
            node = max(x for x, net in p.slot.rows[1].cols if net == f"N{name[2:]}")
            split_x = p.x + node + col_edge()
            parts["C-elements"] += split_x - x0
            parts["write TGs"] += x1 - split_x
        elif name.startswith("CE"):
            parts["C-elements"] += x1 - x0
        elif name.startswith("INV"):
            parts["GATEB inverters"] += x1 - x0
        else:
            parts["Q buffer"] += x1 - x0
    spans.sort()
    parts["space between slots"] = sum(max(0, b[0] - a[1]) for a, b in zip(spans, spans[1:]))
    parts["ties and pins inside the island"] = pl.width - sum(parts.values())
    return parts


def main(argv: list[str]) -> int:
    recover = int(argv[0]) if argv else 2
    pl = rlat.plan(recover)
    h = template.cell_h()
    print(f"{rlat.name(recover)}: {pl.width / 1000:.2f} x {h / 1000:.2f} um, {pl.sites} sites, "
          f"{pl.width * h / 1e6:.2f} um2")
    for part, w in split(recover).items():
        print(f"  {part:32s} {w / 1000:6.2f} um  {w * h / 1e6:7.2f} um2")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
