"""The library's Python API: each call returns a gdsfactory Component of one cell.

Values outside what the library offers raise ValueError naming the allowed values; a
cell the library plans but has not built yet raises NotBuilt, naming its pending row.
"""
from __future__ import annotations

from .balloon import RECOVER
from .errors import BlstashError

LATCH_DRIVES = (1,)
SWITCH_DRIVES = (1, 2, 4)
ISO_KINDS = ("and", "or")


class NotBuilt(BlstashError, NotImplementedError):
    """A cell of the plan that is not built yet."""


def _component(name: str):
    from .library import CELLS
    if name not in CELLS:
        raise NotBuilt(f"{name} is not built yet (signoff/pending: brief:cell:{name})")
    return CELLS[name].layout().component()


def _check(what: str, value, allowed) -> None:
    if value not in allowed:
        raise ValueError(f"{what}={value!r} is not offered; allowed: {', '.join(map(str, allowed))}")


def iso_cell(kind: str = "and"):
    """bl_iso_and_x1 (Y = A & !ISO) or bl_iso_or_x1 (Y = A | ISO), on VDDR."""
    _check("kind", kind, ISO_KINDS)
    return _component(f"bl_iso_{kind}_x1")


def retention_latch(recover: int = 2, drive: int = 1):
    """bl_rlat_r<recover>_x<drive>: a D latch whose balloon recovers from `recover` upsets."""
    _check("recover", recover, RECOVER)
    _check("drive", drive, LATCH_DRIVES)
    return _component(f"bl_rlat_r{recover}_x{drive}")


def header_switch(drive: int = 2):
    """bl_hdrsw_x<drive>: header switch VDDR to VDDV, off while SLEEP = 1."""
    _check("drive", drive, SWITCH_DRIVES)
    return _component(f"bl_hdrsw_x{drive}")


def retention_flop(reset: bool = False):
    """bl_rdff_r4_x1, or bl_rdffr_r4_x1 with reset=True."""
    _check("reset", reset, (False, True))
    return _component("bl_rdffr_r4_x1" if reset else "bl_rdff_r4_x1")
