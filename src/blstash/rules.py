"""Rule values by kit rule name, read from the table that the kit's DRC deck itself reads.

The table is libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json ("drc_rules":
Act_a, NW_b1, ...). Nothing here types a rule value: `rule("Gat.a")` looks it up, and
`blstash rules --probe` (make rules-probe) has the kit's deck confirm every value in USED
on a probe sheet (rules_probe.py). The drawing grid is read from the deck's off-grid rule.
"""
from __future__ import annotations

import functools
import json
import math
import re
from pathlib import Path

from . import tech
from .errors import KitError

# Every rule the generator draws with. rules_probe.py confirms each of these on the deck.
USED = (
    "Act.a", "Act.b", "Act.c", "Act.d",    # Activ width, space, source/drain extension past a gate, area
    "Gat.a", "Gat.b", "Gat.c", "Gat.d",    # GatPoly width, space, end cap over Activ, space to Activ
    "Cnt.a", "Cnt.b", "Cnt.c", "Cnt.d", "Cnt.e", "Cnt.f",  # Cont size, space, Activ/GatPoly enclosure, spacings
    "M1.a", "M1.b", "M1.c1", "M1.d", "M1.e",  # Metal1 width, space, end cap over Cont, area, space beside a wide line
    "V1.a", "V1.b", "V1.c1",               # Via1 size, space, Metal1 end-cap enclosure
    "M2.a", "M2.b", "M2.c1", "M2.d",       # Metal2 width, space, end-cap enclosure of Via1, area
    "NW.a", "NW.b1", "NW.c", "NW.d", "NW.e", "NW.f",  # NWell width, space to other nets, enclosures and spacings
    "pSD.c", "pSD.c1", "pSD.d",            # pSD enclosure of P+Activ in NWell and PWell, space to N+Activ
    "pSD.i", "pSD.j",                      # pSD enclosure of a PFET gate, space to an NFET gate
)


def maximal_deck() -> Path:
    return tech.klayout_tech() / "drc" / "rule_decks" / "sg13g2_maximal.drc"


def json_file() -> Path:
    return tech.klayout_tech() / "drc" / "rule_decks" / "sg13g2_tech_default.json"


def offgrid_deck() -> Path:
    return tech.klayout_tech() / "drc" / "rule_decks" / "geometry" / "3_1_offgrid.drc"


def parse_table(path: Path) -> dict[str, float]:
    """{'Act_a': 0.15, ...} from the deck's JSON table; a garbled file is an error naming it."""
    try:
        data = json.loads(path.read_text())
    except FileNotFoundError:
        raise KitError(f"{path}: kit rule table not found") from None
    except (OSError, ValueError) as e:
        raise KitError(f"{path}: cannot read the rule table ({e})") from None
    rules = data.get("drc_rules") if isinstance(data, dict) else None
    if not isinstance(rules, dict) or not rules:
        raise KitError(f"{path}: no \"drc_rules\" table")
    return rules


@functools.lru_cache(maxsize=None)
def table() -> dict[str, float]:
    return parse_table(json_file())


@functools.lru_cache(maxsize=None)
def table_key(name: str) -> str:
    """The table's key for a rule name: 'Act.a' -> 'Act_a'; the deck checks Metal2 to
    Metal5 with the shared keys Mn_*, so 'M2.b' -> 'Mn_b'."""
    m = re.fullmatch(r"M([2-5])\.(.+)", name)
    if m:
        return "Mn_" + m[2].replace(".", "_")
    return name.replace(".", "_")


_DECK_VALUE = re.compile(r"""output\(\s*"([^"]+)"\s*,\s*"[^"]*=\s*([0-9.]+)"\s*\)""")


def parse_deck_values(path: Path) -> dict[str, float]:
    """{'M2.c1': 0.05, ...}: the values that the kit's extra-rules deck writes into its
    own rule messages ('... = 0.05'), for rules the JSON table does not carry."""
    text = tech.read_kit_file(path)
    return {m[1]: float(m[2]) for m in _DECK_VALUE.finditer(text)}


