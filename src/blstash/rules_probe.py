"""The rules probe sheet: the kit's own KLayout DRC deck confirms every rule value in rules.USED.

For each rule the sheet holds two small probes in slots PITCH apart: one drawn exactly at
the rule's value (it must come back with no marker of any rule) and one drawn a grid step
past it on the violating side (it must come back marked under that very rule). The kit's
run_drc.py runs once over the whole sheet, extra rules on (NW.c, Gat.c, Cnt.f, M2.c1 and
others live only in sg13g2_maximal.drc), density off. Every marker of its result database
is given to the probe whose slot holds it.

Three parts, each testable alone: build_sheet (GDS), run_deck (the kit's runner),
parse_lyrdb/attribute/decide (results). A rule is confirmed only when both of its probes
come back as described; a crash, a time-out, a non-zero exit that is not the deck's
"violations" verdict, a missing or unreadable database, a rule the deck does not report
at all, or a marker outside every slot fails the run.
"""
from __future__ import annotations

import json
import math
import os
import re
import shutil
import signal
import subprocess
import time
import xml.etree.ElementTree as ET
from collections.abc import Callable, Iterable, Mapping
from dataclasses import dataclass, field
from pathlib import Path

from . import rules, tech
from .errors import BlstashError, KitError

# design choices of the sheet (um)
PITCH = 20.0      # slot pitch: each probe sits alone in a PITCH x PITCH slot
KEEP = 5.0        # least distance from a probe's shapes to its slot's edge (probes >= 10 um apart)
STRIP = 2.0       # length of probed strips: well above every area minimum (Act.d, Gat.e, M1.d, M2.d)
SLACK = 0.1       # context shapes clear each of their own minima by this much
GAP = 1.0         # between parts of one probe that must not interact (a tie and the probed shape)
DBU = 0.001       # database unit of the sheet, that of the kit's own libraries

TOP = "rules_probe"
SHEET = "rules_probe.gds"
DECK_LOG_DONE = re.compile(r"KLayout DRC run for .* completed in")
VIOLATIONS = "KLayout DRC Check Failed: Violations were detected"
PASSED = "KLayout DRC Check Passed"
# a whole probe run takes about 32 s on one core, so a deck still running after ten
# minutes has hung
DECK_TIMEOUT = 600.0


class ProbeError(BlstashError):
    """The probe could not be built, run or read; the text says which file or step."""


# the sheet

@dataclass(frozen=True)
class Probe:
    rule: str
    kind: str                                  # "at" (drawn at the value) or "past"
    drawn: float                               # the probed dimension as drawn (um, or um2 for AREA)
    slot: tuple[float, float, float, float]    # (left, bottom, right, top) in um

    def holds(self, bbox: tuple[float, float, float, float]) -> bool:
        l, b, r, t = self.slot
        return l <= bbox[0] and b <= bbox[1] and bbox[2] <= r and bbox[3] <= t


@dataclass
class Sheet:
    gds: Path
    top: str
    probes: list[Probe]
    values: dict[str, float]                   # rule -> its kit value


