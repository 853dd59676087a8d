"""The double-height template; all lengths in nm."""
from __future__ import annotations

import functools
import re

from . import rules, tech
from .canvas import Canvas, grid_nm, nm
from .errors import BlstashError, KitError

SITE_NAME = "bl_site"
RAIL_W = 440          # design choice: the kit cells' rail width, so our rails join theirs
STRIPE_W = 440        # design choice: the VDDR stripe as wide as a rail


@functools.lru_cache(maxsize=None)
def core_site() -> tuple[int, int]:
    """(width, height) in nm of the kit's CoreSite, read from the kit's cell LEF."""
    lef = tech.kit_root() / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_stdcell.lef"
    text = tech.read_kit_file(lef)
    # the SIZE line inside the SITE block, never one of a MACRO after it
    site = re.search(r"^\s*SITE\s+CoreSite\b(.*?)^\s*END\s+CoreSite\b", text, re.S | re.M)
    number = r"([0-9]+(?:\.[0-9]+)?)"
    m = site and re.search(rf"^\s*SIZE\s+{number}\s+BY\s+{number}\s*;", site[1], re.M)
    if not m or float(m[1]) <= 0 or float(m[2]) <= 0:
        raise KitError(f"{lef}: no 'SITE CoreSite ... SIZE W BY H' with both above zero")
    return round(float(m[1]) * 1000), round(float(m[2]) * 1000)


def site_w() -> int:
    return core_site()[0]


def row_h() -> int:
    return core_site()[1]


def cell_h() -> int:
    """bl_site's height: two kit rows."""
    return 2 * row_h()


def stripe_x() -> int:
    """Centre of the VDDR stripe: the first site-column line inside the cell."""
    return site_w()


def stripe_y() -> tuple[int, int]:
    """The stripe ends M2.b short of a Metal2 pad as tall as a VSS rail, the size taken for
    the pad of a via stack from the rail up to a strap (pdngen's, under a Metal4 VSS
    strap). Stripes of cells stacked one double row apart then keep M2.b too (review R2):
    430 .. 7130."""
    end = RAIL_W // 2 + nm("M2.b")
    return end, cell_h() - end


def keepout() -> int:
    """Least distance from a cell side to a VDDR NWell island (review R1)."""
    return round(rules.island_keepout() * 1000)


def tap_h() -> int:
    """Substrate-tie Activ height: one contact with its Activ enclosure."""
    return nm("Cnt.a") + 2 * nm("Cnt.c")


def nmos_edge() -> int:
    """Least distance from a VSS rail's centre line to an NMOS Activ edge beside it: the
    gate end cap clears the ptap (Gat.d) and the gate keeps pSD.j from the tap's pSD."""
    th = tap_h() // 2
    return max(th + nm("Gat.d") + nm("Gat.c"), th + nm("pSD.c1") + nm("pSD.j"))


def strap_gap() -> int:
    """Metal1 space from a rail to a strap that runs beside it: the rail is wider than
    M1.e's width, so M1.e, not M1.b, holds over a long run."""
    return max(nm("M1.b"), nm("M1.e"))


def via1_pad() -> int:
    """Metal1 (and Metal2) square around a Via1 with the end-cap enclosure on all sides."""
    return nm("V1.a") + 2 * max(nm("V1.c1"), nm("M2.c1"))


