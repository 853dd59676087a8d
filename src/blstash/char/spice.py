"""The corners of the locked specification, the kit's model lines as signoff loads them,
and ngspice runs in their own folders."""
from __future__ import annotations

import math
import os
import re
import subprocess
import tomllib
from dataclasses import dataclass
from pathlib import Path

from ..errors import BlstashError, KitError

LIMITS = Path("signoff/blstash.limits.toml")
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PARTS = ("typ", "bcs", "wcs")


class RunError(BlstashError):
    """An ngspice run that failed or left output that cannot be read."""


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"
    hbt: str = "typ"
    lib: tuple[str, ...] = ()

    def lib_path(self) -> Path:
        """The Liberty file this corner's lib pattern names (build/lib/tt/*.lib gives
        build/lib/tt/blstash_tt.lib)."""
        if len(self.lib) != 1 or not self.lib[0].startswith("build/") or not self.lib[0].endswith("/*.lib"):
            raise BlstashError(f"corner {self.name}: lib {list(self.lib)} is not one build/FOLDER/*.lib pattern")
        return Path(self.lib[0][: -len("*.lib")]) / f"blstash_{self.name}.lib"


def corners(path: Path = LIMITS) -> list[Corner]:
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise BlstashError(f"{path}: no such file (run from the project's root)") from None
    except tomllib.TOMLDecodeError as e:
        raise BlstashError(f"{path}: {e}") from None
    found = []
    for entry in data.get("corner", []):
        try:
            corner = Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]),
                            entry.get("res", "typ"), entry.get("cap", "typ"), entry.get("hbt", "typ"),
                            tuple(entry.get("lib", ())))
        except (KeyError, TypeError, ValueError) as e:
            raise BlstashError(f"{path}: a [[corner]] lacks or garbles {e}") from None
        if corner.process not in PROCESSES or not {corner.res, corner.cap, corner.hbt} <= set(PARTS):
            raise BlstashError(f"{path}: corner {corner.name} has a process or part this kit lacks")
        found.append(corner)
    if not found:
        raise BlstashError(f"{path}: no [[corner]]")
    return found


def pick(names: list[str] | None, path: Path = LIMITS) -> list[Corner]:
    every = corners(path)
    if not names:
        return every
    known = {c.name: c for c in every}
    for name in names:
        if name not in known:
            raise BlstashError(f"corner {name!r} is not in {path}; it has {', '.join(known)}")
    return [known[n] for n in names]


def _kit() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    kit = Path(root) / "ihp-sg13g2"
    if not kit.is_dir():
        raise KitError(f"{kit}: no such folder")
    return kit


def model_lines(corner: Corner) -> list[str]:
    folder = _kit() / "libs.tech/ngspice/models"
    dio = corner.process if corner.process in ("ss", "ff") else "tt"
    sections = {"MOSlv": f"mos_{corner.process}", "MOShv": f"mos_{corner.process}", "RES": f"res_{corner.res}",
                "CAP": f"cap_{corner.cap}", "HBT": f"hbt_{corner.hbt}", "DIO": f"dio_{dio}"}
    for file in sections:
        if not (folder / f"corner{file}.lib").is_file():
            raise KitError(f"{folder / f'corner{file}.lib'}: no such file")
    return ([f".lib {folder}/corner{file}.lib {section}" for file, section in sections.items()]
            + [f".include {folder}/sg13g2_bondpad.lib", f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}"])


def spiceinit() -> str:
    osdi = sorted((_kit() / "libs.tech/ngspice/osdi").glob("*.osdi"))
    if not osdi:
        raise KitError(f"{_kit() / 'libs.tech/ngspice/osdi'}: no compiled models")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue"] + [f"osdi {p}" for p in osdi]
    return "\n".join(lines) + "\n"


def printed(log: str, names, where: str) -> dict[str, float]:
    """Each of `names` printed once in `log` as "name = number", a finite number; anything
    else is an error naming `where`."""
    found = {}
    for name in names:
        lines = re.findall(rf"^{re.escape(name)} = (.*)$", log, re.MULTILINE)
        if len(lines) != 1:
            raise BlstashError(f"{where}: {name} printed {len(lines)} times, not once")
        try:
            value = float(lines[0])
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise BlstashError(f"{where}: {name} = {lines[0]!r} is not a number")
        found[name] = value
    return found


ERROR = re.compile(r"^\s*(error.*|.*\berror:|.*simulation\(s\) aborted|.*timestep too small|.*singular matrix"
                   r"|.*no such command)", re.I | re.M)


def run(folder: Path, deck: str, outputs: list[str], ngspice: str = "ngspice") -> str:
    """Run one deck in its own folder, one thread, and return its log. A non-zero exit,
    an error line in the log or a missing or empty output file is a RunError."""
    folder.mkdir(parents=True, exist_ok=True)
    for name in outputs:
        (folder / name).unlink(missing_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / "run.sp").write_text(deck)
    env = {**os.environ, "SPICE_USERINIT_DIR": str(folder.resolve()), "OMP_NUM_THREADS": "1"}
    try:
        done = subprocess.run([ngspice, "-b", "run.sp"], cwd=folder, env=env, capture_output=True, text=True)
    except FileNotFoundError:
        raise RunError(f"{ngspice}: not found on PATH") from None
    log = done.stdout + done.stderr
    (folder / "run.out").write_text(log)
    if done.returncode != 0:
        raise RunError(f"{folder}/run.sp: ngspice exited {done.returncode} (log {folder}/run.out)")
    bad = ERROR.search(log)
    if bad:
        raise RunError(f"{folder}/run.sp: {bad.group(0).strip()} (log {folder}/run.out)")
    for name in outputs:
        path = folder / name
        if not path.is_file() or path.stat().st_size == 0:
            raise RunError(f"{folder}/run.sp: wrote no {name} (log {folder}/run.out)")
    return log
