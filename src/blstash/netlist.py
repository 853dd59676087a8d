"""Netlist descriptions: the devices of a cell as data, from which schematic.py writes
the SPICE subcircuit (never from the layout). Widths in nm; L is Gat.a."""
from __future__ import annotations

from dataclasses import dataclass


@dataclass(frozen=True)
class Mos:
    name: str       # instance name without the X prefix
    kind: str       # "n" or "p"
    d: str
    g: str
    s: str
    b: str
    w: int          # nm


@dataclass(frozen=True)
class Netlist:
    cell: str
    ports: tuple[str, ...]       # signal pins, then supplies, in the order of the subcircuit
    inputs: tuple[str, ...]
    outputs: tuple[str, ...]
    supplies: tuple[str, ...]
    devices: tuple[Mos, ...]
    function: dict[str, str]     # output -> Liberty/Verilog style expression
    power: str                   # the supply that powers the cell's logic
    latch: tuple[str, str, str] | None = None   # (output, enable, data) of a D latch
