from __future__ import annotations

import pytest

import retention_run as rr


@pytest.fixture(scope="session")
def retention_tt(tmp_path_factory):
    """The whole retention deck on the flop's schematic at tt, run once for every test that
    reads its figures: (log, figures)."""
    folder = tmp_path_factory.mktemp("retention_tt")
    flop = rr.flop_schematic(folder / "cell")
    return rr.run(folder / "run", rr.deck(rr.corner("tt"), flop), rr.FIGURES)
