import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import corner_spread  # noqa: E402


def test_slow_cold_corner_takes_slow_devices_with_low_resistors_and_high_capacitors():
    deck = corner_spread.deck("sc", (0, 0, 7), "/root", 2.0, 4.0)
    assert "7nm_SS.pm" in deck
    assert "vdd=0.665 rscale=0.8 cscale=1.2 wire=1" in deck
    assert ".temp -10" in deck


def test_corners_differ_in_temperature_and_passives():
    slow = corner_spread.deck("ss", (0, 0, 7), "/root", 2.0, 4.0)
    fast = corner_spread.deck("ff", (0, 0, 7), "/root", 2.0, 4.0)
    assert "rscale=1.2 cscale=1.2" in slow and ".temp 105" in slow
    assert "rscale=0.8 cscale=0.8" in fast and ".temp -10" in fast


def test_doubled_wire_and_step_reach_the_deck():
    deck = corner_spread.deck("tt", (15, 31, 7), "/root", 2.0, 4.0, wire=2, step=8.0)
    assert "wire=2" in deck
    assert "tran 8.0p 6.0n 0 8.0p" in deck
    assert ".param coarse=15 fine=31 therm=7" in deck


def test_edges_sit_at_half_the_measured_swing():
    deck = corner_spread.deck("tt", (0, 0, 7), "/root", 2.0, 4.0)
    assert "let middle = (high+low)/2" in deck
    assert "when v(a1)=$&middle rise=1" in deck


def test_unit_cells_are_included_before_their_banks():
    deck = corner_spread.deck("tt", (0, 0, 7), "/root", 2.0, 4.0)
    assert deck.index("coarse_unit.sp") < deck.index("coarse_bank.sp")
    assert deck.index("fine_unit.sp") < deck.index("fine_bank.sp")


def test_unknown_corner_is_refused():
    with pytest.raises(KeyError):
        corner_spread.deck("nokit", (0, 0, 7), "/root", 2.0, 4.0)
