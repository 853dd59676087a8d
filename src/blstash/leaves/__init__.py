"""Leaf drawers: MOS rows, contacts on GatPoly, vias. Each draws into a Canvas at a given
place and returns where its parts landed, so that a cell can wire them."""
