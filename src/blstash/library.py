"""The cells the library offers now, and building their views into a folder."""
from __future__ import annotations

from pathlib import Path

from . import template, views
from .cells import hdrsw, iso, rdff, rlat
from .errors import BlstashError

# name -> cell family module (each has NAME, netlist(), layout(), and SITES or sites())
CELLS = {iso.NAME: iso, hdrsw.NAME: hdrsw, rlat.R2.NAME: rlat.R2}

# circuits whose netlist is written but whose layout is not drawn yet: `build --all` writes
# their schematics alone, for the benches that hold them to their rows
CIRCUITS = {rdff.NAME: rdff}


def unknown(name: str) -> BlstashError:
    from .api import NotBuilt
    if name in CIRCUITS:
        return NotBuilt(f"{name} is not drawn yet, so it has no layout or views but its schematic "
                        f"(signoff/pending: brief:cell:{name})")
    return BlstashError(f"unknown cell {name!r}; the cells that exist: {', '.join(sorted(CELLS))}")


def area_um2(name: str) -> float:
    if name not in CELLS:
        raise unknown(name)
    mod = CELLS[name]
    sites = mod.sites() if hasattr(mod, "sites") else mod.SITES
    return sites * template.site_w() * template.cell_h() / 1e6


def build_cell(name: str, out: Path) -> dict[str, Path]:
    """Write out/gds/NAME.gds, out/lef/NAME.lef, out/spice/NAME.spice and out/verilog/NAME.v."""
    from . import schematic
    if name not in CELLS:
        raise unknown(name)
    mod = CELLS[name]
    nl = mod.netlist()
    paths = {k: out / k / f"{name}.{ext}" for k, ext in
             (("gds", "gds"), ("lef", "lef"), ("spice", "spice"), ("verilog", "v"))}
    for p in paths.values():
        p.parent.mkdir(parents=True, exist_ok=True)
    mod.layout().write_gds(paths["gds"])
    paths["lef"].write_text(views.lef(paths["gds"], nl))
    paths["spice"].write_text(schematic.spice(nl))
    paths["verilog"].write_text(views.verilog(nl))
    return paths


def write_schematic(name: str, out: Path) -> Path:
    """out/spice/NAME.spice of a circuit not drawn yet."""
    from . import schematic
    path = out / "spice" / f"{name}.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(schematic.spice(CIRCUITS[name].netlist()))
    return path


def write_site(out: Path) -> Path:
    text = template.site_lef()       # reads the kit first: nothing is written if it fails
    p = out / "lef" / f"{template.SITE_NAME}.lef"
    p.parent.mkdir(parents=True, exist_ok=True)
    p.write_text(text)
    return p
