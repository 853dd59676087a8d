"""A flat cell drawn in integer nm on the kit's drawing grid.

Every cell is drawn flat (one top cell, labels in it), as signoff's drawn checks want.
Shapes go into a KLayout database (klayout.db, the geometry kernel under gdsfactory),
which writes GDS in a fraction of a second; importing gdsfactory itself takes seconds,
so only the Python API pays for it, when it asks for a gdsfactory Component.
"""
from __future__ import annotations

from . import rules, tech
from .errors import BlstashError


def nm(name: str) -> int:
    """A kit rule's value in integer nanometres: layouts are computed in nm so that no
    rounding creeps in; rule('Gat.a') 0.13 um -> 130."""
    return round(rules.rule(name) * 1000)


def grid_nm() -> int:
    return round(rules.grid() * 1000)


def ceil_grid(v: float) -> int:
    """v in nm rounded up to the kit's drawing grid."""
    g = grid_nm()
    return int(-(-v // g) * g)


def on_grid(v: int) -> int:
    """A coordinate in nm, checked against the kit's drawing grid."""
    if not isinstance(v, int) or v % grid_nm():
        raise BlstashError(f"drawn coordinate {v} nm is off the kit's {grid_nm()} nm grid")
    return v


class Canvas:
    DBU = 0.001   # database unit in um: 1 nm, the unit the kit's GDS uses

    def __init__(self, name: str):
        import klayout.db as kdb
        self.name = name
        self.layout = kdb.Layout()
        self.layout.dbu = self.DBU
        self.top = self.layout.create_cell(name)
        self.pins: list[tuple[str, str, tuple[int, int, int, int]]] = []

    def _layer(self, layer: str, purpose: str) -> int:
        l, d = tech.layer(layer, purpose)
        return self.layout.layer(l, d)

    def rect(self, layer: str, x0: int, y0: int, x1: int, y1: int, purpose: str = "drawing"):
        """A rectangle in nm; returns its box (x0, y0, x1, y1) in nm."""
        import klayout.db as kdb
        x0, y0, x1, y1 = min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)
        if x1 - x0 <= 0 or y1 - y0 <= 0:
            raise BlstashError(f"{self.name}: empty {layer} rectangle ({x0},{y0};{x1},{y1}) nm")
        for v in (x0, y0, x1, y1):
            on_grid(v)
        self.top.shapes(self._layer(layer, purpose)).insert(kdb.Box(x0, y0, x1, y1))
        return (x0, y0, x1, y1)

    def pin(self, net: str, layer: str, x0: int, y0: int, x1: int, y1: int):
        """Metal drawn, the same box on the pin purpose, and the net's text label in it."""
        import klayout.db as kdb
        box = self.rect(layer, x0, y0, x1, y1)
        self.rect(layer, *box, purpose="pin")
        xc, yc = (box[0] + box[2]) // 2, (box[1] + box[3]) // 2
        self.top.shapes(self._layer(layer, "text")).insert(kdb.Text(net, kdb.Trans(xc, yc)))
        self.pins.append((net, layer, box))
        return box

    def label(self, net: str, layer: str, x: int, y: int):
        """A net's text label on the layer's text purpose, with no pin shape."""
        import klayout.db as kdb
        self.top.shapes(self._layer(layer, "text")).insert(kdb.Text(net, kdb.Trans(x, y)))

    def outline(self, width: int, height: int):
        self.rect("prBoundary", 0, 0, width, height, purpose="boundary")

    def write_gds(self, path) -> None:
        self.layout.write(str(path))

    def component(self):
        """The cell as a gdsfactory Component (the public API's return type)."""
        from . import pdk
        pdk.activate()
        import gdsfactory as gf
        c = gf.Component(name=self.name)
        for li in self.layout.layer_indexes():
            info = self.layout.get_info(li)
            for s in self.top.shapes(li).each():
                if s.is_text():
                    t = s.dtext
                    c.add_label(t.string, position=(t.x, t.y), layer=(info.layer, info.datatype))
                else:
                    c.add_polygon([(p.x, p.y) for p in s.dpolygon.each_point_hull()],
                                  layer=(info.layer, info.datatype))
        return c


class Frame:
    """A canvas seen through a mirror: x -> x0 + x (x0 - x with flip_x), y -> y (height - y
    with a height given). Drawing calls take and return the frame's own coordinates, so
    that one drawer serves both halves of a cell."""

    def __init__(self, cv: Canvas, x0: int = 0, flip_x: bool = False, height: int | None = None):
        self.cv, self.x0, self.flip_x, self.height = cv, x0, flip_x, height

    def x(self, v: int) -> int:
        return self.x0 - v if self.flip_x else self.x0 + v

    def y(self, v: int) -> int:
        return v if self.height is None else self.height - v

    def box(self, x0: int, y0: int, x1: int, y1: int) -> tuple[int, int, int, int]:
        xs, ys = sorted((self.x(x0), self.x(x1))), sorted((self.y(y0), self.y(y1)))
        return xs[0], ys[0], xs[1], ys[1]

    def rect(self, layer: str, x0: int, y0: int, x1: int, y1: int, purpose: str = "drawing"):
        self.cv.rect(layer, *self.box(x0, y0, x1, y1), purpose=purpose)
        return min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)

    def pin(self, net: str, layer: str, x0: int, y0: int, x1: int, y1: int):
        self.cv.pin(net, layer, *self.box(x0, y0, x1, y1))
        return min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)
