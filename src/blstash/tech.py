"""Kit layer numbers, read from the kit's own files; no layer number is typed anywhere else.

The stream layer map (libs.tech/klayout/tech/sg13g2.map) gives the metal and via layers
with their drawing, pin and text purposes. It has no front-end layers (Activ, GatPoly,
Cont, pSD, NWell, prBoundary), so those come from the kit's layer table beside it
(sg13g2.lyp); a layer that both files name must have the same number in both.
"""
from __future__ import annotations

import functools
import os
import re
from pathlib import Path

from .errors import KitError

KIT = "ihp-sg13g2"


def kit_root() -> Path:
    """$PDK_ROOT/ihp-sg13g2, or a KitError saying what is missing."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set: it must name the folder that holds ihp-sg13g2")
    kit = Path(root) / KIT
    if not kit.is_dir():
        raise KitError(f"{kit}: no such folder (PDK_ROOT={root})")
    return kit


def klayout_tech() -> Path:
    return kit_root() / "libs.tech" / "klayout" / "tech"


def map_file() -> Path:
    return klayout_tech() / "sg13g2.map"


def lyp_file() -> Path:
    return klayout_tech() / "sg13g2.lyp"


def stdcell_gds() -> Path:
    return kit_root() / "libs.ref" / "sg13g2_stdcell" / "gds" / "sg13g2_stdcell.gds"


def read_kit_file(path: Path) -> str:
    """A kit file's text, or a KitError naming it."""
    try:
        return path.read_text()
    except FileNotFoundError:
        raise KitError(f"{path}: kit file not found") from None
    except OSError as e:
        raise KitError(f"{path}: cannot read ({e.strerror})") from None


def parse_map(path: Path) -> dict[tuple[str, str], tuple[int, int]]:
    """{(layer, purpose): (gds layer, datatype)} from a stream layer map.

    Purposes: 'drawing' (the NET/VIA row), 'pin' (PIN,LEFPIN on its own datatype),
    'text' (the NAME row), 'filler', 'obs'. Any line that is not a comment and does not
    read as four fields with two integers is an error naming the file and line.
    """
    out: dict[tuple[str, str], tuple[int, int]] = {}
    for no, raw in enumerate(read_kit_file(path).splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("#"):
            continue
        f = line.split()
        if len(f) != 4 or not f[2].isdigit() or not f[3].isdigit():
            raise KitError(f"{path}:{no}: cannot read layer map line {raw!r}")
        name, kinds, num = f[0], f[1].split(","), (int(f[2]), int(f[3]))
        if name == "NAME":
            out[(f[1].split("/")[0], "text")] = num
        elif name in ("COMP", "DIEAREA"):
            continue
        elif "NET" in kinds or "VIA" in kinds:
            out[(name, "drawing")] = num
        elif kinds == ["PIN", "LEFPIN"]:
            out[(name, "pin")] = num
        elif kinds == ["FILL"]:
            out[(name, "filler")] = num
        elif kinds == ["LEFOBS"]:
            out[(name, "obs")] = num
        elif kinds in (["PIN"], ["LEFPIN"]):
            continue  # a via's pin rows repeat its drawing layer
        else:
            raise KitError(f"{path}:{no}: unknown purpose {f[1]!r}")
    if not out:
        raise KitError(f"{path}: no layers found")
    return out


_LYP = re.compile(r"<name>\s*([^<.]+)\.([^<]+?)\s*</name>\s*<source>\s*(\d+)/(\d+)\s*</source>")


def parse_lyp(path: Path) -> dict[tuple[str, str], tuple[int, int]]:
    """{(layer, purpose): (gds layer, datatype)} from KLayout's layer table."""
    text = read_kit_file(path)
    out = {(m[1], m[2]): (int(m[3]), int(m[4])) for m in _LYP.finditer(text)}
    if not out:
        raise KitError(f"{path}: no '<name>LAYER.purpose</name><source>L/D</source>' entries")
    return out


# The layers the generator draws on, and the file each comes from.
FROM_MAP = ("Metal1", "Via1", "Metal2", "Via2", "Metal3")
FROM_LYP = ("Activ", "GatPoly", "Cont", "pSD", "nSD", "NWell", "prBoundary", "ThickGateOx")


@functools.lru_cache(maxsize=None)
def layers() -> dict[tuple[str, str], tuple[int, int]]:
    mp, lyp = map_file(), lyp_file()
    from_map, from_lyp = parse_map(mp), parse_lyp(lyp)
    out: dict[tuple[str, str], tuple[int, int]] = {}
    for key, num in from_map.items():
        if key[0] in FROM_MAP:
            other = from_lyp.get(key)
            if other is not None and other != num:
                raise KitError(f"{mp} gives {key[0]}.{key[1]} as {num}, {lyp} as {other}")
            out[key] = num
    for key, num in from_lyp.items():
        if key[0] in FROM_LYP:
            out[key] = num
    for name in FROM_MAP:
        if (name, "drawing") not in out:
            raise KitError(f"{mp}: layer {name} missing")
    for name in FROM_LYP:
        if not any(k[0] == name for k in out):
            raise KitError(f"{lyp}: layer {name} missing")
    return out


def layer(name: str, purpose: str = "drawing") -> tuple[int, int]:
    """(gds layer, datatype) of a kit layer by its kit name, e.g. layer('Metal1', 'pin')."""
    try:
        return layers()[(name, purpose)]
    except KeyError:
        raise KitError(f"layer {name}.{purpose} is not in {map_file()} or {lyp_file()}") from None


def boundary_layer() -> tuple[int, int]:
    """The cell outline layer that the kit's cells carry (prBoundary.boundary)."""
    return layer("prBoundary", "boundary")
