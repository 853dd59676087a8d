"""The engine as a signoff command bench: the corner, model lines, netlist and work folder
that signoff hands it in SIGNOFF_* variables."""
from __future__ import annotations

import math
import os
import re
from dataclasses import dataclass
from pathlib import Path

from ..char.spice import PARTS, PROCESSES, Corner
from ..errors import BlstashError

COMMAND = "upset --signoff"
# the header's own statement of each figure must agree with the variable to this share
AGREE = 1e-9


@dataclass(frozen=True)
class Setting:
    corner: Corner
    header: list[str]          # signoff's model lines for the corner, in place of the kit's
    netlist: Path
    folder: Path


def variable(env, name: str) -> str:
    value = env.get(name, "").strip()
    if not value:
        raise BlstashError(f"{COMMAND}: {name} is not set (signoff sets it for a command bench)")
    return value


def number(env, name: str) -> float:
    text = variable(env, name)
    try:
        value = float(text)
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise BlstashError(f"{COMMAND}: {name}={text!r} is not a number")
    return value


def choice(env, name: str, allowed) -> str:
    value = variable(env, name)
    if value not in allowed:
        raise BlstashError(f"{COMMAND}: {name}={value!r} is none of {', '.join(allowed)}")
    return value


def read(env, name: str) -> tuple[Path, str]:
    path = Path(variable(env, name))
    try:
        return path, path.read_text()
    except OSError as e:
        raise BlstashError(f"{COMMAND}: {name}={path}: cannot read it ({e.strerror})") from None
    except UnicodeDecodeError:
        raise BlstashError(f"{COMMAND}: {name}={path}: not text") from None


def stated(path: Path, text: str, pattern: str, what: str, value: float) -> None:
    """The header states `what` exactly once, and as `value`."""
    found = re.findall(pattern, text, re.I | re.M)
    if len(found) != 1:
        raise BlstashError(f"{path}: {len(found)} {what} lines; a corner's header has one")
    try:
        given = float(found[0])
    except ValueError:
        raise BlstashError(f"{path}: {what} {found[0]!r} is not a number") from None
    if abs(given - value) > AGREE * max(abs(value), 1.0):
        raise BlstashError(f"{path}: {what} {found[0]}, but the corner's is {value:g}")


def setting(env=None) -> Setting:
    env = os.environ if env is None else env
    corner = Corner(variable(env, "SIGNOFF_CORNER"), choice(env, "SIGNOFF_PROCESS", PROCESSES),
                    number(env, "SIGNOFF_VDD"), number(env, "SIGNOFF_TEMP"), choice(env, "SIGNOFF_RES", PARTS),
                    choice(env, "SIGNOFF_CAP", PARTS), choice(env, "SIGNOFF_HBT", PARTS))
    if corner.vdd <= 0:
        raise BlstashError(f"{COMMAND}: SIGNOFF_VDD={corner.vdd:g}: not above 0")

    # the deck reads vdd from the header and the judge from the corner: they must agree
    header, text = read(env, "SIGNOFF_HEADER")
    stated(header, text, r"^\s*\.param\s+vdd\s*=\s*(\S+)\s*$", ".param vdd", corner.vdd)
    stated(header, text, r"^\s*\.temp\s+(\S+)\s*$", ".temp", corner.temp)

    netlist, _ = read(env, "SIGNOFF_NETLIST")
    folder = Path(variable(env, "SIGNOFF_DIR"))
    if not folder.is_dir():
        raise BlstashError(f"{COMMAND}: SIGNOFF_DIR={folder}: no such folder")
    return Setting(corner, text.splitlines(), netlist, folder)
