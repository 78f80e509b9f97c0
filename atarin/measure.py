"""Waveform, band and phase-noise measurements shared by the Atarin benches."""

import math
from pathlib import Path
from typing import NamedTuple

import numpy as np


# Input checks

def _waveform(time, v):
    time = np.asarray(time, dtype=float)
    v = np.asarray(v, dtype=float)
    if time.ndim != 1 or v.ndim != 1:
        raise ValueError(f"time and v must be 1-D arrays, got shapes {time.shape} and {v.shape}")
    if time.size != v.size:
        raise ValueError(f"time and v differ in length ({time.size} against {v.size})")
    if time.size == 0:
        raise ValueError("waveform is empty")
    if np.isnan(time).any() or np.isnan(v).any():
        raise ValueError("waveform contains NaN")
    if not (np.isfinite(time).all() and np.isfinite(v).all()):
        raise ValueError("waveform contains an infinite value")
    if time.size > 1 and not (np.diff(time) > 0).all():
        index = int(np.argmax(np.diff(time) <= 0))
        raise ValueError(f"time is not increasing at sample {index + 1} (t = {time[index + 1]:.6g} s)")
    return time, v


def _finite(value, name):
    value = float(value)
    if not math.isfinite(value):
        raise ValueError(f"{name} must be a finite number, got {value}")
    return value


# Threshold crossings

def crossings(time, v, level, rising=True):
    """Times at which v crosses level, linearly interpolated between samples.

    A sample exactly at the level counts as high, so a waveform that rests on
    the level gives one crossing, not two.
    """
    time, v = _waveform(time, v)
    level = _finite(level, "level")
    high = v >= level
    if rising:
        index = np.flatnonzero(~high[:-1] & high[1:])
    else:
        index = np.flatnonzero(high[:-1] & ~high[1:])
    v0 = v[index]
    v1 = v[index + 1]
    t0 = time[index]
    t1 = time[index + 1]
    return t0 + (level - v0) / (v1 - v0) * (t1 - t0)


# A ring node swings between ground and the ring supply, which can sit near VDD/2, so its edges
# are sliced at the middle of its own swing. Percentiles keep a start-up transient or an overshoot
# from moving the level.
SWING_PERCENTILES = (1, 99)
MIN_SWING = 0.05


def swing_middle(v):
    """Middle of a node's measured swing, from its 1st and 99th percentiles."""
    v = np.asarray(v, dtype=float)
    if v.ndim != 1 or v.size < 2:
        raise ValueError(f"swing needs a 1-D waveform of two samples or more, got shape {v.shape}")
    if not np.isfinite(v).all():
        raise ValueError("waveform contains NaN or an infinite value")
    low, high = np.percentile(v, SWING_PERCENTILES)
    if high - low < MIN_SWING:
        raise ValueError(f"the node swings by {1e3 * (high - low):.1f} mV, under {1e3 * MIN_SWING:.0f} mV, "
                         "so it has no edges to find")
    return float(0.5 * (low + high))


def ring_crossings(time, v, rising=True):
    """Crossings of a ring node at the middle of its measured swing."""
    return crossings(time, v, swing_middle(v), rising)


def period(time, v, level, t_start=0.0, rising=True):
    """Mean period over the whole cycles that start at or after t_start (the settle time)."""
    t_start = _finite(t_start, "t_start")
    edges = crossings(time, v, level, rising)
    edges = edges[edges >= t_start]
    if edges.size < 2:
        kind = "rising" if rising else "falling"
        raise ValueError(
            f"fewer than two {kind} crossings of {level:g} after t_start = {t_start:.6g} s "
            f"({edges.size} found), so no whole cycle to measure")
    return float((edges[-1] - edges[0]) / (edges.size - 1))


def frequency(time, v, level, t_start=0.0, rising=True):
    """Reciprocal of period()."""
    return 1.0 / period(time, v, level, t_start, rising)


