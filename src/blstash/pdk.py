"""A gdsfactory PDK object holding the kit's layers as tech.py reads them.

gdsfactory needs an active PDK before it draws; the kit's own gdsfactory package
(ihp-gdsfactory) cannot be imported without packages the project does not install, so
blstash activates this small one, whose layers all come from tech.layers().
"""
from __future__ import annotations

import functools
import os


@functools.lru_cache(maxsize=None)
def activate():
    # gdsfactory otherwise imports the PDK that $PDK names (another kit) on first use.
    os.environ.pop("PDK", None)
    import gdsfactory as gf
    from gdsfactory.technology import LayerMap

    from . import tech

    names = {f"{n}_{p}": num for (n, p), num in tech.layers().items()}
    layer_map = type("BlstashLayers", (LayerMap,),
                     {"__annotations__": {k: "Layer" for k in names}, **names})
    pdk = gf.Pdk(name="blstash_sg13g2", layers=layer_map)
    pdk.activate()
    return pdk
