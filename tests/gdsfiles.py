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