def frame(cv: Canvas, n_sites: int) -> int:
    """Outline, the three rails with their pins, ptaps under both VSS rails and the VDDR
    stripe. Returns the cell width in nm."""
    w, h = n_sites * site_w(), cell_h()
    cv.outline(w, h)
    half = RAIL_W // 2
    cv.pin("VSS", "Metal1", 0, -half, w, half)
    cv.pin("VDDV", "Metal1", 0, row_h() - half, w, row_h() + half)
    cv.pin("VSS", "Metal1", 0, h - half, w, h + half)
    th = tap_h()
    for yc in (0, h):
        # ptap: P+ Activ the cell's full width (it joins the neighbour's), one contact per site
        cv.rect("Activ", 0, yc - th // 2, w, yc + th // 2)
        e = nm("pSD.c1")
        cv.rect("pSD", -e, yc - th // 2 - e, w + e, yc + th // 2 + e)
        a = nm("Cnt.a")
        for k in range(n_sites):
            x0 = k * site_w() + (site_w() - a) // 2
            cv.rect("Cont", x0, yc - a // 2, x0 + a, yc + a // 2)
    sx, (sy0, sy1) = stripe_x(), stripe_y()
    cv.pin("VDDR", "Metal2", sx - STRIPE_W // 2, sy0, sx + STRIPE_W // 2, sy1)
    return w


def stripe_via(cv: Canvas, yc: int) -> tuple[int, int, int, int]:
    """A Via1 from a Metal1 strap to the VDDR stripe, centred at (stripe_x, yc); returns
    the Metal1 pad it needs (the caller's strap covers it)."""
    a, p = nm("V1.a"), via1_pad()
    x = stripe_x()
    cv.rect("Via1", x - a // 2, yc - a // 2, x + a // 2, yc + a // 2)
    return (x - p // 2, yc - p // 2, x + p // 2, yc + p // 2)


def stripe_vias(cv, y0: int, y1: int) -> int:
    """A column of Via1s, V1.b apart and centred, on the VDDR stripe between the edges of
    a Metal1 pad that spans y0 .. y1 under it (end caps V1.c1). Returns how many."""
    a, b, e = nm("V1.a"), nm("V1.b"), nm("V1.c1")
    n = (y1 - y0 - 2 * e - a) // (a + b) + 1
    if n < 1:
        raise BlstashError(f"a Metal1 pad {y1 - y0} nm tall holds no Via1")
    span = n * a + (n - 1) * b
    g = grid_nm()
    start = y0 + (y1 - y0 - span) // 2 // g * g
    x = stripe_x()
    for k in range(n):
        y = start + k * (a + b)
        cv.rect("Via1", x - a // 2, y, x + a // 2, y + a)
    return n


def strap_room(cv: Canvas, box: tuple[int, int, int, int], width: int) -> None:
    """A vertical Metal2 VSS strap's box keeps M2.b from the cell's other Metal2 and half of
    it from the cell's right side, so that the same strap in a mirrored neighbour keeps M2.b."""
    import klayout.db as kdb
    if box[2] > width - nm("M2.b") // 2:
        raise BlstashError(f"{cv.name}: no room for the VSS strap between x = {box[0]} nm and the "
                           f"cell's side at {width} nm")
    metal2 = kdb.Region(cv.top.shapes(cv.layout.layer(*tech.layer("Metal2"))))
    if not (kdb.Region(kdb.Box(*box)).sized(nm("M2.b")) & metal2).is_empty():
        raise BlstashError(f"{cv.name}: the VSS strap at x = {box[0]} nm lies within M2.b of other Metal2")


def vss_strap(cv: Canvas, x0: int, width: int) -> tuple[int, int, int, int]:
    """A Metal2 VSS pin one Via1 pad wide from x0 that joins the two VSS rails inside the
    cell: it spans the VDDR stripe's height, with a Via1 at each end on a Metal1 tab that
    rises from the rail. Like the stripe it ends M2.b short of a pad as tall as the rail, so
    it never meets the Metal2 of a cell in the double row above or below. Returns its box."""
    import klayout.db as kdb
    half, h, p = RAIL_W // 2, cell_h(), via1_pad()
    y0, y1 = stripe_y()
    box = (x0, y0, x0 + p, y1)
    strap_room(cv, box, width)
    tabs = [(x0, half, x0 + p, y0 + p), (x0, h - y0 - p, x0 + p, h - half)]
    rails = kdb.Region([kdb.Box(0, -half, width, half), kdb.Box(0, h - half, width, h + half)])
    metal1 = kdb.Region(cv.top.shapes(cv.layout.layer(*tech.layer("Metal1"))))
    near = kdb.Region([kdb.Box(*t) for t in tabs]).sized(strap_gap())
    if not (near & (metal1 - rails)).is_empty():
        raise BlstashError(f"{cv.name}: a Metal1 tab of the VSS strap at x = {x0} nm lies within "
                           f"{strap_gap()} nm of other Metal1")
    cv.pin("VSS", "Metal2", *box)
    a, xc = nm("V1.a"), x0 + p // 2
    for tab, yc in zip(tabs, (y0 + p // 2, h - y0 - p // 2)):
        cv.rect("Metal1", *tab)
        cv.rect("Via1", xc - a // 2, yc - a // 2, xc + a // 2, yc + a // 2)
    return box


def site_lef() -> str:
    w, h = site_w(), cell_h()
    return (
        "# Generated by blstash (src/blstash/template.py); do not edit.\n"
        "VERSION 5.8 ;\n"
        "BUSBITCHARS \"[]\" ;\n"
        "DIVIDERCHAR \"/\" ;\n\n"
        f"SITE {SITE_NAME}\n"
        "  CLASS CORE ;\n"
        "  SYMMETRY X Y ;\n"
        f"  SIZE {w / 1000:.2f} BY {h / 1000:.2f} ;\n"
        f"END {SITE_NAME}\n\n"
        "END LIBRARY\n"
    )
