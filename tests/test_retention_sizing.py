"""tools/retention_sizing.py: the choice of widths, the deck's stated pulses and the
document's generated part, on made-up figures and files."""
from __future__ import annotations

import importlib.util
import sys
from pathlib import Path

import pytest

from blstash.errors import BlstashError

REPO = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("retention_sizing", REPO / "tools" / "retention_sizing.py")
sizing = importlib.util.module_from_spec(spec)
sys.modules["retention_sizing"] = sizing
spec.loader.exec_module(sizing)

GRID = ((1, 2), (3, 4), (5, 6))


def figures(values) -> dict:
    return {(pair, "ss"): {"save_least_ps": v} for pair, v in zip(GRID, values)}


@pytest.mark.parametrize("values, chosen", [
    ((700, 600, 500), (3, 4)),      # the least width whose figure is within the limit
    ((600, 700, 500), (1, 2)),      # the narrowest passes though a wider one does not
    ((600.1, 700, 600), (5, 6)),    # just past the limit, then at it
    ((601, 602, 603), None),        # none passes
])
def test_least_width_within_the_limit(values, chosen):
    assert sizing.least(GRID, lambda n, p: (n, p), figures(values), "save_least_ps", 600) == chosen


def test_the_decks_stated_pulses_are_read(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.param tsave = 1n trestore = 1n restore_at = 7n\n")
    sizing.check_pulses(deck)
    deck.write_text("title\n.param tsave = 2n trestore = 1n\n")
    with pytest.raises(BlstashError, match="tsave is 2n"):
        sizing.check_pulses(deck)
    deck.write_text("title\n.param tsave = 1n\n")
    with pytest.raises(BlstashError, match="trestore is not set"):
        sizing.check_pulses(deck)
    with pytest.raises(BlstashError, match="cannot read the deck"):
        sizing.check_pulses(tmp_path / "none.sp")


def test_the_generated_part_needs_both_markers(tmp_path):
    doc = tmp_path / "doc.md"
    doc.write_text(f"head\n{sizing.DOC_START} x -->\nold\n{sizing.DOC_END}\ntail\n")
    sizing.write_doc(doc, [f"{sizing.DOC_START} y -->", "new", sizing.DOC_END])
    assert doc.read_text() == f"head\n{sizing.DOC_START} y -->\nnew\n{sizing.DOC_END}\ntail\n"
    doc.write_text(f"head\n{sizing.DOC_START} x -->\nold\n")
    with pytest.raises(BlstashError, match="no generated part"):
        sizing.write_doc(doc, ["new"])
