#!/usr/bin/env python3
"""Write the node lists the upset engine strikes, from the balloon's topology:

    python3 tools/upset_lists.py tests/cases/

r2_lists.txt        every set of one and two nodes of the 8-CE balloon
r2_sets3.txt        every set of one to three nodes of the 8-CE balloon (oracle against SPICE)
r2_control_lists.txt  each GATEB net alone and with each balloon node
r4_pairs.txt        every set of one and two nodes of the 24-CE balloon (balloon sizing)

    python3 tools/upset_lists.py --r4-sets4 build/upset/

r4_sets4.txt        every set of one to four nodes of the 24-CE balloon (`make upset-full`)
"""
import itertools
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "src"))

from blstash import balloon as bl  # noqa: E402
from blstash.cells import rlat  # noqa: E402

HEAD = "# Written by tools/upset_lists.py from src/blstash/balloon.py; run it again rather than edit.\n"


def sets(recover: int, sizes) -> list[str]:
    nodes = [f"N{k}" for k in bl.balloon(recover).nodes]
    return [", ".join(s) for n in sizes for s in itertools.combinations(nodes, n)]


def controls(recover: int) -> list[str]:
    nodes = [f"N{k}" for k in bl.balloon(recover).nodes]
    return [line for net in rlat.controls(recover) for line in [net] + [f"{net}, {n}" for n in nodes]]


def main(folder: Path) -> None:
    files = {
        "r2_lists.txt": ("# every set of one and two nodes of the 8-CE balloon\n", sets(2, (1, 2))),
        "r2_sets3.txt": ("# every set of one to three nodes of the 8-CE balloon\n", sets(2, (1, 2, 3))),
        "r2_control_lists.txt": ("# each GATEB net of the 8-CE latch alone and with each balloon node\n",
                                 controls(2)),
        "r4_pairs.txt": ("# every set of one and two nodes of the 24-CE balloon\n", sets(4, (1, 2))),
    }
    for name, (about, lines) in files.items():
        (folder / name).write_text(HEAD + about + "\n".join(lines) + "\n")
        print(f"wrote {folder / name}: {len(lines)} lists")


if __name__ == "__main__":
    args = sys.argv[1:]
    full = args[:1] == ["--r4-sets4"]
    if len(args) != 1 + full or not Path(args[-1]).is_dir():
        raise SystemExit("usage: upset_lists.py [--r4-sets4] FOLDER")
    if full:
        lines = sets(4, (1, 2, 3, 4))
        path = Path(args[-1]) / "r4_sets4.txt"
        path.write_text(HEAD + "# every set of one to four nodes of the 24-CE balloon\n" + "\n".join(lines) + "\n")
        print(f"wrote {path}: {len(lines)} lists")
    else:
        main(Path(args[-1]))
