"""Known-answer tests for atarin.tuning."""

import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from atarin import measure, tuning  # noqa: E402

CASES = Path(__file__).parent / "cases"


def bands_case(name):
    case = json.loads((CASES / "tuning_bands.json").read_text())[name]
    return case


def as_codes(table):
    return {int(code): tuple(value) if isinstance(value, list) else value for code, value in table.items()}


def clock_waves():
    return measure.read_wrdata(CASES / "tuning_clock.txt", ["clk", "a1", "b1"])


# band overlap

@pytest.mark.parametrize("name", ["first_pair_worst", "last_pair_worst", "gap", "out_of_order"])
def test_overlap_picks_the_least_pair(name):
    case = bands_case(name)
    share, pair, shares = tuning.band_overlap(as_codes(case["bands_hz"]))
    assert share == pytest.approx(case["share"], abs=1e-6)
    assert pair == tuple(case["pair"])
    assert min(shares.values()) == share


def test_overlap_of_each_pair():
    _, _, shares = tuning.band_overlap(as_codes(bands_case("first_pair_worst")["bands_hz"]))
    assert shares[(0, 1)] == pytest.approx(0.4)
    assert shares[(1, 2)] == pytest.approx(0.5)
    assert shares[(2, 3)] == pytest.approx(2 / 3)


@pytest.mark.parametrize("name", ["bottom_above_top", "missing_code", "not_a_pair", "negative", "one_band"])
def test_overlap_refuses_garbled_bands(name):
    bands = json.loads((CASES / "tuning_garbled.json").read_text())[name]
    with pytest.raises(ValueError):
        tuning.band_overlap(as_codes(bands))


def test_overlap_refuses_nan_and_lists():
    with pytest.raises(ValueError):
        tuning.band_overlap({0: (5e9, math.nan), 1: (4.5e9, 3.9e9)})
    with pytest.raises(ValueError):
        tuning.band_overlap([(5e9, 4.3e9), (4.5e9, 3.9e9)])


# band search

def test_search_lands_on_the_slowest_reaching_band():
    case = json.loads((CASES / "tuning_bands.json").read_text())
    bands = as_codes(case["first_pair_worst"]["bands_hz"])
    for item in case["search"]:
        assert tuning.search_code(bands, item["target_hz"], 32) == tuple(item["code"])


def test_search_refuses_an_unreachable_target():
    bands = as_codes(bands_case("first_pair_worst")["bands_hz"])
    with pytest.raises(ValueError):
        tuning.search_code(bands, 6e9, 32)


# fine step extremes

@pytest.mark.parametrize("name", ["fine_first_largest", "fine_last_largest", "fine_smallest_first"])
def test_fine_step_extremes(name):
    case = bands_case(name)
    (largest, largest_pair), (smallest, smallest_pair) = tuning.step_extremes(as_codes(case["sweep_hz"]))
    assert largest == pytest.approx(case["largest_hz"], rel=1e-6)
    assert largest_pair == tuple(case["largest_pair"])
    assert smallest == pytest.approx(case["smallest_hz"], rel=1e-6)
    assert smallest_pair == tuple(case["smallest_pair"])


def test_fine_steps_are_magnitudes():
    (largest, _), (smallest, _) = tuning.step_extremes({0: 3.9e9, 1: 3.92e9, 2: 3.97e9})
    assert largest == pytest.approx(50e6)
    assert smallest == pytest.approx(20e6)


@pytest.mark.parametrize("sweep", [{12: 4e9}, {12: 4e9, 14: 3.9e9}, {12: 4e9, 13: math.nan}, {12: 4e9, 13: 0.0}, {}])
def test_fine_steps_refuse_garbled_sweeps(sweep):
    with pytest.raises(ValueError):
        tuning.step_extremes(sweep)


def test_therm_reach():
    assert tuning.therm_reach(3e6, 20e6, 15) == pytest.approx(1.125)
    assert tuning.therm_reach(3e6, 40e6, 15) == pytest.approx(0.5625)
    with pytest.raises(ValueError):
        tuning.therm_reach(3e6, 0.0, 15)
    with pytest.raises(ValueError):
        tuning.therm_reach(math.nan, 20e6, 15)


# supply pushing

def test_pushing_on_each_side():
    up, down = tuning.pushing(4e9, 4.008e9, 3.996e9, 0.01)
    assert up == pytest.approx(0.2)
    assert down == pytest.approx(0.1)
    up, down = tuning.pushing(4e9, 3.99e9, 4.004e9, 0.01)
    assert up == pytest.approx(-0.25)
    assert down == pytest.approx(-0.1)


def test_worst_pushing_in_both_orders():
    table = {"4g": (0.2, 0.1), "fmin": (0.3, -0.05)}
    assert tuning.worst_pushing(table) == (pytest.approx(0.3), ("fmin", "up"))
    assert tuning.worst_pushing(dict(reversed(list(table.items())))) == (pytest.approx(0.3), ("fmin", "up"))
    table = {"3g": (-0.6, 0.1), "4g": (0.2, 0.55)}
    assert tuning.worst_pushing(table) == (pytest.approx(0.6), ("3g", "up"))
    assert tuning.worst_pushing({"4g": (0.2, 0.55), "3g": (0.1, -0.6)}) == (pytest.approx(0.6), ("3g", "down"))


@pytest.mark.parametrize("table", [{}, {"4g": (0.2,)}, {"4g": (0.2, math.nan)}, {"4g": (0.2, math.inf)}, [(0.1, 0.2)]])
def test_worst_pushing_refuses_garbled_tables(table):
    with pytest.raises(ValueError):
        tuning.worst_pushing(table)


