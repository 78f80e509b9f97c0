"""Known-answer tests for atarin.measure."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

# Repository root, so that a plain pytest run finds the package
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from atarin import measure  # noqa: E402

CASES = Path(__file__).parent / "cases"


def sine(f, cycles=20, points=50, phase=0.3):
    time = np.arange(cycles * points + 1) / (points * f)
    return time, 0.35 + 0.35 * np.sin(2 * np.pi * f * time + phase)


def pulse(cycles, edge=20e-12, step=0.5e-12):
    # Trapezoid from 0 to 0.7, one (period, high) per cycle, rising ramp 2 ps into each
    corners = [0.0]
    levels = [0.0]
    start = 0.0
    for period, high in cycles:
        corners += [start + 2e-12, start + 2e-12 + edge, start + 2e-12 + edge + high,
                    start + 2e-12 + 2 * edge + high]
        levels += [0.0, 0.7, 0.7, 0.0]
        start += period
    corners.append(start)
    levels.append(0.0)
    time = np.arange(round(start / step) + 1) * step
    return time, np.interp(time, corners, levels)


def square(cycles):
    # Unitless, period 4 and high for 2, rising crossings at 0.5 + 4k
    v = np.tile([0.0, 1.0, 1.0, 0.0], cycles)
    return np.arange(v.size, dtype=float), v


# Crossings, period and frequency

def test_sine_frequency_rising_and_falling():
    time, v = sine(3.7e9)
    assert measure.frequency(time, v, 0.35) == pytest.approx(3.7e9, rel=1e-6)
    assert measure.frequency(time, v, 0.35, rising=False) == pytest.approx(3.7e9, rel=1e-6)
    assert measure.period(time, v, 0.35) == pytest.approx(1 / 3.7e9, rel=1e-6)


def test_sine_crossing_times():
    f = 3.7e9
    time, v = sine(f, phase=0.3)
    rising = measure.crossings(time, v, 0.35)
    falling = measure.crossings(time, v, 0.35, rising=False)
    expected_rising = (2 * np.pi * np.arange(1, 21) - 0.3) / (2 * np.pi * f)
    expected_falling = (np.pi + 2 * np.pi * np.arange(0, 20) - 0.3) / (2 * np.pi * f)
    np.testing.assert_allclose(rising, expected_rising, rtol=0, atol=2e-15)
    np.testing.assert_allclose(falling, expected_falling, rtol=0, atol=2e-15)


def test_asymmetric_duty_edges():
    # 4 GHz at 30% duty: rising at 20 ps + n*250 ps, falling at 95 ps + n*250 ps
    time, v = pulse([(250e-12, 55e-12)] * 8)
    rising = measure.crossings(time, v, 0.35)
    falling = measure.crossings(time, v, 0.35, rising=False)
    n = np.arange(8)
    np.testing.assert_allclose(rising, 12e-12 + n * 250e-12, rtol=0, atol=1e-18)
    np.testing.assert_allclose(falling, 87e-12 + n * 250e-12, rtol=0, atol=1e-18)
    assert measure.frequency(time, v, 0.35) == pytest.approx(4e9, rel=1e-9)


def test_sample_on_level_counts_once():
    time = np.arange(9) * 1e-12
    v = np.array([0.0, 0.35, 0.7, 0.35, 0.0, 0.35, 0.35, 0.7, 0.0])
    np.testing.assert_allclose(measure.crossings(time, v, 0.35), [1e-12, 5e-12], rtol=0, atol=1e-24)
    np.testing.assert_allclose(measure.crossings(time, v, 0.35, rising=False), [3e-12, 7.5e-12],
                               rtol=0, atol=1e-24)


def test_start_time_skips_start():
    # Five cycles at 2 GHz, then ten at 4 GHz
    time, v = pulse([(500e-12, 200e-12)] * 5 + [(250e-12, 105e-12)] * 10)
    assert measure.frequency(time, v, 0.35, t_start=2.5e-9) == pytest.approx(4e9, rel=1e-9)
    assert measure.frequency(time, v, 0.35) < 3.5e9


def test_edge_count_windows():
    time, v = pulse([(250e-12, 55e-12)] * 8)
    assert measure.edge_count(time, v, 0.35, 0.0, 2e-9) == 8
    assert measure.edge_count(time, v, 0.35, 0.0, 1e-9) == 4
    assert measure.edge_count(time, v, 0.35, 1e-9, 2e-9) == 4
    assert measure.edge_count(time, v, 0.35, 100e-12, 600e-12) == 2


def test_edge_count_window_is_half_open():
    time, v = square(6)
    assert measure.edge_count(time, v, 0.5, 0.5, 8.5) == 2
    assert measure.edge_count(time, v, 0.5, 0.6, 8.5) == 1
    assert measure.edge_count(time, v, 0.5, 8.5, 23.0) == 4
    assert measure.edge_count(time, v, 0.5, 0.0, 0.5) == 0


@pytest.mark.parametrize("time, v, match", [
    (np.arange(5.0), np.full(5, 0.2), "fewer than two rising crossings"),
    (np.arange(5.0), np.array([0, 1, 0, 0, 0.0]), "fewer than two rising crossings"),
    (np.arange(5.0), np.arange(4.0), "differ in length"),
    (np.array([]), np.array([]), "empty"),
    (np.array([0, 1, 1, 2, 3.0]), np.array([0, 1, 0, 1, 0.0]), "not increasing"),
    (np.array([0, 2, 1, 3, 4.0]), np.array([0, 1, 0, 1, 0.0]), "not increasing"),
    (np.array([0, 1, np.nan, 3, 4]), np.array([0, 1, 0, 1, 0.0]), "NaN"),
    (np.arange(5.0), np.array([0, 1, np.nan, 1, 0]), "NaN"),
])
def test_period_refuses_bad_waveforms(time, v, match):
    with pytest.raises(ValueError, match=match):
        measure.period(time, v, 0.5)
    with pytest.raises(ValueError, match=match):
        measure.frequency(time, v, 0.5)


def test_period_refuses_settle_past_edges():
    time, v = sine(3.7e9)
    with pytest.raises(ValueError, match="after t_start"):
        measure.period(time, v, 0.35, t_start=time[-1] - 0.5 / 3.7e9)


@pytest.mark.parametrize("start, stop, match", [
    (1e-9, 0.5e-9, "empty or reversed"),
    (1e-9, 1e-9, "empty or reversed"),
    (-1e-12, 1e-9, "outside the waveform"),
    (0.0, 3e-9, "outside the waveform"),
    (0.0, math.nan, "finite"),
])
def test_edge_count_refuses_bad_windows(start, stop, match):
    time, v = pulse([(250e-12, 55e-12)] * 8)
    with pytest.raises(ValueError, match=match):
        measure.edge_count(time, v, 0.35, start, stop)


# Band overlap

# Coarse 0 fastest, in GHz. Tops 4.30, 3.88, 3.50, 3.10 give steps 0.42, 0.38, 0.40.
# Overlaps are 3.88 - 3.70, 3.50 - 3.45 and 3.10 - 3.02.
BANDS = [(3.70e9, 4.30e9), (3.45e9, 3.88e9), (3.02e9, 3.50e9), (2.75e9, 3.10e9)]
SHARES = [0.18 / 0.42, 0.05 / 0.38, 0.08 / 0.40]


def test_band_overlap_hand_answer():
    result = measure.band_overlap(BANDS)
    assert result.share_min == pytest.approx(0.05 / 0.38, rel=1e-9)
    assert result.pair == (1, 2)
    assert [item.pair for item in result.pairs] == [(0, 1), (1, 2), (2, 3)]
    np.testing.assert_allclose([item.share for item in result.pairs], SHARES, rtol=1e-9)
    np.testing.assert_allclose([item.overlap_hz for item in result.pairs], [0.18e9, 0.05e9, 0.08e9], rtol=1e-9)
    np.testing.assert_allclose([item.step_hz for item in result.pairs], [0.42e9, 0.38e9, 0.40e9], rtol=1e-9)


def test_band_overlap_slowest_band_first():
    # Same bands with coarse 0 the slowest, so codes map k -> 3 - k
    result = measure.band_overlap(BANDS[::-1])
    assert result.share_min == pytest.approx(0.05 / 0.38, rel=1e-9)
    assert result.pair == (2, 1)
    assert [item.pair for item in result.pairs] == [(3, 2), (2, 1), (1, 0)]
    np.testing.assert_allclose([item.share for item in result.pairs], SHARES, rtol=1e-9)


def test_band_overlap_least_at_either_end():
    # Least pair at the top, then at the bottom, in both listing orders
    top = [(3.95e9, 4.30e9), (3.45e9, 3.98e9), (3.02e9, 3.50e9)]
    bottom = [(3.70e9, 4.30e9), (3.40e9, 3.88e9), (2.90e9, 3.42e9)]
    assert measure.band_overlap(top)[:2] == (pytest.approx(0.03 / 0.32), (0, 1))
    assert measure.band_overlap(top[::-1])[:2] == (pytest.approx(0.03 / 0.32), (2, 1))
    assert measure.band_overlap(bottom)[:2] == (pytest.approx(0.02 / 0.46), (1, 2))
    assert measure.band_overlap(bottom[::-1])[:2] == (pytest.approx(0.02 / 0.46), (1, 0))


def test_band_overlap_orders_by_top():
    # Band 0 is wide enough that its bottom sits below band 1's bottom
    bands = [(3.30e9, 4.30e9), (3.45e9, 3.88e9), (3.02e9, 3.50e9)]
    result = measure.band_overlap(bands)
    assert [item.pair for item in result.pairs] == [(0, 1), (1, 2)]
    np.testing.assert_allclose([item.share for item in result.pairs], [0.58 / 0.42, 0.05 / 0.38], rtol=1e-9)
    assert result.pair == (1, 2)


def test_band_overlap_gap_is_negative():
    bands = [(3.70e9, 4.30e9), (3.60e9, 3.88e9), (3.02e9, 3.50e9)]
    result = measure.band_overlap(bands)
    assert result.share_min == pytest.approx(-0.10 / 0.38, rel=1e-9)
    assert result.pair == (1, 2)
    assert result.pairs[1].overlap_hz == pytest.approx(-0.10e9, rel=1e-9)


@pytest.mark.parametrize("bands, match", [
    ([(3.70e9, 4.30e9), (3.88e9, 3.45e9)], "band 1 has f_low above f_high"),
    ([(3.70e9, 4.30e9), (3.45e9, math.nan)], "band 1 contains NaN"),
    ([(3.70e9, 4.30e9)], "at least two bands"),
    ([], "at least two bands|must be a list"),
    ([(3.70e9, 4.30e9), (3.45e9, 4.30e9)], "same top"),
    ([(3.70e9, 4.30e9, 1.0), (3.45e9, 3.88e9, 1.0)], "must be a list of"),
    ([(-3.70e9, 4.30e9), (3.45e9, 3.88e9)], "band 0 has a frequency that is not finite and positive"),
    ([(3.70e9, math.inf), (3.45e9, 3.88e9)], "band 0 has a frequency that is not finite and positive"),
])
def test_band_overlap_refuses_garbled_bands(bands, match):
    with pytest.raises(ValueError, match=match):
        measure.band_overlap(bands)


# Jitter from phase noise

def closed_form(integral, f_carrier):
    return math.sqrt(2 * integral) / (2 * math.pi * f_carrier)


def test_jitter_flat():
    # -100 dBc/Hz over 10 kHz to 100 MHz at 4 GHz is 5.627 ps
    expected = closed_form(1e-10 * (100e6 - 10e3), 4e9)
    assert expected == pytest.approx(5.6267e-12, rel=1e-4)
    assert measure.rms_jitter([10e3, 100e6], [-100, -100], 4e9) == pytest.approx(expected, rel=1e-12)
    offsets = np.logspace(3, 9, 61)
    jitter = measure.rms_jitter(offsets, np.full(61, -100.0), 4e9)
    assert jitter == pytest.approx(expected, rel=1e-12)


def test_jitter_one_over_f_squared():
    # L = -90 dBc/Hz at 1 MHz falling 20 dB a decade, grid wider than the band
    offsets = np.array([1e3, 3e3, 1e4, 1e5, 2.5e5, 1e6, 1e7, 1e8, 1e9])
    noise = -90 - 20 * np.log10(offsets / 1e6)
    integral = 1e-9 * 1e12 * (1 / 10e3 - 1 / 100e6)
    jitter = measure.rms_jitter(offsets, noise, 4e9)
    assert jitter == pytest.approx(closed_form(integral, 4e9), rel=1e-9)
    assert jitter == pytest.approx(17.793e-12, rel=1e-4)


def test_jitter_one_over_f():
    # Slope of exactly -1 takes the logarithmic branch
    offsets = np.array([10e3, 1e6, 100e6])
    noise = -100 - 10 * np.log10(offsets / 1e6)
    integral = 1e-10 * 1e6 * math.log(100e6 / 10e3)
    assert measure.rms_jitter(offsets, noise, 3e9) == pytest.approx(closed_form(integral, 3e9), rel=1e-9)


def test_jitter_piecewise_profile():
    # 1/f^3 to 100 kHz, 1/f^2 to 10 MHz, flat to 100 MHz
    offsets = [10e3, 100e3, 10e6, 100e6]
    noise = [-60, -90, -130, -130]
    integral = (1e-6 * 1e12 * (1 / 10e3**2 - 1 / 100e3**2) / 2
                + 1e-9 * 1e10 * (1 / 100e3 - 1 / 10e6)
                + 1e-13 * (100e6 - 10e6))
    assert measure.rms_jitter(offsets, noise, 4e9) == pytest.approx(closed_form(integral, 4e9), rel=1e-9)


def test_jitter_narrow_band_inside_one_segment():
    offsets = [1e3, 1e9]
    noise = [-40, -160]
    integral = 1e-4 * 1e6 * (1 / 1e6 - 1 / 2e6)
    jitter = measure.rms_jitter(offsets, noise, 4e9, f_low=1e6, f_high=2e6)
    assert jitter == pytest.approx(closed_form(integral, 4e9), rel=1e-9)


@pytest.mark.parametrize("offsets, noise, kwargs, match", [
    ([20e3, 100e6], [-100, -100], {}, "does not cover"),
    ([10e3, 50e6], [-100, -100], {}, "does not cover"),
    ([10e3, 1e6, 1e6, 100e6], [-100] * 4, {}, "not increasing"),
    ([10e3, 1e7, 1e6, 100e6], [-100] * 4, {}, "not increasing"),
    ([10e3, math.nan, 100e6], [-100] * 3, {}, "NaN"),
    ([10e3, 1e6, 100e6], [-100, math.nan, -100], {}, "NaN"),
    ([10e3, 100e6], [-100, -100, -100], {}, "differ in length"),
    ([10e3], [-100], {"f_high": 20e3}, "at least two points"),
    ([0.0, 100e6], [-100, -100], {"f_low": 0.0}, "must be positive"),
    ([1e3, 100e6], [-100, -100], {"f_low": 1e6, "f_high": 1e6}, "0 < f_low < f_high"),
    ([1e3, 100e6], [-100, -100], {"f_carrier_hz": -4e9}, "carrier frequency must be positive"),
])
def test_jitter_refuses_bad_grids(offsets, noise, kwargs, match):
    arguments = {"f_carrier_hz": 4e9, **kwargs}
    with pytest.raises(ValueError, match=match):
        measure.rms_jitter(offsets, noise, **arguments)


# Worst case

def test_worst_in_both_orders():
    figures = {"tt": 3.1, "ss": 2.4, "ff": 4.2, "sf": 2.9}
    listed = list(figures.items())
    for items in (figures, listed, listed[::-1]):
        assert measure.worst(items, "max") == ("ff", 4.2)
        assert measure.worst(items, "min") == ("ss", 2.4)


@pytest.mark.parametrize("values, key, match", [
    ({"tt": 1.0}, "largest", 'must be "max" or "min"'),
    ({}, "max", "no values"),
    ({"tt": 1.0, "ss": math.nan}, "min", "'ss' is NaN"),
    ([("tt", 1.0), 2.0], "max", r"expected \(label, value\) pairs"),
])
def test_worst_refuses_bad_input(values, key, match):
    with pytest.raises(ValueError, match=match):
        measure.worst(values, key)


# ngspice wrdata

def test_read_wrdata_from_ngspice():
    # Made by measure_pulse.cir: 4 GHz pulse at 30% duty and a 3.3 GHz sine
    data = measure.read_wrdata(CASES / "measure_pulse.txt", ["pulse", "sine"])
    assert sorted(data) == ["pulse", "sine", "time"]
    assert data["time"][0] == 0.0 and data["time"][-1] == pytest.approx(1e-9)
    assert len(data["time"]) == len(data["pulse"]) == len(data["sine"])
    n = np.arange(4)
    np.testing.assert_allclose(measure.crossings(data["time"], data["pulse"], 0.35),
                               20e-12 + n * 250e-12, rtol=0, atol=1e-17)
    np.testing.assert_allclose(measure.crossings(data["time"], data["pulse"], 0.35, rising=False),
                               95e-12 + n * 250e-12, rtol=0, atol=1e-17)
    assert measure.frequency(data["time"], data["pulse"], 0.35) == pytest.approx(4e9, rel=1e-7)
    assert measure.frequency(data["time"], data["sine"], 0.35) == pytest.approx(3.3e9, rel=1e-6)
    assert measure.edge_count(data["time"], data["pulse"], 0.35, 0.0, 1e-9) == 4


def test_read_wrdata_header_and_single_scale():
    named = measure.read_wrdata(CASES / "measure_named.txt", ["ref", "clk"])
    single = measure.read_wrdata(CASES / "measure_single.txt", ["ref", "clk"], single_scale=True)
    for data in (named, single):
        np.testing.assert_array_equal(data["time"], [0.0, 1e-12, 2e-12])
        np.testing.assert_array_equal(data["ref"], [0.0, 0.35, 0.7])
        np.testing.assert_array_equal(data["clk"], [0.7, 0.35, 0.0])


@pytest.mark.parametrize("name, names, kwargs, error, match", [
    ("measure_missing.txt", ["ref", "clk"], {}, FileNotFoundError, "wrdata file not found"),
    ("measure_short_line.txt", ["ref", "clk"], {}, ValueError, r"measure_short_line.txt:2: 3 columns, expected 4"),
    ("measure_garbled.txt", ["ref", "clk"], {}, ValueError, r"measure_garbled.txt:2: not a number"),
    ("measure_scale_mismatch.txt", ["ref", "clk"], {}, ValueError, "scale column before 'clk' differs"),
    ("measure_nan.txt", ["ref", "clk"], {}, ValueError, "contains NaN"),
    ("measure_empty.txt", ["ref", "clk"], {}, ValueError, "no data rows"),
    ("measure_pulse.txt", ["pulse", "sine", "extra"], {}, ValueError, "4 columns, expected 6 for 3 vectors"),
    ("measure_pulse.txt", ["pulse"], {}, ValueError, "4 columns, expected 2 for 1 vectors"),
    ("measure_pulse.txt", ["pulse", "sine", "extra"], {"single_scale": True}, ValueError,
     "measure_pulse.txt: column of .sine. repeats the scale"),
    ("measure_single.txt", ["ref", "clk"], {}, ValueError, "3 columns, expected 4"),
    ("measure_named.txt", ["ref", "ref"], {}, ValueError, "must be unique"),
    ("measure_named.txt", [], {}, ValueError, "at least one vector name"),
])
def test_read_wrdata_refuses_bad_files(name, names, kwargs, error, match):
    with pytest.raises(error, match=match):
        measure.read_wrdata(CASES / name, names, **kwargs)


def test_mean_between_whole_cycles_of_a_sine_is_its_offset():
    time = np.sort(np.concatenate([np.linspace(0, 1e-9, 77), [3.3e-10, 7.1e-10]]))
    value = 2e-3 + 1e-3 * np.sin(2 * np.pi * time / 250e-12)
    assert measure.mean_between(time, value, 0.0, 1e-9) == pytest.approx(2e-3, rel=2e-3)
    assert measure.mean_between(time, value, 0.0, 125e-12) > 2.5e-3


def test_mean_between_rejects_an_empty_window():
    with pytest.raises(ValueError, match="empty averaging window"):
        measure.mean_between(np.array([0.0, 1.0]), np.array([1.0, 1.0]), 0.5, 0.5)


def test_distinct_times_keeps_the_first_sample_of_a_repeated_point():
    assert measure.distinct_times([0.0, 1.0, 1.0, 2.0]).tolist() == [True, True, False, True]
    assert measure.distinct_times([]).size == 0


# Ring-node slicing

def low_ring(peaks, f=4e9, points=200):
    """Ring node from 0 to a peak that changes from cycle to cycle, (1 - cos) in each cycle, so
    it is continuous at 0 between cycles."""
    cycles = len(peaks)
    time = np.arange(cycles * points + 1) / (points * f)
    index = np.minimum((time * f).astype(int), cycles - 1)
    return time, np.asarray(peaks)[index] / 2 * (1 - np.cos(2 * np.pi * f * time))


def test_ring_edges_at_the_middle_of_a_swing_that_peaks_near_half_vdd():
    # ff with slow passives: the ring supply 0.366 to 0.370 V against a VDD/2 of 0.3675 V
    f, vdd = 4e9, 0.735
    peaks = [0.366, 0.370] * 10
    time, v = low_ring(peaks, f)
    level = measure.swing_middle(v)
    assert 0.180 < level < 0.186
    edges = measure.ring_crossings(time, v)
    assert len(edges) == 20
    expected = [(k + math.acos(1 - 2 * level / peak) / (2 * math.pi)) / f for k, peak in enumerate(peaks)]
    np.testing.assert_allclose(edges, expected, rtol=0, atol=0.05e-12)
    assert len(measure.ring_crossings(time, v, rising=False)) == 20
    # the same waveform sliced at VDD/2 loses every low cycle
    assert len(measure.crossings(time, v, vdd / 2)) == 10


def test_ring_slice_follows_the_swing_not_the_supply():
    time, v = low_ring([0.30] * 8)
    assert measure.swing_middle(v) == pytest.approx(0.15, abs=2e-3)
    assert measure.swing_middle(v + 0.1) == pytest.approx(0.25, abs=2e-3)
    assert len(measure.ring_crossings(time, v)) == 8


@pytest.mark.parametrize("v, match", [
    (np.full(101, 0.3), "swings by"),
    (np.concatenate([np.full(100, 0.3), [0.7]]), "swings by"),
    (np.array([0.0, 0.3, np.nan, 0.3]), "NaN"),
    (np.zeros((2, 50)), "1-D"),
    (np.array([0.3]), "two samples"),
])
def test_ring_slice_refuses_a_garbled_node(v, match):
    with pytest.raises(ValueError, match=match):
        measure.swing_middle(v)


def test_ring_crossings_refuse_a_garbled_time_axis():
    time, v = low_ring([0.3] * 4)
    with pytest.raises(ValueError, match="differ in length"):
        measure.ring_crossings(time[:-1], v)
    with pytest.raises(ValueError, match="not increasing"):
        measure.ring_crossings(time[::-1], v)


# Frequency modulation by a tone

def modulated_edges(f0, deviation, tone, phase, start, cycles):
    """Edges of a ring whose frequency is f0 + deviation sin(2 pi tone t + phase), from its
    integrated phase, solved by Newton's method."""
    omega = 2 * math.pi * tone

    def cycles_at(t):
        return f0 * t - deviation / omega * (math.cos(omega * t + phase) - math.cos(phase))

    edges, t = [], start
    first = math.ceil(cycles_at(start))
    for k in range(first, first + cycles + 1):
        for _ in range(30):
            t -= (cycles_at(t) - k) / (f0 + deviation * math.sin(omega * t + phase))
        edges.append(t)
    return np.array(edges)


