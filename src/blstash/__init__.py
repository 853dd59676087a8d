"""blstash: double-height power-gating and retention cells for IHP SG13G2.

The public API returns gdsfactory Components; each raises ValueError naming the allowed
values when asked for a cell the library does not offer.
"""
from .errors import BlstashError, KitError

__all__ = ["BlstashError", "KitError", "iso_cell", "retention_latch", "header_switch",
           "retention_flop", "build_cell", "CELLS"]


def __getattr__(name):
    # The layout modules import gdsfactory, which is slow; load them on first use.
    if name in ("iso_cell", "retention_latch", "header_switch", "retention_flop"):
        from . import api
        return getattr(api, name)
    if name in ("build_cell", "CELLS"):
        from . import library
        return getattr(library, name)
    raise AttributeError(name)
