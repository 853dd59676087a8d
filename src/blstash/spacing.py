"""Critical radius of the balloon's failing sets: the least disc that touches a source/drain
diffusion of every node of a set, read from the cell's GDS."""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import balloon as bl
from . import tech
from .cells.rlat import node_nets
from .views import read_gds
from .errors import BlstashError

# design choice: the solver's answer is at most this far above the exact radius (nm), well
# inside the 1 nm the report prints
TOLERANCE = 0.1

# most search squares one radius may examine; the search ends long before this on a cell
SQUARE_LIMIT = 2_000_000

# squares evaluated at once, to bound the distance table's memory
CHUNK = 4096

Rect = tuple[float, float, float, float]


def radius(groups: list[list[Rect]]) -> tuple[float, list[int]]:
    """The least r (nm) such that a disc of radius r meets at least one rectangle of every
    group, and for each group the index of the rectangle that disc meets.

    The centre is found by branch and bound over squares of the plane. A square's bound is
    the largest, over groups, of the least distance from the square to a rectangle of the
    group, so that no point of the square can do better; its centre gives a disc that is
    achieved. Squares whose bound cannot beat the best disc by TOLERANCE are dropped and
    the rest split in four.
    """
    if not groups:
        raise BlstashError("radius: no groups given")
    flat, starts = [], []
    for i, group in enumerate(groups):
        if not group:
            raise BlstashError(f"radius: group {i} has no rectangle")
        starts.append(len(flat))
        for rect in group:
            if len(rect) != 4 or rect[0] > rect[2] or rect[1] > rect[3]:
                raise BlstashError(f"radius: group {i}: {rect!r} is not (x0, y0, x1, y1) with x0 <= x1, y0 <= y1")
            flat.append(rect)
    rects = np.array(flat, dtype=float)
    starts = np.array(starts)

    # the best centre lies in the rectangles' bounding box, since moving a point into the
    # box brings it no further from any rectangle
    x0, y0 = rects[:, 0].min(), rects[:, 1].min()
    side = max(rects[:, 2].max() - x0, rects[:, 3].max() - y0)
    corners = np.array([[x0, y0]])
    best, centre = np.inf, corners[0]
    examined = 0
    while len(corners):
        examined += len(corners)
        if examined > SQUARE_LIMIT:
            raise BlstashError(f"radius: more than {SQUARE_LIMIT} search squares for {len(groups)} groups "
                               f"of {len(flat)} rectangles")
        middles = corners + side / 2
        reach = _farthest(middles, middles, rects, starts)
        i = int(np.argmin(reach))
        if reach[i] < best:
            best, centre = float(reach[i]), middles[i]
        bound = _farthest(corners, corners + side, rects, starts)
        corners = corners[bound < best - TOLERANCE]
        side /= 2
        corners = np.concatenate([corners + (dx, dy) for dx in (0, side) for dy in (0, side)])

    dist = _distance(centre[None, :], centre[None, :], rects)[0]
    ends = list(starts[1:]) + [len(flat)]
    chosen = [int(np.argmin(dist[a:b])) for a, b in zip(starts, ends)]
    return best, chosen


def _distance(low, high, rects):
    """Distance from each box [low, high] to each rectangle (0 where they meet)."""
    dx = np.maximum(np.maximum(rects[None, :, 0] - high[:, None, 0], low[:, None, 0] - rects[None, :, 2]), 0)
    dy = np.maximum(np.maximum(rects[None, :, 1] - high[:, None, 1], low[:, None, 1] - rects[None, :, 3]), 0)
    return np.hypot(dx, dy)


def _farthest(low, high, rects, starts):
    """For each box, the largest over groups of the least distance to a rectangle of the group."""
    out = np.empty(len(low))
    for a in range(0, len(low), CHUNK):
        dist = _distance(low[a:a + CHUNK], high[a:a + CHUNK], rects)
        out[a:a + CHUNK] = np.minimum.reduceat(dist, starts, axis=1).max(axis=1)
    return out