def edge_count(time, v, level, t_start, t_stop):
    """Rising crossings with t_start <= t < t_stop.

    The window is half open so that adjacent windows never count an edge
    twice. It must lie inside the waveform, because a window past the data
    would quietly report missing edges.
    """
    time, v = _waveform(time, v)
    t_start = _finite(t_start, "t_start")
    t_stop = _finite(t_stop, "t_stop")
    if not t_start < t_stop:
        raise ValueError(f"edge window is empty or reversed (t_start = {t_start:.6g} s, t_stop = {t_stop:.6g} s)")
    if t_start < time[0] or t_stop > time[-1]:
        raise ValueError(
            f"edge window {t_start:.6g} s to {t_stop:.6g} s is outside the waveform "
            f"({time[0]:.6g} s to {time[-1]:.6g} s)")
    edges = crossings(time, v, level, rising=True)
    return int(np.count_nonzero((edges >= t_start) & (edges < t_stop)))


# Coarse band overlap

class PairOverlap(NamedTuple):
    pair: tuple
    overlap_hz: float
    step_hz: float
    share: float


class BandOverlap(NamedTuple):
    share_min: float
    pair: tuple
    pairs: list


def band_overlap(bands):
    """Overlap of adjacent coarse bands, in Hz and as a share of the coarse step.

    bands[code] is (f_low, f_high) of coarse band code, f_high at fine 0 and
    f_low at fine 31. Bands are put in order by their tops, fastest first, and
    each pair is reported as (faster code, slower code). The overlap is the
    slower band's top less the faster band's bottom, so a gap is negative. The
    step is the difference of the two tops. On a tie the fastest pair is kept.
    """
    table = np.asarray(bands, dtype=float)
    if table.ndim != 2 or table.shape[1] != 2:
        raise ValueError(f"bands must be a list of (f_low, f_high) pairs, got shape {table.shape}")
    if table.shape[0] < 2:
        raise ValueError(f"band overlap needs at least two bands, got {table.shape[0]}")
    if np.isnan(table).any():
        code = int(np.flatnonzero(np.isnan(table).any(axis=1))[0])
        raise ValueError(f"band {code} contains NaN")
    if not np.isfinite(table).all() or (table <= 0).any():
        code = int(np.flatnonzero(~(np.isfinite(table) & (table > 0)).all(axis=1))[0])
        raise ValueError(f"band {code} has a frequency that is not finite and positive: {tuple(table[code])}")
    reversed_codes = np.flatnonzero(table[:, 0] > table[:, 1])
    if reversed_codes.size:
        code = int(reversed_codes[0])
        raise ValueError(f"band {code} has f_low above f_high: {tuple(table[code])}")

    order = np.argsort(-table[:, 1], kind="stable")
    pairs = []
    for faster, slower in zip(order[:-1], order[1:]):
        step = table[faster, 1] - table[slower, 1]
        if step <= 0:
            raise ValueError(f"bands {int(faster)} and {int(slower)} have the same top, {table[faster, 1]:.6g} Hz")
        overlap = table[slower, 1] - table[faster, 0]
        pairs.append(PairOverlap((int(faster), int(slower)), float(overlap), float(step), float(overlap / step)))

    least = min(pairs, key=lambda item: item.share)
    return BandOverlap(least.share, least.pair, pairs)


# Jitter from phase noise

