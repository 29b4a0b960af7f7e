"""Known answers for the deck pieces that the lane's benches share."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
from lib import lane_deck  # noqa: E402


def test_sel_decode_toggles_one_wire_a_step():
    for code in range(64):
        change = lane_deck.sel_from_code(code) ^ lane_deck.sel_from_code(code + 1)
        assert bin(change).count("1") == 1
    assert lane_deck.sel_from_code(0) == 0 and lane_deck.sel_from_code(16) == 0x55555555
