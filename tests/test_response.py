"""Known-answer tests for atarin.response."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

# Repository root, so that a plain pytest run finds the package
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from atarin import response  # noqa: E402

FREF = 250e6
RECORD = 2048
TONES = np.array([0.5, 1, 2, 3, 4, 6, 8, 12, 16]) * 1e6


# Discrete filters

def bilinear(b, a, fs):
    """Digital (b, a) in powers of 1/z from analog polynomials in s, highest power first."""
    order = len(a) - 1
    b = np.concatenate([np.zeros(order + 1 - len(b)), b])
    k = 2 * fs
    power = np.polynomial.polynomial.polypow
    num = np.zeros(order + 1)
    den = np.zeros(order + 1)
    for i in range(order + 1):
        term = np.convolve(power([1, -1], order - i), power([1, 1], i)) * k ** (order - i)
        num += b[i] * term
        den += a[i] * term
    return num / den[0], den / den[0]


def lfilter(b, a, x):
    y = np.zeros_like(x)
    for n in range(x.size):
        acc = sum(b[i] * x[n - i] for i in range(len(b)) if n >= i)
        acc -= sum(a[i] * y[n - i] for i in range(1, len(a)) if n >= i)
        y[n] = acc
    return y


def analog(b, a, f):
    s = 2j * np.pi * np.asarray(f)
    return np.polyval(b, s) / np.polyval(a, s)


def first_order(fc):
    w = 2 * np.pi * fc
    return [w], [1, w]


def type_two(fn, zeta):
    # Closed loop of a type-II PLL: (2 zeta wn s + wn^2) / (s^2 + 2 zeta wn s + wn^2)
    w = 2 * np.pi * fn
    return [2 * zeta * w, w * w], [1, 2 * zeta * w, w * w]


def type_two_corner(fn, zeta):
    x = 1 + 2 * zeta ** 2
    return fn * math.sqrt(x + math.sqrt(x * x + 1))


def multitone(tones=TONES, amplitude=0.04, settle=RECORD, seed=1):
    rng = np.random.default_rng(seed)
    t = np.arange(settle + RECORD) / FREF
    phases = rng.uniform(0, 2 * np.pi, len(tones))
    return (amplitude * np.sin(2 * np.pi * np.outer(t, tones) + phases)).sum(axis=1)


def loop_records(b, a, noise=3e-4, seed=2):
    # The first RECORD samples let the filter settle and are dropped
    x = multitone()
    bz, az = bilinear(b, a, FREF)
    y = lfilter(bz, az, x) + np.random.default_rng(seed).normal(0, noise, x.size)
    return x[RECORD:], y[RECORD:]


# Tone transfer

def test_tone_transfer_known_gain_and_phase():
    tones = np.array([1e6, 3.3e6, 7e6])
    gains = np.array([0.9, 1.4, 0.25])
    lags = np.array([0.2, 1.1, -0.4])
    t = np.arange(RECORD) / FREF
    angle = 2 * np.pi * np.outer(t, tones) + [0.3, 2.0, 4.4]
    x = 0.7 + 1e5 * t + (0.05 * np.sin(angle)).sum(axis=1)
    y = -0.2 - 3e4 * t + (0.05 * gains * np.sin(angle - lags)).sum(axis=1)
    y += np.random.default_rng(3).normal(0, 1e-4, t.size)
    transfer = response.tone_transfer(x, y, FREF, tones)
    assert np.abs(transfer) == pytest.approx(gains, rel=1e-3)
    assert np.angle(transfer) == pytest.approx(-lags, abs=1e-3)


def test_tone_transfer_delay_reads_as_phase_lag():
    t = np.arange(RECORD + 3) / FREF
    x = 0.1 * np.sin(2 * np.pi * 5e6 * t)
    transfer = response.tone_transfer(x[3:], x[:-3], FREF, 5e6)
    assert transfer.shape == (1,)
    assert abs(transfer[0]) == pytest.approx(1.0, rel=1e-9)
    assert np.angle(transfer[0]) == pytest.approx(-2 * np.pi * 5e6 * 3 / FREF, rel=1e-9)


def test_tone_transfer_matches_the_discrete_filter():
    b, a = type_two(2e6, 0.6)
    bz, az = bilinear(b, a, FREF)
    x, y = loop_records(b, a, noise=0.0)
    z = np.exp(-2j * np.pi * TONES / FREF)
    expected = np.polyval(bz[::-1], z) / np.polyval(az[::-1], z)
    assert response.tone_transfer(x, y, FREF, TONES) == pytest.approx(expected, rel=1e-6)


def test_tone_transfer_needs_two_whole_periods():
    t = np.arange(RECORD) / FREF
    x = np.sin(2 * np.pi * 250e3 * t)
    assert response.tone_transfer(x, 0.5 * x, FREF, 250e3) == pytest.approx([0.5])
    x = np.sin(2 * np.pi * 200e3 * t)
    with pytest.raises(ValueError, match="fewer than 2"):
        response.tone_transfer(x, 0.5 * x, FREF, 200e3)


def test_tone_transfer_refuses_tones_it_cannot_measure():
    x = multitone(settle=0)
    with pytest.raises(ValueError, match="half the sample rate"):
        response.tone_transfer(x, x, FREF, [1e6, 125e6])
    with pytest.raises(ValueError, match="resolution"):
        response.tone_transfer(x, x, FREF, [1e6, 1.05e6])
    with pytest.raises(ValueError, match="not in the input"):
        response.tone_transfer(x, x, FREF, [1e6, 5e6])
    with pytest.raises(ValueError, match="not increasing"):
        response.tone_transfer(x, x, FREF, [2e6, 1e6])
    with pytest.raises(ValueError, match="positive"):
        response.tone_transfer(x, x, FREF, [-1e6, 1e6])


def test_tone_transfer_refuses_garbled_records():
    x = multitone(settle=0)
    for bad in (np.nan, np.inf):
        y = x.copy()
        y[100] = bad
        with pytest.raises(ValueError, match="NaN|infinite"):
            response.tone_transfer(x, y, FREF, TONES)
    with pytest.raises(ValueError, match="differ in length"):
        response.tone_transfer(x, x[:-1], FREF, TONES)
    with pytest.raises(ValueError, match="empty"):
        response.tone_transfer([], [], FREF, TONES)
    with pytest.raises(ValueError, match="1-D"):
        response.tone_transfer(x.reshape(2, -1), x.reshape(2, -1), FREF, TONES)
    with pytest.raises(ValueError, match="sample_rate_hz"):
        response.tone_transfer(x, x, math.nan, TONES)


# Bandwidth from simulated loops

def test_first_order_corner():
    b, a = first_order(4e6)
    x, y = loop_records(b, a)
    known = response.loop_bandwidth(x, y, FREF, TONES, unity_dc=True)
    assert known.bandwidth_hz == pytest.approx(4e6, rel=0.01)
    assert known.peaking_db == 0.0
    assert known.transfer.shape == TONES.shape

    # Against the lowest tone, half power falls where 1 + (f/fc)^2 = 2 (1 + (f0/fc)^2)
    relative = response.loop_bandwidth(x, y, FREF, TONES)
    assert relative.bandwidth_hz == pytest.approx(4e6 * math.sqrt(1 + 2 * (0.5 / 4) ** 2), rel=0.01)
    assert relative.peaking_db == 0.0


@pytest.mark.parametrize("fn, zeta", [(2e6, 0.5), (2e6, 0.7), (2.5e6, 0.5)])
def test_type_two_corner_and_peaking(fn, zeta):
    b, a = type_two(fn, zeta)
    x, y = loop_records(b, a)
    result = response.loop_bandwidth(x, y, FREF, TONES, unity_dc=True)
    assert result.bandwidth_hz == pytest.approx(type_two_corner(fn, zeta), rel=0.01)
    below = TONES < result.bandwidth_hz
    peak = 20 * np.log10(np.abs(analog(b, a, TONES[below]))).max()
    assert peak > 1.5
    assert result.peaking_db == pytest.approx(peak, abs=0.05)


def sampled_pi_loop(proportional, integral, delay):
    """(b, a) in powers of 1/z of H = L / (1 + L), L = (P (1 - 1/z) + I) z^-D / (1 - 1/z)^2."""
    b = np.zeros(delay + 2)
    b[delay:] = [proportional + integral, -proportional]
    a = np.zeros(delay + 2)
    a[:3] = [1.0, -2.0, 1.0]
    return b, a + b


FIT_TONES = np.array([2, 4, 6, 9, 14, 27]) * FREF / 256


@pytest.mark.parametrize("proportional, integral, delay", [(0.09, 0.002, 2), (0.15, 0.004, 1), (0.05, 0.001, 3)])
def test_fit_recovers_a_sampled_pi_loop(proportional, integral, delay):
    b, a = sampled_pi_loop(proportional, integral, delay)
    x = multitone(FIT_TONES, settle=4096)
    y = lfilter(b, a, x)[4096:]
    transfer = response.tone_transfer(x[4096:], y, FREF, FIT_TONES)
    fit = response.fit_pi_loop(FIT_TONES, transfer, FREF)
    assert fit.delay_cycles == delay
    assert fit.proportional == pytest.approx(proportional, rel=0.01)
    assert fit.integral == pytest.approx(integral, rel=0.02)
    grid = np.geomspace(1e5, FREF / 2, 200001)
    level = np.abs(response.pi_loop_response(grid, FREF, proportional, integral, delay))
    corner = grid[np.flatnonzero(level < math.sqrt(0.5))[0]]
    assert fit.bandwidth_hz == pytest.approx(corner, rel=2e-3)
    assert fit.peaking_db == pytest.approx(20 * math.log10(level.max()), abs=0.02)
    assert fit.misfit < 1e-3


def test_fit_is_steadier_than_two_tones_under_noise():
    b, a = sampled_pi_loop(0.09, 0.002, 2)
    fits, pairs = [], []
    for seed in range(12):
        x = multitone(FIT_TONES, settle=4096, seed=seed)
        y = lfilter(b, a, x) + np.random.default_rng(100 + seed).normal(0, 0.004, x.size)
        transfer = response.tone_transfer(x[4096:], y[4096:], FREF, FIT_TONES)
        fits.append(response.fit_pi_loop(FIT_TONES, transfer, FREF).bandwidth_hz)
        pairs.append(response.bandwidth_3db(FIT_TONES, transfer, unity_dc=True).bandwidth_hz)
    assert np.std(fits) < np.std(pairs)


def test_error_response_is_one_less_the_closed_loop():
    b, a = sampled_pi_loop(0.09, 0.002, 2)
    x = np.random.default_rng(5).normal(0, 1.0, 600)
    expected = lfilter(np.array([1.0, -2.0, 1.0]), a, x)
    assert response.error_response(x, 0.09, 0.002, 2) == pytest.approx(expected, abs=1e-9)
    with pytest.raises(ValueError, match="delay_cycles"):
        response.error_response(x, 0.09, 0.002, 0)


def test_known_disturbance_is_fitted_out_beside_the_tones():
    # A random walk at the oscillator, seen through the loop's error response, scaled by 0.5
    b, a = sampled_pi_loop(0.09, 0.002, 2)
    x = multitone(FIT_TONES, settle=4096)
    walk = np.cumsum(np.random.default_rng(8).normal(0, 0.01, x.size))
    disturbance = response.error_response(walk, 0.09, 0.002, 2)
    y = lfilter(b, a, x) + 0.5 * disturbance
    plain = response.tone_fit(x[4096:], y[4096:], FREF, FIT_TONES)
    cleaned = response.tone_fit(x[4096:], y[4096:], FREF, FIT_TONES, known=disturbance[4096:])
    exact = response.pi_loop_response(FIT_TONES, FREF, 0.09, 0.002, 2)
    assert cleaned.known_gain == pytest.approx(0.5, rel=1e-6)
    assert cleaned.transfer == pytest.approx(exact, rel=1e-6)
    assert np.max(np.abs(plain.transfer - exact)) > 100 * np.max(np.abs(cleaned.transfer - exact))
    with pytest.raises(ValueError, match="known record"):
        response.tone_fit(x[4096:], y[4096:], FREF, FIT_TONES, known=disturbance[4097:])


def test_spread_follows_the_noise_beside_each_tone():
    b, a = sampled_pi_loop(0.09, 0.002, 2)
    x = multitone(FIT_TONES, settle=4096)
    rng = np.random.default_rng(9)
    quiet = lfilter(b, a, x) + rng.normal(0, 0.001, x.size)
    loud = lfilter(b, a, x) + rng.normal(0, 0.004, x.size)
    spread_quiet = response.tone_fit(x[4096:], quiet[4096:], FREF, FIT_TONES).spread
    spread_loud = response.tone_fit(x[4096:], loud[4096:], FREF, FIT_TONES).spread
    assert np.mean(spread_loud / spread_quiet) == pytest.approx(4.0, rel=0.25)


def test_weighted_fit_leans_on_the_quiet_tones():
    exact = response.pi_loop_response(FIT_TONES, FREF, 0.09, 0.002, 2)
    spoilt = exact.copy()
    spoilt[0] *= 1.15
    spread = np.array([1.0, 0.05, 0.05, 0.05, 0.05, 0.05])
    plain = response.fit_pi_loop(FIT_TONES, spoilt, FREF)
    weighted = response.fit_pi_loop(FIT_TONES, spoilt, FREF, spread=spread)
    assert abs(weighted.integral / 0.002 - 1) < abs(plain.integral / 0.002 - 1)
    with pytest.raises(ValueError, match="spread"):
        response.fit_pi_loop(FIT_TONES, exact, FREF, spread=spread[:-1])


def test_stability_of_the_fitted_loop():
    assert response._stable(0.09, 0.002, 2)
    assert not response._stable(1.5, 0.5, 3)


def test_fit_refuses_a_transfer_no_loop_makes():
    transfer = np.array([1.0, -1.0, 1.0, -1.0, 1.0, -1.0]) * (1 + 0.5j)
    with pytest.raises(ValueError, match="misfit"):
        response.fit_pi_loop(FIT_TONES, transfer, FREF)


def test_fit_refuses_garbled_input():
    good = response.pi_loop_response(FIT_TONES, FREF, 0.09, 0.002, 2)
    with pytest.raises(ValueError, match="differ in length"):
        response.fit_pi_loop(FIT_TONES, good[:-1], FREF)
    with pytest.raises(ValueError, match="at least 3"):
        response.fit_pi_loop(FIT_TONES[:2], good[:2], FREF)
    with pytest.raises(ValueError, match="NaN"):
        response.fit_pi_loop(FIT_TONES, np.where(np.arange(6) == 3, np.nan, good), FREF)
    with pytest.raises(ValueError, match="half the sample rate"):
        response.fit_pi_loop(FIT_TONES * 20, good, FREF)
    with pytest.raises(ValueError, match="not increasing"):
        response.fit_pi_loop(FIT_TONES[::-1], good, FREF)

# Bandwidth from tabulated responses

def levels(db):
    return 10 ** (np.asarray(db, dtype=float) / 20)


def test_corner_interpolates_in_log_frequency():
    tones = [1e6, 2e6, 4e6, 8e6]
    result = response.bandwidth_3db(tones, levels([0, -1, -2, -4]))
    share = (-2 - 10 * math.log10(0.5)) / 2
    assert result.bandwidth_hz == pytest.approx(4e6 * 2 ** share, rel=1e-12)
    assert result.peaking_db == 0.0


def test_peaking_and_normalisation():
    tones = [1e6, 2e6, 4e6, 8e6]
    transfer = 2.0 * levels([0, 1.5, -1, -6]) * np.exp(-1j * np.arange(4))
    result = response.bandwidth_3db(tones, transfer)
    assert result.peaking_db == pytest.approx(1.5, abs=1e-12)
    share = (-1 - 10 * math.log10(0.5)) / 5
    assert result.bandwidth_hz == pytest.approx(4e6 * 2 ** share, rel=1e-12)

    # With the DC gain taken as 1, the same table is 6 dB up and crosses later
    with pytest.raises(ValueError, match="does not fall below"):
        response.bandwidth_3db(tones, transfer, unity_dc=True)


def test_corner_on_a_tone():
    result = response.bandwidth_3db([1e6, 2e6, 4e6], levels([0, 10 * math.log10(0.5), -6]))
    assert result.bandwidth_hz == pytest.approx(2e6, rel=1e-12)


def test_bandwidth_refuses_responses_without_a_corner():
    tones = [1e6, 2e6, 4e6, 8e6]
    with pytest.raises(ValueError, match="does not fall below"):
        response.bandwidth_3db(tones, levels([0, -0.5, -1, -2.9]))
    with pytest.raises(ValueError, match="lowest tone"):
        response.bandwidth_3db(tones, levels([-3.2, -4, -6, -9]), unity_dc=True)
    with pytest.raises(ValueError, match="ambiguous"):
        response.bandwidth_3db(tones, levels([0, -3.5, -2.5, -9]))


def test_bandwidth_refuses_first_order_past_its_corner():
    b, a = first_order(0.3e6)
    x, y = loop_records(b, a)
    with pytest.raises(ValueError, match="lowest tone"):
        response.loop_bandwidth(x, y, FREF, TONES, unity_dc=True)


def test_bandwidth_refuses_garbled_input():
    tones = [1e6, 2e6, 4e6, 8e6]
    good = levels([0, -1, -4, -9])
    with pytest.raises(ValueError, match="NaN"):
        response.bandwidth_3db(tones, [1, np.nan, 0.5, 0.1])
    with pytest.raises(ValueError, match="NaN"):
        response.bandwidth_3db([1e6, np.nan, 4e6, 8e6], good)
    with pytest.raises(ValueError, match="infinite"):
        response.bandwidth_3db(tones, [1, np.inf, 0.5, 0.1])
    with pytest.raises(ValueError, match="differ in length"):
        response.bandwidth_3db(tones, good[:3])
    with pytest.raises(ValueError, match="empty"):
        response.bandwidth_3db([], [])
    with pytest.raises(ValueError, match="at least 2"):
        response.bandwidth_3db([1e6], [1.0])
    with pytest.raises(ValueError, match="not increasing"):
        response.bandwidth_3db([1e6, 4e6, 2e6, 8e6], good)
    with pytest.raises(ValueError, match="zero"):
        response.bandwidth_3db(tones, [1, 0.9, 0, 0.1])
    with pytest.raises(ValueError, match="positive"):
        response.bandwidth_3db([0, 2e6, 4e6, 8e6], good)
    with pytest.raises(ValueError, match="not a number"):
        response.bandwidth_3db(tones, [1, "high", 0.5, 0.1])


def test_loop_bandwidth_refuses_garbled_records():
    b, a = first_order(4e6)
    x, y = loop_records(b, a)
    y[7] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        response.loop_bandwidth(x, y, FREF, TONES)
    with pytest.raises(ValueError, match="differ in length"):
        response.loop_bandwidth(x, x[:-5], FREF, TONES)
    with pytest.raises(ValueError, match="empty"):
        response.loop_bandwidth([], [], FREF, TONES)


# DCO phase

def test_dco_phase_of_an_offset_clock_is_a_ramp():
    f_nominal = 4e9
    f_clock = 4e9 * (1 + 250e-6)
    edges = 1e-9 + np.arange(4000) / f_clock
    samples = 1e-9 + np.arange(1, 200) / FREF
    phase = response.dco_phase_at(edges, samples, f_nominal)
    assert phase == pytest.approx((f_clock - f_nominal) * (samples - 1e-9), abs=1e-9)
    assert phase[-1] == pytest.approx(0.796, abs=1e-3)


def test_dco_phase_of_late_edges_is_negative():
    f = 3.5e9
    k = np.arange(3000)
    shift = 2e-12 * np.sin(2 * np.pi * 10e6 * k / f)
    edges = k / f + shift
    phase = response.dco_phase_at(edges, edges[10:-10], f)
    assert phase == pytest.approx(-f * shift[10:-10], abs=1e-9)
    assert phase.min() == pytest.approx(-f * 2e-12, rel=1e-3)

    # Between edges the count is interpolated
    middle = (edges[:-1] + edges[1:]) / 2
    between = response.dco_phase_at(edges, middle, f)
    assert between == pytest.approx(-f * (shift[:-1] + shift[1:]) / 2, abs=1e-9)


def test_dco_phase_refuses_samples_outside_the_edges():
    edges = np.arange(100) / 4e9
    with pytest.raises(ValueError, match="outside the edges"):
        response.dco_phase_at(edges, [-1e-12, 1e-9], 4e9)
    with pytest.raises(ValueError, match="outside the edges"):
        response.dco_phase_at(edges, [1e-9, edges[-1] + 1e-12], 4e9)
    assert response.dco_phase_at(edges, [edges[0], edges[-1]], 4e9) == pytest.approx([0, 0], abs=1e-9)


def test_dco_phase_refuses_garbled_input():
    edges = np.arange(100) / 4e9
    with pytest.raises(ValueError, match="not increasing"):
        response.dco_phase_at(edges[::-1], [1e-9], 4e9)
    with pytest.raises(ValueError, match="not increasing"):
        response.dco_phase_at(edges, [2e-9, 1e-9], 4e9)
    with pytest.raises(ValueError, match="at least 2"):
        response.dco_phase_at(edges[:1], edges[:1], 4e9)
    with pytest.raises(ValueError, match="NaN"):
        response.dco_phase_at(edges, [np.nan], 4e9)
    with pytest.raises(ValueError, match="empty"):
        response.dco_phase_at(edges, [], 4e9)
    with pytest.raises(ValueError, match="positive"):
        response.dco_phase_at(edges, [1e-9], 0.0)


# Relock

def test_relock_counts_from_the_wake():
    errors = np.full(80, 0.5)
    errors[10:47] = np.linspace(40, 2, 37) * np.where(np.arange(37) % 2, 1, -1)
    errors[18:33] = -1.0
    errors[33] = 1.5
    assert response.relock_cycles(errors, 10) == 37
    assert response.relock_cycles(errors, 10, hold=15) == 8
    assert response.relock_cycles(errors, 10, limit_lsb=2.0) == 8


def test_relock_hold_of_fifteen_is_not_counted():
    errors = np.concatenate([[9.0] * 5, [0.5] * 15, [3.0], [0.5] * 15])
    with pytest.raises(ValueError, match="no hold of 16"):
        response.relock_cycles(errors, 0)
    assert response.relock_cycles(np.append(errors, 0.5), 0) == 21


def test_relock_that_never_settles_fails():
    with pytest.raises(ValueError, match="no hold"):
        response.relock_cycles(np.full(100, 1.5), 10)
    with pytest.raises(ValueError, match="no hold"):
        response.relock_cycles(np.full(20, 0.5), 10)


def test_relock_refuses_garbled_input():
    with pytest.raises(ValueError, match="NaN"):
        response.relock_cycles([0.5] * 10 + [np.nan] + [0.5] * 20, 0)
    with pytest.raises(ValueError, match="empty"):
        response.relock_cycles([], 0)
    with pytest.raises(ValueError, match="past the last"):
        response.relock_cycles([0.5] * 20, 20)
    with pytest.raises(ValueError, match="start_index"):
        response.relock_cycles([0.5] * 20, -1)
    with pytest.raises(ValueError, match="start_index"):
        response.relock_cycles([0.5] * 20, 2.5)
    with pytest.raises(ValueError, match="hold"):
        response.relock_cycles([0.5] * 20, 0, hold=0)
    with pytest.raises(ValueError, match="limit_lsb"):
        response.relock_cycles([0.5] * 20, 0, limit_lsb=math.nan)


# Edge jitter

PERIOD = 1 / 4e9


def modulated_edges(amplitude, count=4000, f_mod=20e6):
    k = np.arange(count)
    return 3e-9 + k * PERIOD + amplitude * np.sin(2 * np.pi * f_mod * k * PERIOD)


def test_sinusoidal_time_modulation():
    amplitude = 1.5e-12
    edges = modulated_edges(amplitude)
    assert response.peak_to_peak_jitter(edges, PERIOD) == pytest.approx(2 * amplitude, rel=0.01)
    assert response.peak_to_peak_jitter(edges) == pytest.approx(2 * amplitude, rel=0.01)
    error = response.time_interval_error(edges, PERIOD)
    k = np.arange(edges.size)
    assert error == pytest.approx(amplitude * np.sin(2 * np.pi * 20e6 * k * PERIOD), abs=1e-15)


def test_frequency_offset_is_a_ramp_only_against_a_fixed_period():
    slow = PERIOD * (1 + 100e-6)
    edges = 3e-9 + np.arange(1000) * slow
    error = response.time_interval_error(edges, PERIOD)
    assert np.polyfit(np.arange(1000), error, 1)[0] == pytest.approx(slow - PERIOD, rel=1e-6)
    assert response.peak_to_peak_jitter(edges, PERIOD) == pytest.approx(999 * (slow - PERIOD), rel=1e-6)
    assert response.peak_to_peak_jitter(edges) < 1e-18


def test_jitter_needs_eight_edges():
    edges = modulated_edges(1e-12, count=8)
    assert response.peak_to_peak_jitter(edges) > 0
    with pytest.raises(ValueError, match="at least 8"):
        response.peak_to_peak_jitter(edges[:7])
    with pytest.raises(ValueError, match="at least 8"):
        response.time_interval_error(edges[:7], PERIOD)


def test_jitter_refuses_garbled_edges():
    edges = modulated_edges(1e-12, count=50)
    with pytest.raises(ValueError, match="not increasing"):
        response.time_interval_error(edges[::-1])
    bad = edges.copy()
    bad[3] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        response.peak_to_peak_jitter(bad)
    with pytest.raises(ValueError, match="period_s"):
        response.peak_to_peak_jitter(edges, period_s=-PERIOD)


# Nearest limit

def test_nearest_limit_does_not_depend_on_order():
    pairs = [("tt", 0.31), ("ss", 0.82), ("ff", 0.55)]
    for order in (pairs, pairs[::-1]):
        assert response.nearest_limit(order, high=1.0) == ("ss", 0.82)
        assert response.nearest_limit(order, low=0.0) == ("tt", 0.31)
        assert response.nearest_limit(dict(order), high=1.0) == ("ss", 0.82)


def test_nearest_limit_prefers_a_value_outside():
    pairs = [("inside", 0.99), ("outside", 1.2), ("far", 0.2)]
    assert response.nearest_limit(pairs, high=1.0) == ("outside", 1.2)
    assert response.nearest_limit([("inside", 0.05), ("below", -0.01)], low=0.0) == ("below", -0.01)


def test_nearest_limit_with_both_limits():
    pairs = [("low side", 0.1), ("high side", 0.95), ("middle", 0.5)]
    assert response.nearest_limit(pairs, low=0.0, high=1.0) == ("high side", 0.95)
    assert response.nearest_limit(pairs, low=0.08, high=1.0) == ("low side", 0.1)


def test_nearest_limit_tie_goes_to_the_first_label():
    assert response.nearest_limit([("a", 0.25), ("b", 0.75)], low=0.0, high=1.0) == ("a", 0.25)
    assert response.nearest_limit([("b", 0.75), ("a", 0.25)], low=0.0, high=1.0) == ("b", 0.75)


def test_nearest_limit_refuses_garbled_input():
    with pytest.raises(ValueError, match="low or a high"):
        response.nearest_limit([("a", 0.2)])
    with pytest.raises(ValueError, match="NaN"):
        response.nearest_limit([("a", 0.2), ("b", math.nan)], high=1.0)
    with pytest.raises(ValueError, match="no values"):
        response.nearest_limit({}, high=1.0)
    with pytest.raises(ValueError, match="above high"):
        response.nearest_limit([("a", 0.2)], low=1.0, high=0.0)
    with pytest.raises(ValueError, match="pairs"):
        response.nearest_limit([0.2, 0.3], high=1.0)
    with pytest.raises(ValueError, match="low"):
        response.nearest_limit([("a", 0.2)], low=math.nan)


# Step correction

STEP_EDGE = 5
EDGES = 13


def stepped_loop(kd, latency, step=-3.0, alpha=1.6, rho=0.05, edges=EDGES):
    """Phase error at each reference edge and the code on each trace line of a sampled PI loop
    after a reference step on STEP_EDGE. The code formed from the error of edge n is on trace
    line n - 1 and drives the ring from edge n + latency - 1, so edge n + latency first
    carries it."""
    error = np.zeros(edges)
    code = np.zeros(edges)
    phase = 0.0
    integral = 0.0
    for n in range(edges):
        if n >= latency:
            phase += kd * code[n - latency]
        error[n] = (step if n >= STEP_EDGE else 0.0) - phase
        code[n] = alpha * error[n] + integral
        integral += rho * error[n]
    lines = np.round(7 + code[1:])
    return error, lines


@pytest.mark.parametrize("latency", [2, 3])
def test_correction_of_a_loop_against_itself_reads_zero(latency):
    error, lines = stepped_loop(0.12, latency)
    first = response.first_response_line(lines, STEP_EDGE - 1, -1) + 1 + latency
    assert first == STEP_EDGE + latency
    assert response.correction_difference_pct(error, error, -3.0, first, EDGES) == 0


@pytest.mark.parametrize("latency", [2, 3])
@pytest.mark.parametrize("factor", [0.5, 2.0])
def test_correction_catches_a_gain_error_of_two(latency, factor):
    error, lines = stepped_loop(0.12, latency)
    other, other_lines = stepped_loop(0.12 * factor, latency)
    first = min(response.first_response_line(trace, STEP_EDGE - 1, -1) for trace in (lines, other_lines)) + 1 + latency
    assert response.correction_difference_pct(error, other, -3.0, first, EDGES) > 20
    assert response.correction_difference_pct(other, error, -3.0, first, EDGES) > 20


def test_correction_known_values():
    step = 2.0
    reference = np.array([2.0, 1.0, 1.0])
    compared = np.array([2.0, 0.0, 0.0])
    # corrections [0, 1, 1] against [0, 2, 2]
    assert response.correction_difference_pct(reference, compared, step, 0, 3) == pytest.approx(100)
    assert response.correction_difference_pct(compared, reference, step, 0, 3) == pytest.approx(50)
    # a swapped sign of the compared correction
    assert response.correction_difference_pct(reference, 4.0 - reference, step, 0, 3) == pytest.approx(200)


def test_correction_refuses_bad_input():
    error, _ = stepped_loop(0.12, 2)
    with pytest.raises(ValueError, match="needs 20"):
        response.correction_difference_pct(error, error, -3.0, 7, 20)
    with pytest.raises(ValueError, match="at least"):
        response.correction_difference_pct(error, error, -3.0, 7, 8)
    gap = error.copy()
    gap[9] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        response.correction_difference_pct(error, gap, -3.0, 7, EDGES)
    with pytest.raises(ValueError, match="empty"):
        response.correction_difference_pct([], error, -3.0, 7, EDGES)
    with pytest.raises(ValueError, match="zero"):
        response.correction_difference_pct(error, error, 0.0, 7, EDGES)
    with pytest.raises(ValueError, match="no correction"):
        response.correction_difference_pct(np.full(EDGES, -3.0), error, -3.0, 7, EDGES)


def test_first_response_line_skips_a_toggle_the_other_way():
    codes = [8, 7, 8, 8, 9, 6, 5]
    assert response.first_response_line(codes, 2, -1) == 5
    assert response.first_response_line(codes, 2, 1) == 2
    with pytest.raises(ValueError, match="never moves"):
        response.first_response_line([7, 7, 7, 7], 1, 1)
    with pytest.raises(ValueError, match="sign"):
        response.first_response_line(codes, 2, 0)
    with pytest.raises(ValueError, match="past the last"):
        response.first_response_line(codes, 7, 1)


# Detector reads

def truncated_reads(count=400, offset=37.3, seed=3):
    rng = np.random.default_rng(seed)
    ideal = np.cumsum(rng.uniform(120, 136, count)) + rng.uniform(0, 1, count)
    return np.mod(np.floor(ideal + offset), 256), ideal


def test_clean_reads_count_no_error_across_the_wrap():
    decoded, ideal = truncated_reads()
    misses = response.phase_read_misses(decoded, ideal)
    assert np.max(np.abs(misses)) <= 0.51
    assert response.phase_read_errors(decoded, ideal) == 0


def test_misreads_are_counted_either_way():
    decoded, ideal = truncated_reads()
    wrong = decoded.copy()
    wrong[[10, 50, 51]] = np.mod(wrong[[10, 50, 51]] + [3, -5, 2], 256)
    assert response.phase_read_errors(wrong, ideal) == 3
    assert response.phase_read_errors(wrong, ideal, limit_lsb=4) == 1
    assert response.phase_read_misses(wrong, ideal)[50] == pytest.approx(-5, abs=0.51)


def test_detector_reads_refuse_bad_input():
    decoded, ideal = truncated_reads()
    with pytest.raises(ValueError, match="against"):
        response.phase_read_errors(decoded[:-1], ideal)
    with pytest.raises(ValueError, match="whole LSB"):
        response.phase_read_errors(decoded + 0.5, ideal)
    with pytest.raises(ValueError, match="whole LSB"):
        response.phase_read_errors(decoded + 256, ideal)
    gap = ideal.copy()
    gap[3] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        response.phase_read_errors(decoded, gap)
    with pytest.raises(ValueError, match="at least"):
        response.phase_read_errors(decoded[:4], ideal[:4])