def rms_jitter(freq_offsets_hz, l_dbc_hz, f_carrier_hz, f_low=10e3, f_high=100e6):
    """Rms jitter in seconds from single-sideband phase noise L(f) in dBc/Hz.

    Both sidebands are integrated over f_low to f_high, with L(f) taken as a
    power law between grid points, which is exact for a piecewise 1/f^n
    profile given at its corners.
    """
    offsets = np.asarray(freq_offsets_hz, dtype=float)
    noise = np.asarray(l_dbc_hz, dtype=float)
    if offsets.ndim != 1 or noise.ndim != 1:
        raise ValueError(f"offset and L(f) grids must be 1-D, got shapes {offsets.shape} and {noise.shape}")
    if offsets.size != noise.size:
        raise ValueError(f"offset and L(f) grids differ in length ({offsets.size} against {noise.size})")
    if offsets.size < 2:
        raise ValueError(f"phase-noise grid needs at least two points, got {offsets.size}")
    if np.isnan(offsets).any() or np.isnan(noise).any():
        raise ValueError("phase-noise grid contains NaN")
    if not (np.isfinite(offsets).all() and np.isfinite(noise).all()):
        raise ValueError("phase-noise grid contains an infinite value")
    if offsets[0] <= 0:
        raise ValueError(f"offset frequencies must be positive, got {offsets[0]:.6g} Hz")
    if not (np.diff(offsets) > 0).all():
        raise ValueError("offset frequencies are not increasing")
    f_carrier_hz = _finite(f_carrier_hz, "f_carrier_hz")
    f_low = _finite(f_low, "f_low")
    f_high = _finite(f_high, "f_high")
    if f_carrier_hz <= 0:
        raise ValueError(f"carrier frequency must be positive, got {f_carrier_hz:.6g} Hz")
    if not 0 < f_low < f_high:
        raise ValueError(f"integration band must have 0 < f_low < f_high, got {f_low:.6g} Hz to {f_high:.6g} Hz")
    if offsets[0] > f_low or offsets[-1] < f_high:
        raise ValueError(
            f"phase-noise grid {offsets[0]:.6g} Hz to {offsets[-1]:.6g} Hz does not cover "
            f"the band {f_low:.6g} Hz to {f_high:.6g} Hz")

    # Grid clipped to the band, L linear in log f
    log_offsets = np.log(offsets)
    inside = (offsets > f_low) & (offsets < f_high)
    log_f = np.concatenate(([math.log(f_low)], log_offsets[inside], [math.log(f_high)]))
    log_s = np.interp(log_f, log_offsets, noise) * (math.log(10.0) / 10.0)

    # Exact integral of a power law on each segment
    width = np.diff(log_f)
    growth = np.diff(log_s) / width + 1.0
    start = np.exp(log_s[:-1] + log_f[:-1])
    exponent = growth * width
    with np.errstate(divide="ignore", invalid="ignore"):
        shape = np.where(np.abs(exponent) < 1e-12, width, np.expm1(exponent) / growth)
    integral = float(np.sum(start * shape))

    return math.sqrt(2.0 * integral) / (2.0 * math.pi * f_carrier_hz)


# Worst case

def labelled_values(values, empty_message):
    """(label, float) pairs from a mapping or a sequence of pairs; NaN is refused."""
    items = list(values.items()) if hasattr(values, "items") else list(values)
    if not items:
        raise ValueError(empty_message)
    checked = []
    for item in items:
        try:
            label, value = item
        except (TypeError, ValueError):
            raise ValueError(f"expected (label, value) pairs, got {item!r}") from None
        value = float(value)
        if math.isnan(value):
            raise ValueError(f"value for {label!r} is NaN")
        checked.append((label, value))
    return checked


def worst(values, key):
    """Worst (label, value) of values, key "max" or "min".

    values is a mapping of label to value or a sequence of (label, value).
    On a tie the first label wins. NaN is refused, because max() and min()
    would pass over it or not depending on its place in the list.
    """
    if key not in ("max", "min"):
        raise ValueError(f'worst key must be "max" or "min", got {key!r}')
    checked = labelled_values(values, "no values to pick the worst from")
    pick = max if key == "max" else min
    return pick(checked, key=lambda item: item[1])


# ngspice wrdata