def diffusions(gds_path, cell: str, nets) -> dict[str, list[tuple[int, int, int, int]]]:
    """{net: rectangles (nm) of its source/drain pieces} for each net asked for.

    Source/drain pieces are Activ minus GatPoly. Nets are traced through Cont to Metal1 and
    GatPoly, and through Via1 to Metal2, and take their names from the Metal1 and Metal2
    text labels.
    """
    import klayout.db as kdb

    path = Path(gds_path)
    ly, top = read_gds(path, cell)
    top.flatten(True)

    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(ly, top, []))

    # find_layer gives None for a layer the file lacks, which KLayout would take as the
    # first layer of the file: an absent layer becomes an empty one instead
    def region(name, purpose="drawing"):
        index = ly.find_layer(*tech.layer(name, purpose))
        return l2n.make_layer(name) if index is None else l2n.make_polygon_layer(index, name)

    activ, poly, cont = region("Activ"), region("GatPoly"), region("Cont")
    metal1, via1, metal2 = region("Metal1"), region("Via1"), region("Metal2")
    pieces = activ - poly
    l2n.register(pieces, "sd")
    for layer in (pieces, poly, cont, metal1, via1, metal2):
        l2n.connect(layer)
    for a, b in ((pieces, cont), (poly, cont), (cont, metal1), (metal1, via1), (via1, metal2)):
        l2n.connect(a, b)
    l2n.extract_netlist()

    # labels, each placed on the net of the metal under it
    named: dict[int, tuple[str, object]] = {}
    found: dict[str, dict[int, object]] = {}
    for metal, layer in (("Metal1", metal1), ("Metal2", metal2)):
        index = ly.find_layer(*tech.layer(metal, "text"))
        if index is None:
            continue
        it = top.begin_shapes_rec(index)
        while not it.at_end():
            shape = it.shape()
            if shape.is_text():
                text = shape.text.transformed(it.trans())
                at = text.trans.disp
                net = l2n.probe_net(layer, kdb.Point(at.x, at.y))
                if net is None:
                    raise BlstashError(f"{path}: label {text.string} at ({at.x}, {at.y}) nm is on no {metal}")
                other = named.setdefault(net.cluster_id, (text.string, at))
                if other[0] != text.string:
                    raise BlstashError(f"{path}: labels {other[0]} and {text.string} are on one net "
                                       f"(at ({other[1].x}, {other[1].y}) and ({at.x}, {at.y}) nm)")
                found.setdefault(text.string, {})[net.cluster_id] = net
            it.next()

    out = {}
    for name in nets:
        if name not in found:
            raise BlstashError(f"{path}: {cell} has no Metal1 or Metal2 label {name}")
        if len(found[name]) > 1:
            raise BlstashError(f"{path}: label {name} is on {len(found[name])} unconnected nets")
        net = next(iter(found[name].values()))
        shapes = l2n.shapes_of_net(net, pieces, True)
        if shapes.is_empty():
            raise BlstashError(f"{path}: net {name} has no source/drain diffusion")
        out[name] = _rects(shapes, path, name)
    return out


def _rects(region, path: Path, net: str) -> list[tuple[int, int, int, int]]:
    """A Manhattan region as rectangles (nm), each piece whole where it is a rectangle."""
    import klayout.db as kdb
    out = []
    for poly in region.merged().each():
        if poly.is_box():
            parts = [poly]
        else:
            parts = poly.decompose_trapezoids(kdb.Polygon.TD_htrapezoids)
        for part in parts:
            b = part.bbox()
            if part.area() != b.area():
                raise BlstashError(f"{path}: net {net} has a diffusion that is not Manhattan near "
                                   f"({b.left}, {b.bottom}) nm")
            out.append((b.left, b.bottom, b.right, b.top))
    return sorted(out, key=lambda r: (r[1], r[0]))


@dataclass(frozen=True)
class Touch:
    node: int
    net: str
    rect: tuple[int, int, int, int]


@dataclass(frozen=True)
class SetRadius:
    nodes: tuple[int, ...]
    d: int
    radius: float                  # um
    touched: tuple[Touch, ...]     # one a node, in the order of nodes

    @property
    def nm(self) -> int:
        return round(self.radius * 1000)


def measure(gds_path, cell: str, sets, recover: int) -> tuple[list[SetRadius], SetRadius]:
    """R(S) for every (nodes, d) of sets, and the least (the first given, among equals)."""
    try:
        b = bl.balloon(recover)
    except ValueError as e:
        raise BlstashError(f"{gds_path}: {e}") from None
    sets = [(tuple(nodes), d) for nodes, d in sets]
    if not sets:
        raise BlstashError(f"{gds_path}: no failing sets to measure")
    for nodes, d in sets:
        if not nodes or any(type(k) is not int or k not in b.inputs for k in nodes) or d not in (0, 1):
            raise BlstashError(f"{gds_path}: set {nodes} at D={d} is not a set of balloon recover "
                               f"{recover} nodes (N1 to N{len(b.inputs)}) with D 0 or 1")

    nets_of = node_nets(recover)
    wanted = sorted({net for nodes, _ in sets for k in nodes for net in nets_of[k]})
    rects = diffusions(gds_path, cell, wanted)

    results = []
    for nodes, d in sets:
        owners = [[(net, r) for net in nets_of[k] for r in rects[net]] for k in nodes]
        r, chosen = radius([[r for _, r in group] for group in owners])
        touched = tuple(Touch(k, *group[i]) for k, group, i in zip(nodes, owners, chosen))
        results.append(SetRadius(nodes, d, r / 1000, touched))
    return results, least(results)


def least(results: list[SetRadius]) -> SetRadius:
    """The least R(S) at the printed 1 nm; of equal ones, the first."""
    if not results:
        raise BlstashError("spacing: no sets measured")
    return min(results, key=lambda s: s.nm)


def _names(nodes) -> str:
    return " ".join(f"N{k}" for k in nodes)


def report(results: list[SetRadius], lowest: SetRadius) -> list[str]:
    lines = [f"{_names(s.nodes)}  D={s.d}  R(S) = {s.radius:.3f} um" for s in results]
    lines.append(f"least R(S) = {lowest.radius:.3f} um at {_names(lowest.nodes)} (D={lowest.d})")
    return lines