@pytest.mark.parametrize("phase", [0.2, 0.2 + math.pi])
def test_frequency_tone_over_a_quarter_period(phase):
    edges = modulated_edges(4e9, 0.8e6, 20e6, phase, 2e-9, 50)
    tone = measure.frequency_tone(edges, 20e6)
    assert tone.cycles == 50
    assert tone.mean_hz == pytest.approx(4e9, rel=1e-8)
    assert abs(tone.deviation_hz) == pytest.approx(0.8e6, rel=1e-3)
    assert np.angle(tone.deviation_hz * np.exp(-1j * phase)) == pytest.approx(0, abs=1e-3)


def test_frequency_tone_without_a_tone_reads_none():
    edges = np.arange(60) * 250e-12 + 1e-9
    tone = measure.frequency_tone(edges, 20e6)
    assert tone.mean_hz == pytest.approx(4e9)
    assert abs(tone.deviation_hz) < 1.0


@pytest.mark.parametrize("edges, match", [
    (np.arange(10) * 250e-12, "17 edges or more"),
    (np.concatenate([np.arange(30) * 250e-12, [1e-9]]), "not increasing"),
    (np.append(np.arange(30) * 250e-12, np.nan), "not finite"),
])
def test_frequency_tone_refuses_a_bad_record(edges, match):
    with pytest.raises(ValueError, match=match):
        measure.frequency_tone(edges, 20e6)