class Canvas:
    """Boxes on kit layers (by name) in um around a probe's own origin."""

    def __init__(self) -> None:
        self.boxes: list[tuple[str, float, float, float, float]] = []

    def box(self, layer: str, x0: float, y0: float, x1: float, y1: float) -> None:
        self.boxes.append((layer, min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def bbox(self) -> tuple[float, float, float, float]:
        return (min(b[1] for b in self.boxes), min(b[2] for b in self.boxes),
                max(b[3] for b in self.boxes), max(b[4] for b in self.boxes))


def _r(name: str) -> float:
    return rules.rule(name)


def _wide(name: str) -> float:
    """A context width or space clear of the rule `name` by SLACK."""
    return rules.snap_up(_r(name) + SLACK)


def _tie() -> float:
    """Side of a tie's Activ square: a contact with Cnt.c (+SLACK) around it, and an area
    above Act.d; its pSD (pSD.c1 + SLACK around it) stays above pSD.a and pSD.k."""
    return rules.snap_up(max(_r("Cnt.a") + 2 * (_r("Cnt.c") + SLACK),
                             math.sqrt(_r("Act.d")) + SLACK,
                             math.sqrt(_r("pSD.k"))))


def _m1_pad() -> float:
    """Side of the Metal1 square over one contact: M1.c1 (+SLACK) around it, area above M1.d."""
    return rules.snap_up(max(_r("Cnt.a") + 2 * (_r("M1.c1") + SLACK), math.sqrt(_r("M1.d")) + SLACK))


def _contact(c: Canvas, x: float, y: float, size: float | None = None) -> None:
    """A contact with lower left (x, y) under its own Metal1 pad."""
    s = _r("Cnt.a") if size is None else size
    c.box("Cont", x, y, x + s, y + s)
    e = rules.snap((_m1_pad() - s) / 2)
    c.box("Metal1", x - e, y - e, x + s + e, y + s + e)


def _ptap(c: Canvas, x: float, y: float, psd_enc: float | None = None,
          cont: float | None = None) -> tuple[float, float, float, float]:
    """A contacted P+ substrate tie (Activ under pSD, in PWell) with its Activ's lower left
    at (x, y); returns the pSD box."""
    a = _tie()
    s = _r("Cnt.a") if cont is None else cont
    e = _wide("pSD.c1") if psd_enc is None else psd_enc
    c.box("Activ", x, y, x + a, y + a)
    c.box("pSD", x - e, y - e, x + a + e, y + a + e)
    off = rules.snap((a - s) / 2)
    _contact(c, x + off, y + off, s)
    return (x - e, y - e, x + a + e, y + a + e)


def _ptap_right_of(c: Canvas, right: float, y: float) -> None:
    """The substrate tie that LU.b asks near N+ Activ in PWell, its pSD GAP right of `right`."""
    _ptap(c, right + GAP + _wide("pSD.c1"), y)


def _ntap(c: Canvas, x: float, y: float) -> None:
    """A contacted N+ NWell tie's Activ (no pSD) with lower left (x, y); the caller draws the NWell."""
    a = _tie()
    c.box("Activ", x, y, x + a, y + a)
    off = rules.snap((a - _r("Cnt.a")) / 2)
    _contact(c, x + off, y + off)


def _nwell_with_tie(c: Canvas, right: float, y: float) -> None:
    """An NWell whose right edge is at x=right, holding its own contacted N+ tie (NW.e + SLACK in)."""
    a, e = _tie(), _wide("NW.e")
    c.box("NWell", right - a - 2 * e, y - e, right, y + a + e)
    _ntap(c, right - a - e, y)


def _mos(c: Canvas, gate: float, cap: float, top_cap: float | None = None,
         sd_left: float | None = None) -> tuple[float, float]:
    """A transistor, N+ unless the caller puts it under pSD: Activ _tie() wide crossed by a
    gate of length `gate` at x in [0, gate], GatPoly reaching `cap` past the Activ below and
    `top_cap` (default cap) above, source and drain Act.c (+SLACK) long unless sd_left is
    given. Returns the Activ's (left, right)."""
    w = _tie()
    sd = _wide("Act.c")
    left = -(sd if sd_left is None else sd_left)
    right = gate + sd
    c.box("Activ", left, 0, right, w)
    c.box("GatPoly", 0, -cap, gate, w + (cap if top_cap is None else top_cap))
    return left, right


def area_sides(name: str, side_rule: str) -> tuple[float, float]:
    """(w, h): a rectangle on the grid whose area is exactly the area rule `name`, as near
    square as can be, w a grid step above what `side_rule` asks so that the past probe
    (w less a step) breaks only the area."""
    g, area = rules.grid(), rules.rule(name)
    cells = area / (g * g)
    if abs(cells - round(cells)) > 1e-6:
        raise ProbeError(f"{name} = {area} um2 is not a whole number of {g} um grid squares")
    cells, least = round(cells), math.ceil(round(rules.rule(side_rule) / g, 6))
    pairs = [(k, cells // k) for k in range(least + 1, cells + 1)
             if cells % k == 0 and cells // k >= least]
    if not pairs:
        raise ProbeError(f"{name}: no rectangle on the grid has {area} um2 with sides above {side_rule}")
    k, m = min(pairs, key=lambda p: (abs(p[0] - p[1]), p[0]))
    return round(k * g, 6), round(m * g, 6)


# One drawing per rule: f(canvas, d) draws the probe with its probed dimension d (the
# rule's value, or one grid step past it). Each says what the deck measures there.

def _act_a(c: Canvas, d: float) -> None:        # Activ width: an N+ Activ strip
    c.box("Activ", 0, 0, d, STRIP)
    _ptap_right_of(c, d, 0)


def _act_d(c: Canvas, d: float) -> None:        # Activ area: an N+ Activ island d wide
    _, h = area_sides("Act.d", "Act.a")
    c.box("Activ", 0, 0, d, h)
    _ptap_right_of(c, d, 0)


def _act_b(c: Canvas, d: float) -> None:        # Activ space: two N+ Activ strips
    w = _wide("Act.a")
    c.box("Activ", 0, 0, w, STRIP)
    c.box("Activ", w + d, 0, 2 * w + d, STRIP)
    _ptap_right_of(c, 2 * w + d, 0)


def _act_c(c: Canvas, d: float) -> None:        # Activ extension past a gate: an N+ transistor's source d long
    _, right = _mos(c, _wide("Gat.a"), _wide("Gat.c"), sd_left=d)
    _ptap_right_of(c, right, 0)


def _gat_a(c: Canvas, d: float) -> None:        # GatPoly width: a field poly line
    c.box("GatPoly", 0, 0, d, STRIP)


def _gat_b(c: Canvas, d: float) -> None:        # GatPoly space: two field poly lines
    w = _wide("Gat.a")
    c.box("GatPoly", 0, 0, w, STRIP)
    c.box("GatPoly", w + d, 0, 2 * w + d, STRIP)


def _gat_c(c: Canvas, d: float) -> None:        # GatPoly end cap past Activ, both ends of a gate
    _, right = _mos(c, _wide("Gat.a"), d)
    _ptap_right_of(c, right, 0)


def _gat_d(c: Canvas, d: float) -> None:        # GatPoly space to Activ: field poly beside N+ Activ
    w = _wide("Act.a")
    c.box("Activ", 0, 0, w, STRIP)
    c.box("GatPoly", w + d, 0, w + d + _wide("Gat.a"), STRIP)
    _ptap(c, -GAP - _wide("pSD.c1") - _tie(), 0)


def _cnt_a(c: Canvas, d: float) -> None:        # Cont size: the contact of a substrate tie
    _ptap(c, 0, 0, cont=d)


def _cnt_b(c: Canvas, d: float) -> None:        # Cont space: two contacts on one substrate tie
    s, e, a = _r("Cnt.a"), _wide("Cnt.c"), _tie()
    width = 2 * s + d + 2 * e
    c.box("Activ", 0, 0, width, a)
    pe = _wide("pSD.c1")
    c.box("pSD", -pe, -pe, width + pe, a + pe)
    y = rules.snap((a - s) / 2)
    for x in (e, e + s + d):
        c.box("Cont", x, y, x + s, y + s)
    m = _wide("M1.c1")
    c.box("Metal1", e - m, y - m, e + 2 * s + d + m, y + s + m)


def _cnt_c(c: Canvas, d: float) -> None:        # Activ enclosure of Cont: contact d from a tie's left edge
    s, e, a = _r("Cnt.a"), _wide("Cnt.c"), _tie()
    c.box("Activ", 0, 0, d + s + e, a)
    pe = _wide("pSD.c1")
    c.box("pSD", -pe, -pe, d + s + e + pe, a + pe)
    _contact(c, d, rules.snap((a - s) / 2))


def _cnt_d(c: Canvas, d: float) -> None:        # GatPoly enclosure of Cont: a contact at a poly line's end
    s = _r("Cnt.a")
    c.box("GatPoly", -d, -d, s + d, STRIP)
    _contact(c, 0, 0)


def _cnt_e(c: Canvas, d: float) -> None:        # Cont on GatPoly to Activ: a gate contacted d past its Activ
    s, e = _r("Cnt.a"), _wide("Cnt.d")
    gate = s + 2 * e
    w = _tie()
    _, right = _mos(c, gate, _wide("Gat.c"), top_cap=d + s + e)
    _contact(c, e, w + d)
    _ptap_right_of(c, right, 0)


def _cnt_f(c: Canvas, d: float) -> None:        # Cont on Activ to GatPoly: a source contact d from its gate
    s, e = _r("Cnt.a"), _wide("Cnt.c")
    _, right = _mos(c, _wide("Gat.a"), _wide("Gat.c"), sd_left=d + s + e)
    _contact(c, -d - s, rules.snap((_tie() - s) / 2))
    _ptap_right_of(c, right, 0)


def _m1_a(c: Canvas, d: float) -> None:         # Metal1 width
    c.box("Metal1", 0, 0, d, STRIP)


def _m1_b(c: Canvas, d: float) -> None:         # Metal1 space (lines below the M1.e width)
    w = _wide("M1.a")
    c.box("Metal1", 0, 0, w, STRIP)
    c.box("Metal1", w + d, 0, 2 * w + d, STRIP)


def _m1_c1(c: Canvas, d: float) -> None:        # Metal1 end cap of Cont: a substrate tie's contact at
    s = _r("Cnt.a")                            # the end of the narrowest Metal1 line over it
    side = rules.snap_up(max(_r("M1.c"), (_r("M1.a") - s) / 2))
    a = _tie()
    c.box("Activ", 0, 0, a, a)
    pe = _wide("pSD.c1")
    c.box("pSD", -pe, -pe, a + pe, a + pe)
    x = y = rules.snap((a - s) / 2)
    c.box("Cont", x, y, x + s, y + s)
    c.box("Metal1", x - side, y + s + d, x + s + side, y - STRIP)


def _m1_d(c: Canvas, d: float) -> None:         # Metal1 area: a Metal1 island d wide
    _, h = area_sides("M1.d", "M1.a")
    c.box("Metal1", 0, 0, d, h)


def _m1_e(c: Canvas, d: float) -> None:         # Metal1 space beside a line wider than M1.e_w over
    wide = rules.snap_up(_r("M1.e_w") + SLACK)  # a run longer than M1.e_cr (STRIP)
    c.box("Metal1", 0, 0, wide, STRIP)
    c.box("Metal1", wide + d, 0, wide + d + _wide("M1.a"), STRIP)


def _via_pads(c: Canvas, x0: float, y0: float, x1: float, y1: float) -> None:
    """Metal1 and Metal2 around the vias in (x0, y0, x1, y1), each clear of its end-cap rule."""
    e1, e2 = _wide("V1.c1"), _wide("M2.c1")
    c.box("Metal1", x0 - e1, y0 - e1, x1 + e1, y1 + e1)
    c.box("Metal2", x0 - e2, y0 - e2, x1 + e2, y1 + e2)


def _v1_a(c: Canvas, d: float) -> None:         # Via1 size: one via between pads
    c.box("Via1", 0, 0, d, d)
    _via_pads(c, 0, 0, d, d)


def _v1_b(c: Canvas, d: float) -> None:         # Via1 space: two vias between shared pads
    v = _r("V1.a")
    c.box("Via1", 0, 0, v, v)
    c.box("Via1", v + d, 0, 2 * v + d, v)
    _via_pads(c, 0, 0, 2 * v + d, v)


def _v1_c1(c: Canvas, d: float) -> None:        # Metal1 end cap of Via1: a via at the end of the
    v, side = _r("V1.a"), _r("V1.c")           # narrowest Metal1 line it fits in (V1.c each side)
    c.box("Via1", 0, 0, v, v)
    c.box("Metal1", -side, -STRIP, v + side, v + d)
    e2 = _wide("M2.c1")
    c.box("Metal2", -e2, -e2, v + e2, v + e2)


def _m2_c1(c: Canvas, d: float) -> None:        # Metal2 end cap of Via1: a via at the end of the
    v = _r("V1.a")                             # narrowest Metal2 line (M2.a wide, M2.c each side)
    side = rules.snap_up(max(_r("M2.c"), (_r("M2.a") - v) / 2))
    c.box("Via1", 0, 0, v, v)
    c.box("Metal2", -side, -STRIP, v + side, v + d)
    e1 = _wide("V1.c1")
    c.box("Metal1", -e1, -e1, v + e1, v + e1)


def _m2_a(c: Canvas, d: float) -> None:         # Metal2 width
    c.box("Metal2", 0, 0, d, STRIP)


def _m2_d(c: Canvas, d: float) -> None:         # Metal2 area: a Metal2 island d wide
    _, h = area_sides("M2.d", "M2.a")
    c.box("Metal2", 0, 0, d, h)


def _m2_b(c: Canvas, d: float) -> None:         # Metal2 space (lines below the M2.e width)
    w = _wide("M2.a")
    c.box("Metal2", 0, 0, w, STRIP)
    c.box("Metal2", w + d, 0, 2 * w + d, STRIP)


def _nw_a(c: Canvas, d: float) -> None:         # NWell width: an NWell strip
    c.box("NWell", 0, 0, d, STRIP)


def _nw_b1(c: Canvas, d: float) -> None:        # PWell between NWells of different nets: each
    _nwell_with_tie(c, 0, 0)                    # NWell has its own tie, contact and Metal1
    a, e = _tie(), _wide("NW.e")
    c.box("NWell", d, -e, d + a + 2 * e, a + e)
    _ntap(c, d + e, 0)


def _pact_in_nwell(c: Canvas, nw_enc: float, psd_enc: float) -> None:
    """P+ Activ (under pSD, psd_enc around it) inside an NWell that reaches nw_enc past its
    left, top and bottom; the NWell also holds its own contacted N+ tie (LU.a) GAP away."""
    a = _tie()
    c.box("Activ", 0, 0, a, a)
    c.box("pSD", -psd_enc, -psd_enc, a + psd_enc, a + psd_enc)
    nx = a + max(psd_enc, _wide("pSD.c")) + GAP
    _ntap(c, nx, 0)
    top = max(nw_enc, _wide("NW.e"))
    c.box("NWell", -nw_enc, -top, nx + a + _wide("NW.e"), a + top)


def _nw_c(c: Canvas, d: float) -> None:         # NWell enclosure of P+ Activ
    _pact_in_nwell(c, d, _wide("pSD.c"))


def _pSD_c(c: Canvas, d: float) -> None:        # pSD enclosure of P+ Activ in NWell
    _pact_in_nwell(c, _wide("NW.c"), d)


def _pSD_i(c: Canvas, d: float) -> None:        # pSD enclosure of a PFET gate: pSD d past the
    gate, cap = _wide("Gat.a"), _wide("Gat.c")  # Activ edge the gate ends on, in a tied NWell
    left, right = _mos(c, gate, cap)
    w, e, below = _tie(), _wide("pSD.c"), _wide("pSD.i")
    c.box("pSD", left - e, -below, right + e, w + d)
    nx = right + e + GAP
    _ntap(c, nx, 0)
    nw = _wide("NW.c")
    c.box("NWell", left - nw, -below - nw, nx + w + _wide("NW.e"), w + d + nw)


def _pSD_j(c: Canvas, d: float) -> None:        # pSD space to an NFET gate: a substrate tie's pSD
    gate = _wide("Gat.a")                      # d above the Activ edge the gate ends on
    left, _ = _mos(c, gate, _wide("Gat.c"))
    pe = _wide("pSD.c1")
    _ptap(c, left + pe, _tie() + d + pe)


def _nw_d(c: Canvas, d: float) -> None:         # NWell space to N+ Activ outside it (in PWell)
    _nwell_with_tie(c, 0, 0)
    a = _tie()
    c.box("Activ", d, 0, d + a, a)
    _ptap_right_of(c, d + a, 0)


def _nw_e(c: Canvas, d: float) -> None:         # NWell enclosure of an N+ tie inside it
    a, e = _tie(), _wide("NW.e")
    c.box("NWell", -d, -e, a + e, a + e)
    _ntap(c, 0, 0)


def _nw_f(c: Canvas, d: float) -> None:         # NWell space to a P+ substrate tie
    _nwell_with_tie(c, 0, 0)
    _ptap(c, d, 0)


def _pSD_c1(c: Canvas, d: float) -> None:       # pSD enclosure of P+ Activ in PWell: a substrate tie
    _ptap(c, 0, 0, psd_enc=d)


def _pSD_d(c: Canvas, d: float) -> None:        # pSD space to N+ Activ in PWell: N+ Activ d left of a tie's pSD
    psd = _ptap(c, 0, 0)
    a = _tie()
    c.box("Activ", psd[0] - d - a, 0, psd[0] - d, a)


# Area rules: the probed dimension is a rectangle's width (area_sides), the past probe a
# grid step narrower; the rule named beside each sets the least side.
AREA = {"Act.d": "Act.a", "M1.d": "M1.a", "M2.d": "M2.a"}

DRAW: dict[str, Callable[[Canvas, float], None]] = {
    "Act.a": _act_a, "Act.b": _act_b, "Act.c": _act_c, "Act.d": _act_d,
    "Gat.a": _gat_a, "Gat.b": _gat_b, "Gat.c": _gat_c, "Gat.d": _gat_d,
    "Cnt.a": _cnt_a, "Cnt.b": _cnt_b, "Cnt.c": _cnt_c, "Cnt.d": _cnt_d, "Cnt.e": _cnt_e, "Cnt.f": _cnt_f,
    "M1.a": _m1_a, "M1.b": _m1_b, "M1.c1": _m1_c1, "M1.d": _m1_d, "M1.e": _m1_e,
    "V1.a": _v1_a, "V1.b": _v1_b, "V1.c1": _v1_c1,
    "M2.a": _m2_a, "M2.b": _m2_b, "M2.c1": _m2_c1, "M2.d": _m2_d,
    "NW.a": _nw_a, "NW.b1": _nw_b1, "NW.c": _nw_c, "NW.d": _nw_d, "NW.e": _nw_e, "NW.f": _nw_f,
    "pSD.c": _pSD_c, "pSD.c1": _pSD_c1, "pSD.d": _pSD_d, "pSD.i": _pSD_i, "pSD.j": _pSD_j,
}


def _to_dbu(x: float, what: str) -> int:
    g = rules.grid()
    steps = x / g
    if abs(steps - round(steps)) > 1e-6:
        raise ProbeError(f"{what}: {x} um is off the {g} um drawing grid")
    return int(round(round(steps) * g / DBU))


def build_sheet(path: Path, names: Iterable[str] = rules.USED,
                steps: Mapping[str, int] | None = None) -> Sheet:
    """Write the probe sheet GDS to `path`: for rule i of `names`, its at-value probe in the
    slot centred at (0, i*PITCH) and its past probe at (PITCH, i*PITCH). The past probe is
    drawn `steps[rule]` grid steps (default 1) past the value."""
    import klayout.db as kdb

    names = list(names)
    missing = [n for n in names if n not in DRAW]
    if missing:
        raise ProbeError(f"no probe drawing for rule(s) {', '.join(missing)}")
    if len(set(names)) != len(names):
        raise ProbeError("a rule is named twice")
    g = rules.grid()
    ly = kdb.Layout()
    ly.dbu = DBU
    top = ly.create_cell(TOP)
    layer_index: dict[str, int] = {}
    probes: list[Probe] = []
    values: dict[str, float] = {}
    for row, name in enumerate(names):
        value = rules.rule(name)
        values[name] = value
        n = 1 if steps is None else steps.get(name, 1)
        at, height = value, 1.0
        if name in AREA:
            at, height = area_sides(name, AREA[name])
        for col, (kind, d) in enumerate((("at", at), ("past", round(at - n * g, 6)))):
            c = Canvas()
            DRAW[name](c, d)
            l, b, r, t = c.bbox()
            if max(r - l, t - b) > PITCH - 2 * KEEP:
                raise ProbeError(f"probe {name} ({kind}) is {r - l:.3f} x {t - b:.3f} um: "
                                 f"larger than its slot allows ({PITCH} um less {KEEP} um each side)")
            cx, cy = col * PITCH, row * PITCH
            dx, dy = rules.snap(cx - (l + r) / 2), rules.snap(cy - (b + t) / 2)
            for lname, x0, y0, x1, y1 in c.boxes:
                if lname not in layer_index:
                    layer_index[lname] = ly.layer(*tech.layer(lname))
                box = kdb.Box(_to_dbu(x0 + dx, name), _to_dbu(y0 + dy, name),
                              _to_dbu(x1 + dx, name), _to_dbu(y1 + dy, name))
                top.shapes(layer_index[lname]).insert(box)
            h = PITCH / 2
            shown = round(d * height, 6) if name in AREA else d
            probes.append(Probe(name, kind, shown, (cx - h, cy - h, cx + h, cy + h)))
    path.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(path))
    return Sheet(path, TOP, probes, values)


# the kit's runner

@dataclass
class DeckRun:
    command: list[str]
    returncode: int
    output: Path                 # run_drc.py's stdout and stderr
    database: Path | None        # the merged result database, when the run produced one
    problem: str | None          # why the run cannot be trusted, or None
    seconds: float


def run_drc_script() -> Path:
    p = tech.klayout_tech() / "drc" / "run_drc.py"
    if not p.is_file():
        raise KitError(f"{p}: the kit's DRC runner is not there")
    return p


def kit_python() -> str:
    exe = os.environ.get("PYTHON_EXE")
    if not exe:
        raise KitError("PYTHON_EXE is not set: it must name the Python that runs the kit's run_drc.py")
    if shutil.which(exe) is None:
        raise KitError(f"PYTHON_EXE={exe}: no such program")
    return exe


def run_deck(gds: Path, top: str, run_dir: Path, jobs: int = 1) -> DeckRun:
    """Run the kit's run_drc.py once over `gds` (extra rules on, density off, one part,
    `jobs` KLayout threads). The deck exits 1 whenever it finds violations, which a probe
    sheet always has: so rc 1 is accepted only with the deck's own "violations" verdict,
    rc 0 only with its "passed" verdict, and both only when each deck's log ends in its
    completion line and the merged database exists. A run still going after DECK_TIMEOUT
    seconds is killed and fails."""
    if jobs < 1:
        raise ProbeError(f"jobs must be at least 1, not {jobs}")
    gds, run_dir = Path(gds).resolve(), Path(run_dir).resolve()
    cmd = [kit_python(), str(run_drc_script()), f"--path={gds}", f"--run_dir={run_dir}",
           f"--topcell={top}", "--no_density", "--mp=1", f"--density_thr={jobs}"]
    run_dir.mkdir(parents=True, exist_ok=True)
    stem = gds.stem
    database = run_dir / f"{stem}_{top}_full.lyrdb"
    logs = [run_dir / f"{stem}_{top}_main.log", run_dir / f"{stem}_{top}_sg13g2_maximal.log"]
    for stale in [database, *logs]:        # never read a previous run's results
        stale.unlink(missing_ok=True)
    out = run_dir / "run_drc.out"
    t0 = time.monotonic()
    timed_out = False
    with out.open("w") as fh:
        try:
            proc = subprocess.Popen(cmd, stdout=fh, stderr=subprocess.STDOUT, cwd=run_dir,
                                    start_new_session=True)
        except OSError as e:
            raise ProbeError(f"cannot start {cmd[0]} {cmd[1]}: {e}") from None
        # run_drc.py starts KLayout in child processes, so a time-out or an interrupt
        # kills the whole process group
        try:
            rc = proc.wait(timeout=DECK_TIMEOUT)
        except BaseException as e:
            try:
                os.killpg(proc.pid, signal.SIGKILL)
            except ProcessLookupError:
                pass
            rc = proc.wait()
            if not isinstance(e, subprocess.TimeoutExpired):
                raise
            timed_out = True
    seconds = time.monotonic() - t0
    text = out.read_text(errors="replace")
    problem = None
    if timed_out:
        problem = f"run_drc.py timed out: still running after {DECK_TIMEOUT:g} s (DECK_TIMEOUT), killed"
    elif rc not in (0, 1):
        problem = f"run_drc.py exited {rc}"
    elif rc == 1 and VIOLATIONS not in text:
        problem = "run_drc.py exited 1 without the deck's violations verdict"
    elif rc == 0 and PASSED not in text:
        problem = "run_drc.py exited 0 without the deck's passed verdict"
    elif "Traceback" in text or "generated an exception" in text or "Skipping" in text:
        problem = "run_drc.py reported an error"
    else:
        for log in logs:
            if not log.is_file():
                problem = f"{log}: deck log missing"
                break
            if not DECK_LOG_DONE.search(log.read_text(errors="replace")):
                problem = f"{log}: the deck did not finish"
                break
    if problem is None and not database.is_file():
        problem = f"{database}: result database missing"
    if problem is not None:
        tail = "\n".join(text.strip().splitlines()[-5:])
        problem = f"{problem} (see {out}):\n{tail}"
    return DeckRun(cmd, rc, out, database if database.is_file() else None, problem, seconds)


# the results

@dataclass(frozen=True)
class Marker:
    rule: str
    cell: str
    bbox: tuple[float, float, float, float]


@dataclass
class Rdb:
    path: Path
    top: str
    categories: set[str]
    markers: list[Marker]


_PAIR = re.compile(r"(-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?),(-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)")
_GEOMETRY = {"polygon", "box", "edge", "edge-pair", "path", "point", "text"}
_PLAIN = {"float", "int", "string"}             # values with no place: read past, never counted


def _category_name(text: str) -> str:
    parts = re.findall(r"'([^']*)'", text)
    return ".".join(parts) if parts and re.fullmatch(r"'[^']*'(\.'[^']*')*", text) else text


def _declared(node: ET.Element | None, prefix: str = "") -> set[str]:
    out: set[str] = set()
    if node is None:
        return out
    for cat in node.findall("category"):
        name = (cat.findtext("name") or "").strip()
        if not name:
            continue
        full = prefix + name
        out.add(full)
        out |= _declared(cat.find("categories"), full + ".")
    return out


def parse_lyrdb(path: Path) -> Rdb:
    """Categories and markers (rule, cell, bounding box in um) of a KLayout result database.
    Anything it cannot read fails naming the file: a value with no coordinates, an item
    whose category is not declared, a missing section."""
    try:
        root = ET.parse(path).getroot()
    except FileNotFoundError:
        raise ProbeError(f"{path}: result database not found") from None
    except (ET.ParseError, OSError) as e:
        raise ProbeError(f"{path}: cannot read the result database ({e})") from None
    if root.tag != "report-database":
        raise ProbeError(f"{path}: not a KLayout report database (root <{root.tag}>)")
    cats, items = root.find("categories"), root.find("items")
    if cats is None or items is None:
        raise ProbeError(f"{path}: no <categories> or <items> section")
    declared = _declared(cats)
    if not declared:
        raise ProbeError(f"{path}: no categories declared")
    top = (root.findtext("top-cell") or "").strip()
    markers: list[Marker] = []
    for no, item in enumerate(items.findall("item"), 1):
        raw = (item.findtext("category") or "").strip()
        name = _category_name(raw)
        if name not in declared:
            raise ProbeError(f"{path}: item {no} has category {raw!r}, which is not declared")
        xs: list[float] = []
        ys: list[float] = []
        values = item.find("values")
        for v in ([] if values is None else values.findall("value")):
            text = (v.text or "").strip()
            kind, _, body = text.partition(":")
            kind = kind.strip()
            if kind in _GEOMETRY:
                pairs = _PAIR.findall(body)
                if not pairs:
                    raise ProbeError(f"{path}: item {no} ({name}): no coordinates in {text!r}")
                xs += [float(p[0]) for p in pairs]
                ys += [float(p[1]) for p in pairs]
            elif kind not in _PLAIN:
                raise ProbeError(f"{path}: item {no} ({name}): cannot read value {text!r}")
        if not xs:
            raise ProbeError(f"{path}: item {no} ({name}) has no marker geometry")
        cell = (item.findtext("cell") or "").strip()
        markers.append(Marker(name, cell, (min(xs), min(ys), max(xs), max(ys))))
    return Rdb(path, top, declared, markers)


def attribute(markers: Iterable[Marker], probes: list[Probe], top: str
              ) -> tuple[dict[int, list[Marker]], list[Marker]]:
    """({probe index: its markers}, markers that no probe's slot holds). A marker in a cell
    other than the flat sheet's top cell cannot be placed and is left over."""
    by_probe: dict[int, list[Marker]] = {i: [] for i in range(len(probes))}
    left: list[Marker] = []
    for m in markers:
        hits = [i for i, p in enumerate(probes) if m.cell == top and p.holds(m.bbox)]
        if len(hits) == 1:
            by_probe[hits[0]].append(m)
        else:
            left.append(m)
    return by_probe, left


@dataclass
class RuleResult:
    rule: str
    value: float
    past: float
    source: str
    at_verdict: str
    past_verdict: str
    ok: bool


def decide(rule: str, at_rules: Iterable[str], past_rules: Iterable[str],
           declared: set[str]) -> tuple[bool, str, str]:
    """(confirmed, at-value verdict, past verdict): confirmed when the at-value probe has no
    marker of any rule and the past probe is marked under `rule` itself."""
    at_set, past_set = sorted(set(at_rules)), sorted(set(past_rules))
    at_ok = not at_set
    at_v = "clean" if at_ok else "marked " + ",".join(at_set)
    if rule not in declared:
        return False, at_v, f"the deck has no rule {rule}"
    past_ok = rule in past_set
    past_v = (f"marked {rule}" if past_ok else
              f"{rule} not reported" + (f" (marked {','.join(past_set)})" if past_set else " (clean)"))
    return at_ok and past_ok, at_v, past_v


@dataclass
class ProbeResult:
    run_dir: Path
    sheet: Path
    results: list[RuleResult]
    problem: str | None = None                  # a run-level failure, or None
    unattributed: list[Marker] = field(default_factory=list)
    seconds: float = 0.0
    report: Path | None = None

    @property
    def ok(self) -> bool:
        return (self.problem is None and not self.unattributed and bool(self.results)
                and all(r.ok for r in self.results))


def _source(name: str) -> str:
    return str(rules.source(name).relative_to(tech.klayout_tech()))


def judge(sheet: Sheet, rdb: Rdb) -> tuple[list[RuleResult], list[Marker]]:
    by_probe, left = attribute(rdb.markers, sheet.probes, sheet.top)
    out: list[RuleResult] = []
    for name, value in sheet.values.items():
        at_i = next(i for i, p in enumerate(sheet.probes) if p.rule == name and p.kind == "at")
        past_i = next(i for i, p in enumerate(sheet.probes) if p.rule == name and p.kind == "past")
        ok, at_v, past_v = decide(name, (m.rule for m in by_probe[at_i]),
                                  (m.rule for m in by_probe[past_i]), rdb.categories)
        out.append(RuleResult(name, value, sheet.probes[past_i].drawn, _source(name), at_v, past_v, ok))
    return out, left


def run_probe(out_dir: Path, rules: Iterable[str] = rules.USED, jobs: int = 1,
              steps: Mapping[str, int] | None = None) -> ProbeResult:
    """Build the sheet in out_dir, run the kit's deck over it once, judge every rule, and
    write the report (rules_probe.txt and .json) beside them."""
    names = list(rules)
    # absolute: the deck runs with its run folder as working directory
    out_dir = Path(out_dir).resolve()
    out_dir.mkdir(parents=True, exist_ok=True)
    t0 = time.monotonic()
    sheet = build_sheet(out_dir / SHEET, names, steps)
    run = run_deck(sheet.gds, sheet.top, out_dir / "drc", jobs)
    result = ProbeResult(out_dir, sheet.gds, [], run.problem)
    if run.problem is None and run.database is not None:
        try:
            rdb = parse_lyrdb(run.database)
            if rdb.top != sheet.top:
                raise ProbeError(f"{run.database}: top cell {rdb.top!r}, not {sheet.top!r}")
            result.results, result.unattributed = judge(sheet, rdb)
        except ProbeError as e:
            result.problem = str(e)
    if result.problem is not None:
        result.results = [RuleResult(n, sheet.values[n], next(p.drawn for p in sheet.probes
                                     if p.rule == n and p.kind == "past"), _source(n),
                                     "no result", "no result", False) for n in names]
    result.seconds = time.monotonic() - t0
    result.report = write_report(result, run)
    return result


def table(result: ProbeResult) -> str:
    rows = [("rule", "value", "past", "source", "at-value probe", "past probe", "result")]
    for r in result.results:
        rows.append((r.rule, f"{r.value:g}", f"{r.past:g}", r.source, r.at_verdict, r.past_verdict,
                     "confirmed" if r.ok else "FAILED"))
    widths = [max(len(row[i]) for row in rows) for i in range(len(rows[0]))]
    lines = ["  ".join(c.ljust(w) for c, w in zip(row, widths)).rstrip() for row in rows]
    for m in result.unattributed:
        lines.append(f"FAILED: marker {m.rule} in cell {m.cell} at {m.bbox} lies in no probe's slot")
    if result.problem:
        lines.append(f"FAILED: {result.problem}")
    n_ok = sum(r.ok for r in result.results)
    lines.append(f"{n_ok} of {len(result.results)} rules confirmed; "
                 f"{'all confirmed' if result.ok else 'probe FAILED'} ({result.seconds:.1f} s)")
    return "\n".join(lines)


def write_report(result: ProbeResult, run: DeckRun) -> Path:
    txt = result.run_dir / "rules_probe.txt"
    head = [f"# rules probe: sheet {result.sheet}, run {' '.join(run.command)}",
            f"# kit {tech.kit_root()}, grid {rules.grid()} um, deck exit {run.returncode}, "
            f"deck {run.seconds:.1f} s"]
    txt.write_text("\n".join(head) + "\n" + table(result) + "\n")
    data = {
        "sheet": str(result.sheet), "command": run.command, "returncode": run.returncode,
        "database": str(run.database) if run.database else None, "problem": result.problem,
        "seconds": round(result.seconds, 1), "ok": result.ok,
        "unattributed": [{"rule": m.rule, "cell": m.cell, "bbox": m.bbox} for m in result.unattributed],
        "rules": [r.__dict__ for r in result.results],
    }
    (result.run_dir / "rules_probe.json").write_text(json.dumps(data, indent=1) + "\n")
    return txt


def probe_main(out_dir: Path | str, jobs: int = 1) -> int:
    """What `blstash rules --probe --out DIR` runs: prints the per-rule table; 0 only when
    every rule in rules.USED is confirmed. A KitError propagates."""
    result = run_probe(Path(out_dir), rules.USED, jobs)
    print(table(result))
    print(f"report: {result.report}")
    return 0 if result.ok else 1