@functools.lru_cache(maxsize=None)
def deck_values() -> dict[str, float]:
    return parse_deck_values(maximal_deck())


def source(name: str) -> Path:
    """The kit file a rule's value is read from."""
    return json_file() if table_key(name) in table() else maximal_deck()


def rule(name: str) -> float:
    """The value of a kit rule by its name, e.g. rule('NW.b1') -> 1.8 (um): from the
    deck's JSON table, or, for the few rules that table lacks (M2.c1), from the
    extra-rules deck's own message for that rule."""
    key = table_key(name)
    rules = table()
    if key in rules:
        value = rules[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise KitError(f"{json_file()}: rule {name} ({key}) has no number: {value!r}")
        return float(value)
    deck = deck_values()
    if name in deck:
        return deck[name]
    raise KitError(f"rule {name}: not in {json_file()} (key {key}) nor in {maximal_deck()}")


def parse_grid(path: Path) -> float:
    """The drawing grid in um from the deck's off-grid rule ('GRID = 5.nm')."""
    text = tech.read_kit_file(path)
    m = re.search(r"^\s*GRID\s*=\s*([0-9]+(?:\.[0-9]+)?)\.nm\b", text, re.M)
    if not m or float(m[1]) <= 0:
        raise KitError(f"{path}: no 'GRID = N.nm' line with a grid above zero")
    return float(m[1]) / 1000.0


@functools.lru_cache(maxsize=None)
def grid() -> float:
    return parse_grid(offgrid_deck())


def snap_up(x: float) -> float:
    """x rounded up to the drawing grid (a value is never made smaller than a rule)."""
    g = grid()
    return round(math.ceil(round(x / g, 6)) * g, 6)


def snap(x: float) -> float:
    g = grid()
    return round(round(x / g) * g, 6)


# island keep-out

def nwell_overhangs(gds: Path) -> dict[str, float]:
    """{cell: how far its NWell reaches past its outline's left or right side (um)} for
    every cell of a GDS library that has an outline and NWell."""
    import klayout.db as kdb

    if not gds.is_file():
        raise KitError(f"{gds}: kit GDS not found")
    ly = kdb.Layout()
    try:
        ly.read(str(gds))
    except RuntimeError as e:
        raise KitError(f"{gds}: cannot read ({e})") from None
    nw = ly.find_layer(*tech.layer("NWell"))
    bnd = ly.find_layer(*tech.boundary_layer())
    if nw is None or bnd is None:
        raise KitError(f"{gds}: no NWell or outline layer in it")
    out: dict[str, float] = {}
    for cell in ly.each_cell():
        outline = kdb.Region(cell.begin_shapes_rec(bnd)).bbox()
        well = kdb.Region(cell.begin_shapes_rec(nw))
        if outline.empty() or well.is_empty():
            continue
        w = well.bbox()
        out[cell.name] = round(max(outline.left - w.left, w.right - outline.right, 0) * ly.dbu, 6)
    if not out:
        raise KitError(f"{gds}: no cell with both an outline and NWell")
    return out


def largest(values: dict[str, float]) -> tuple[str, float]:
    """The (name, value) with the greatest value; ties go to the first name in sort order."""
    if not values:
        raise KitError("no values to pick the largest from")
    name = min(values, key=lambda k: (-values[k], k))
    return name, values[name]


@functools.lru_cache(maxsize=None)
def kit_overhang() -> tuple[str, float]:
    """The kit cell whose NWell reaches farthest past its side, and that distance."""
    return largest(nwell_overhangs(tech.stdcell_gds()))


def island_keepout() -> float:
    """Least distance from a cell side to a VDDR NWell island: NW.b1 of PWell from the
    farthest NWell a kit neighbour can bring (architecture section 2, review R1)."""
    return snap_up(rule("NW.b1") + kit_overhang()[1])