@pytest.mark.parametrize("args", [(4e9, 4.008e9, math.nan, 0.01), (0.0, 4e9, 4e9, 0.01), (4e9, 4e9, 4e9, 0.0)])
def test_pushing_refuses_garbled_input(args):
    with pytest.raises(ValueError):
        tuning.pushing(*args)


# duty cycle, ring frequency and count

def test_duty_cycle_of_the_clock():
    waves = clock_waves()
    duty = tuning.duty_cycle(waves["time"], waves["clk"], 0.35, 0.0, 1.0e-9)
    assert duty == pytest.approx(40.0, abs=0.1)
    inverted = tuning.duty_cycle(waves["time"], 0.7 - waves["clk"], 0.35, 0.0, 1.0e-9)
    assert inverted == pytest.approx(60.0, abs=0.1)


def test_duty_cycle_refuses_a_window_without_a_cycle():
    waves = clock_waves()
    with pytest.raises(ValueError):
        tuning.duty_cycle(waves["time"], waves["clk"], 0.35, 0.0, 0.2e-9)
    with pytest.raises(ValueError):
        tuning.duty_cycle(waves["time"], waves["clk"], 0.35, 0.0, 2.0e-9)


def test_garbled_clock_file_fails():
    with pytest.raises(ValueError):
        measure.read_wrdata(CASES / "tuning_clock_garbled.txt", ["clk", "a1", "b1"])
    with pytest.raises(FileNotFoundError):
        measure.read_wrdata(CASES / "tuning_clock_missing.txt", ["clk", "a1", "b1"])


def test_ring_node_sliced_at_half_of_its_swing():
    waves = clock_waves()
    level, swing = tuning.half_swing(waves["time"], waves["a1"], 0.0, 1.0e-9)
    assert level == pytest.approx(0.185, abs=1e-6)
    assert swing == pytest.approx(0.37, abs=1e-6)
    f_hz = tuning.ring_frequency(waves["time"], {"a1": waves["a1"], "b1": waves["b1"]}, 0.0, 1.0e-9, 3)
    assert f_hz == pytest.approx(5e9, rel=1e-6)
    # edges at the middle of the 30 ps ramps that start at 5 ps, never near the node's top
    edges = tuning.node_edges(waves["time"], waves["a1"], 0.0, 1.0e-9, rising=True)
    assert edges == pytest.approx(20e-12 + 200e-12 * np.arange(5), abs=1e-15)


def test_ring_frequency_refuses_too_few_cycles_or_a_still_node():
    waves = clock_waves()
    with pytest.raises(ValueError):
        tuning.ring_frequency(waves["time"], {"a1": waves["a1"]}, 0.0, 0.3e-9, 3)
    with pytest.raises(ValueError):
        tuning.ring_frequency(waves["time"], {"still": np.zeros_like(waves["a1"])}, 0.0, 1.0e-9, 1)
    with pytest.raises(ValueError):
        tuning.ring_frequency(waves["time"], {}, 0.0, 1.0e-9, 1)


def test_ring_start_checks():
    waves = clock_waves()
    time = waves["time"]
    assert tuning.ring_runs(time, waves["a1"], 0.0, 1.0e-9, 3, 0.2)
    assert not tuning.ring_runs(time, waves["a1"], 0.0, 1.0e-9, 3, 0.4)
    assert tuning.opposed(time, waves["a1"], waves["b1"], 0.0, 1.0e-9)
    assert not tuning.opposed(time, waves["a1"], waves["a1"], 0.0, 1.0e-9)


def test_count_errors():
    assert tuning.count_errors([29, 30, 31, 0, 1], 32) == 0
    assert tuning.count_errors([1, 2, 2, 3], 32) == 1
    assert tuning.count_errors([3, 2, 1], 32) == 2
    assert tuning.bits_value([0.7, 0.0, 0.7, 0.0, 0.0], 0.35) == 5
    assert tuning.bits_value([0.0, 0.69, 0.0, 0.0, 0.7], 0.35) == 18
    with pytest.raises(ValueError):
        tuning.count_errors([1], 32)
    with pytest.raises(ValueError):
        tuning.count_errors([1, 32], 32)


def test_worst_pushing_of_fast_and_static_in_both_orders():
    fast = {"4g": (0.10, 0.08), "fmin": (0.12, 0.11)}
    static = {"4g": (0.05, -0.16), "fmin": (0.04, 0.07)}
    assert tuning.worst_pushing_of({"fast": fast, "static": static}) == (pytest.approx(0.16), ("static", "4g", "down"))
    assert tuning.worst_pushing_of({"static": static, "fast": fast}) == (pytest.approx(0.16), ("static", "4g", "down"))
    static = {"4g": (0.05, 0.06), "fmin": (0.04, 0.07)}
    assert tuning.worst_pushing_of({"fast": fast, "static": static}) == (pytest.approx(0.12), ("fast", "fmin", "up"))
    assert tuning.worst_pushing_of({"static": static, "fast": fast}) == (pytest.approx(0.12), ("fast", "fmin", "up"))


@pytest.mark.parametrize("tables", [{}, {"fast": {"4g": (0.1, 0.1)}, "static": {}},
                                    {"fast": {"4g": (0.1, 0.1)}, "static": {"4g": (math.nan, 0.1)}}, [("fast", {})]])
def test_worst_pushing_of_refuses_missing_or_garbled_tables(tables):
    with pytest.raises(ValueError):
        tuning.worst_pushing_of(tables)