def read_wrdata(path, names, single_scale=False):
    """Read an ngspice wrdata file into {"time": ..., name: ...} arrays.

    ngspice writes the scale before every vector (time v1 time v2 ...), or
    once with wr_singlescale set, which single_scale must then match. A
    header line from wr_vecnames is skipped. Every repeated scale column must
    equal the first. Complex vectors (AC) have an extra column and are
    refused by the column count.
    """
    path = Path(path)
    names = list(names)
    if not names:
        raise ValueError("read_wrdata needs at least one vector name")
    if "time" in names or len(set(names)) != len(names):
        raise ValueError(f"vector names must be unique and not 'time': {names}")
    if not path.is_file():
        raise FileNotFoundError(f"wrdata file not found: {path}")
    columns = len(names) + 1 if single_scale else 2 * len(names)

    rows = []
    header_seen = False
    with path.open() as handle:
        for number, line in enumerate(handle, start=1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != columns:
                raise ValueError(
                    f"{path}:{number}: {len(fields)} columns, expected {columns} "
                    f"for {len(names)} vectors{' on a single scale' if single_scale else ''}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                if rows or header_seen:
                    raise ValueError(f"{path}:{number}: not a number in {line.strip()!r}") from None
                header_seen = True
    if not rows:
        raise ValueError(f"{path}: no data rows")

    data = np.array(rows)
    if np.isnan(data).any():
        raise ValueError(f"{path}: data contains NaN")
    if not np.isfinite(data).all():
        raise ValueError(f"{path}: data contains an infinite value")
    if single_scale:
        result = {"time": data[:, 0]}
        for column, name in enumerate(names, start=1):
            # A repeated-scale file read with 2n - 1 names has the right count
            if data.shape[0] > 2 and np.array_equal(data[:, column], data[:, 0]):
                raise ValueError(f"{path}: column of {name!r} repeats the scale, so the file is not on a single scale")
            result[name] = data[:, column]
        return result
    result = {"time": data[:, 0]}
    for index, name in enumerate(names):
        if not np.array_equal(data[:, 2 * index], data[:, 0]):
            row = int(np.argmax(data[:, 2 * index] != data[:, 0]))
            raise ValueError(f"{path}: scale column before {name!r} differs from the first at data row {row + 1}")
        result[name] = data[:, 2 * index + 1]
    return result


def distinct_times(time):
    """Mask that keeps the first sample at each time point. ngspice writes a time point twice
    where it restarts at a breakpoint."""
    time = np.asarray(time, dtype=float)
    return np.concatenate([[True], np.diff(time) > 0]) if time.size else np.zeros(0, dtype=bool)


def mean_between(time, value, t_start, t_stop):
    """Time average of a waveform with uneven steps, interpolated at both ends."""
    if not t_start < t_stop:
        raise ValueError(f"empty averaging window {t_start} to {t_stop}")
    inside = (time > t_start) & (time < t_stop)
    grid = np.concatenate([[t_start], time[inside], [t_stop]])
    samples = np.interp(grid, time, value)
    return float(np.trapezoid(samples, grid) / (t_stop - t_start))


# Frequency modulation by a known tone

class FrequencyTone(NamedTuple):
    mean_hz: float
    deviation_hz: complex
    cycles: int


def frequency_tone(edges, tone_hz, min_cycles=16):
    """Mean frequency and the tone's part of it from the cycle-by-cycle frequency of an edge
    record. The deviation is a phasor against sin(2 pi tone_hz t) on the record's own time
    axis, so f(t) = mean + |deviation| sin(2 pi tone_hz t + angle). Each cycle's frequency is
    the mean over that cycle, which the fit takes into account, so a short window of a tone
    period or less is enough."""
    edges = np.asarray(edges, dtype=float)
    tone_hz = _finite(tone_hz, "tone_hz")
    if edges.ndim != 1 or edges.size < min_cycles + 1:
        raise ValueError(f"a tone needs {min_cycles + 1} edges or more, got {edges.size}")
    if not np.isfinite(edges).all():
        raise ValueError("edge record holds a value that is not finite")
    if not (np.diff(edges) > 0).all():
        raise ValueError("edge times are not increasing")
    if tone_hz <= 0:
        raise ValueError(f"tone frequency must be positive, got {tone_hz}")
    periods = np.diff(edges)
    middles = 0.5 * (edges[1:] + edges[:-1])
    half = math.pi * tone_hz * periods
    average = np.sin(half) / half
    omega = 2 * math.pi * tone_hz
    design = np.column_stack([np.ones_like(middles), average * np.sin(omega * middles),
                              average * np.cos(omega * middles)])
    if np.linalg.matrix_rank(design) < 3:
        raise ValueError("the edge record is too short to separate the tone from the mean")
    mean, in_phase, quadrature = np.linalg.lstsq(design, 1 / periods, rcond=None)[0]
    return FrequencyTone(float(mean), complex(in_phase, quadrature), int(periods.size))
