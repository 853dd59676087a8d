"""benches/retention.sp outside signoff: the kit's models, the corner's vdd and the three
cells' schematics in front of the deck's body, as signoff puts them."""
from __future__ import annotations

import re
from pathlib import Path

from blstash import schematic
from blstash.cells import rdff
from blstash.char import spice
from blstash.errors import BlstashError

REPO = Path(__file__).resolve().parents[1]
DECK = REPO / "benches" / "retention.sp"
LIMITS = REPO / "signoff" / "blstash.limits.toml"
CELLS = (REPO / "spice" / "bl_hdrsw_x2.spice", REPO / "spice" / "bl_iso_and_x1.spice")

# the sequence's figures, all that sequence_only prints; restore_to_q_ps too, only when both
# values were kept
SEQUENCE = ("kept_states", "vddv_woken_pct")
# the sleep's operating point, after the sequence
SLEEP = ("sleep_vddr_na", "vddv_floor_mv")
# only when both values were kept
SEARCHES = ("save_least_ps", "restore_least_ps")
FIGURES = SEQUENCE + SLEEP + SEARCHES
# the start of the first line of the deck's control section after the sequence's figures
STEADY = "* The sleep's steady state"


def corner(name: str):
    return spice.pick([name], LIMITS)[0]


def flop_schematic(folder: Path, netlist=None) -> Path:
    path = folder / f"{rdff.NAME}.spice"
    folder.mkdir(parents=True, exist_ok=True)
    path.write_text(schematic.spice(netlist or rdff.netlist()))
    return path


def deck(c, flop: Path, body: str | None = None) -> str:
    """The deck (or `body`, a changed copy of it) with signoff's part in front."""
    title, *rest = (body if body is not None else DECK.read_text()).splitlines()
    includes = [f".include {p}" for p in (flop, *CELLS)]
    return "\n".join([title, *spice.model_lines(c), *includes, *rest]) + "\n"


def sequence_only(body: str) -> str:
    """The deck cut after the sequence's figures: no steady state, no searches."""
    lines = body.splitlines()
    cut = [k for k, line in enumerate(lines) if line.startswith(STEADY)]
    if len(cut) != 1:
        raise BlstashError(f"{DECK}: {len(cut)} lines start {STEADY!r}, where the deck is cut at one")
    cut = cut[0]
    return "\n".join(lines[:cut] + [".endc", ".end"]) + "\n"


def figures(log: str, where: str, names=SEQUENCE) -> dict[str, float]:
    """Each of `names` printed once as a finite number; restore_to_q_ps too where printed."""
    optional = ("restore_to_q_ps",) if re.search(r"^restore_to_q_ps = ", log, re.MULTILINE) else ()
    return spice.printed(log, (*names, *optional), where)


def run(folder: Path, text: str, names=SEQUENCE) -> tuple[str, dict[str, float]]:
    log = spice.run(folder, text, [])
    return log, figures(log, str(folder / "run.out"), names)
