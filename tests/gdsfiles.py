from pathlib import Path

import klayout.db as kdb

from blstash import tech


def write(path: Path, cell: str, shapes=(), labels=(), outline=None, dbu=0.001) -> Path:
    """A small flat GDS: shapes (layer, box tuple or polygon) and labels (metal, net, x, y)
    in database units, on the kit's layer numbers as tech.layer() reads them, and the
    outline where one is given."""
    ly = kdb.Layout()
    ly.dbu = dbu
    top = ly.create_cell(cell)
    if outline is not None:
        top.shapes(ly.layer(*tech.boundary_layer())).insert(kdb.Box(*outline))
    for layer, shape in shapes:
        top.shapes(ly.layer(*tech.layer(layer))).insert(kdb.Box(*shape) if isinstance(shape, tuple) else shape)
    for metal, net, x, y in labels:
        top.shapes(ly.layer(*tech.layer(metal, "text"))).insert(kdb.Text(net, kdb.Trans(x, y)))
    ly.write(str(path))
    return path


def rail_nets(ly: kdb.Layout) -> tuple[int, int, int]:
    """The nets of the bottom VSS, VDDV and top VSS rails, traced through Metal1, Via1 and
    Metal2 only, probed half way across the cell's outline."""
    from blstash import template
    top = ly.top_cell()
    outline = ly.find_layer(*tech.boundary_layer())
    if outline is None or top.shapes(outline).is_empty():
        raise ValueError(f"{top.name}: no outline")
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(ly, top, []))
    layers = {}
    for name in ("Metal1", "Via1", "Metal2"):
        index = ly.find_layer(*tech.layer(name))
        layers[name] = l2n.make_layer(name) if index is None else l2n.make_polygon_layer(index, name)
        l2n.connect(layers[name])
    l2n.connect(layers["Metal1"], layers["Via1"])
    l2n.connect(layers["Via1"], layers["Metal2"])
    l2n.extract_netlist()
    x = top.bbox_per_layer(outline).center().x
    nets = []
    for y in (0, template.row_h(), template.cell_h()):
        net = l2n.probe_net(layers["Metal1"], kdb.Point(x, y))
        if net is None:
            raise ValueError(f"{top.name}: no Metal1 rail at ({x}, {y}) nm")
        nets.append(net.cluster_id)
    return tuple(nets)
