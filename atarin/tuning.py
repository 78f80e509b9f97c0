"""Tuning measurements of the oscillator: ring frequency, band overlap, fine steps, pushing, duty cycle."""

import math

import numpy as np

from atarin import measure


def _window(time, v, t_start, t_stop):
    time, v = measure._waveform(time, v)
    t_start = measure._finite(t_start, "t_start")
    t_stop = measure._finite(t_stop, "t_stop")
    if not t_start < t_stop:
        raise ValueError(f"window is empty or reversed ({t_start:.6g} s to {t_stop:.6g} s)")
    if t_start < time[0] or t_stop > time[-1]:
        raise ValueError(f"window {t_start:.6g} s to {t_stop:.6g} s is outside the waveform "
                         f"({time[0]:.6g} s to {time[-1]:.6g} s)")
    return time, v, t_start, t_stop


# Ring nodes

def half_swing(time, v, t_start, t_stop):
    """Middle of the swing that v shows inside the window, and the swing itself.

    A ring node swings between ground and the ring supply, so its edges are
    found at this level and never at half of VDD.
    """
    time, v, t_start, t_stop = _window(time, v, t_start, t_stop)
    inside = (time >= t_start) & (time <= t_stop)
    low, high = float(v[inside].min()), float(v[inside].max())
    return (low + high) / 2, high - low


def node_edges(time, v, t_start, t_stop, rising=True):
    """Crossings of v at the middle of its own swing inside the window."""
    level, _ = half_swing(time, v, t_start, t_stop)
    edges = measure.crossings(time, v, level, rising)
    return edges[(edges >= t_start) & (edges <= t_stop)]


def ring_frequency(time, nodes, t_start, t_stop, cycles):
    """Mean frequency of the ring nodes inside the window, in Hz.

    nodes maps a node name to its waveform. Every node gives one estimate
    from its rising and one from its falling edges, each over the whole
    cycles that it has in the window, and the estimates are averaged. Each
    estimate must span at least `cycles` whole cycles, so a ring that stops
    or slows down is refused rather than read.
    """
    if not nodes:
        raise ValueError("no ring nodes to measure")
    estimates = []
    for name, v in nodes.items():
        _, swing = half_swing(time, v, t_start, t_stop)
        if swing <= 0:
            raise ValueError(f"{name} does not move between {t_start:.6g} s and {t_stop:.6g} s")
        for rising in (True, False):
            edges = node_edges(time, v, t_start, t_stop, rising)
            if len(edges) < cycles + 1:
                raise ValueError(f"{name} has {max(len(edges) - 1, 0)} whole cycles between "
                                 f"{t_start:.6g} s and {t_stop:.6g} s, {cycles} needed")
            estimates.append((len(edges) - 1) / (edges[-1] - edges[0]))
    return float(np.mean(estimates))


def ring_runs(time, v, t_start, t_stop, cycles, low_swing):
    """True when the node swings by at least low_swing and completes `cycles` whole cycles in the window."""
    _, swing = half_swing(time, v, t_start, t_stop)
    if swing < low_swing:
        return False
    return len(node_edges(time, v, t_start, t_stop, rising=True)) >= cycles + 1


def opposed(time, a, b, t_start, t_stop, samples=1000):
    """True when a and b move in opposition inside the window (correlation below -0.5), as the
    two halves of a differential stage do."""
    time, a, t_start, t_stop = _window(time, a, t_start, t_stop)
    _, b = measure._waveform(time, b)
    grid = np.linspace(t_start, t_stop, samples)
    a_grid, b_grid = np.interp(grid, time, a), np.interp(grid, time, b)
    a_grid, b_grid = a_grid - a_grid.mean(), b_grid - b_grid.mean()
    norm = math.sqrt(float(np.sum(a_grid ** 2) * np.sum(b_grid ** 2)))
    return norm > 0 and float(np.sum(a_grid * b_grid)) / norm < -0.5


# Clock output

def duty_cycle(time, v, level, t_start, t_stop):
    """High time over period of v at level, in percent, averaged over the whole cycles in the window.

    A cycle runs from a rising crossing to the next one and must contain
    exactly one falling crossing.
    """
    time, v, t_start, t_stop = _window(time, v, t_start, t_stop)
    level = measure._finite(level, "level")
    rising = measure.crossings(time, v, level, rising=True)
    falling = measure.crossings(time, v, level, rising=False)
    rising = rising[(rising >= t_start) & (rising <= t_stop)]
    shares = []
    for start, stop in zip(rising[:-1], rising[1:]):
        fall = falling[(falling > start) & (falling < stop)]
        if len(fall) != 1:
            raise ValueError(f"{len(fall)} falling crossings between rising crossings at "
                             f"{start:.6g} s and {stop:.6g} s")
        shares.append((fall[0] - start) / (stop - start))
    if not shares:
        raise ValueError(f"no whole cycle of the clock between {t_start:.6g} s and {t_stop:.6g} s")
    return 100 * float(np.mean(shares))


def count_errors(counts, modulus):
    """Steps of a sampled counter that are not +1 modulo `modulus`; counts are read once a cycle."""
    counts = [int(value) for value in counts]
    if len(counts) < 2:
        raise ValueError(f"at least two counter readings are needed, got {len(counts)}")
    if any(not 0 <= value < modulus for value in counts):
        raise ValueError(f"counter reading outside 0 to {modulus - 1}: {counts}")
    return sum((after - before) % modulus != 1 for before, after in zip(counts[:-1], counts[1:]))


def bits_value(levels, threshold):
    """Unsigned value of a bit vector given as levels, LSB first."""
    return sum(1 << bit for bit, level in enumerate(levels) if level >= threshold)


# Bands and steps

def _frequencies(values, name):
    checked = []
    for label, value in measure.labelled_values(values, f"no {name} given"):
        if not math.isfinite(value) or value <= 0:
            raise ValueError(f"{name} {label!r} is not a finite positive frequency: {value}")
        checked.append((label, value))
    return checked


def band_overlap(bands):
    """Least overlap of adjacent coarse bands as a share of the coarse step.

    bands maps every coarse code to (f_top, f_bottom), the band at fine 0
    and at the last fine code. A higher coarse code is a slower band. For
    codes c and c + 1 the overlap is the top of c + 1 less the bottom of c,
    so a gap is negative, and the step is the top of c less the top of
    c + 1. A pair whose slower code is not slower has no step to share
    against and counts as -1. Returns (share, (c, c + 1), shares by pair).
    """
    if not hasattr(bands, "items"):
        raise ValueError("bands must map a coarse code to (f_top, f_bottom)")
    codes = sorted(bands)
    if len(codes) < 2:
        raise ValueError(f"band overlap needs at least two bands, got {len(codes)}")
    if codes != list(range(codes[0], codes[0] + len(codes))):
        raise ValueError(f"coarse codes are not consecutive: {codes}")
    for code in codes:
        try:
            top, bottom = bands[code]
        except (TypeError, ValueError):
            raise ValueError(f"band {code} is not a (f_top, f_bottom) pair: {bands[code]!r}") from None
        _frequencies({"top": top, "bottom": bottom}, f"band {code}")
        if bottom > top:
            raise ValueError(f"band {code} has its bottom {bottom:.6g} Hz above its top {top:.6g} Hz")
    shares = {}
    for faster, slower in zip(codes[:-1], codes[1:]):
        step = bands[faster][0] - bands[slower][0]
        overlap = bands[slower][0] - bands[faster][1]
        shares[(faster, slower)] = overlap / step if step > 0 else -1.0
    pair = min(shares, key=shares.get)
    return shares[pair], pair, shares


def step_extremes(frequencies):
    """Largest and smallest magnitude of the step between consecutive codes.

    frequencies maps a code to its frequency; the codes must be
    consecutive. Returns ((largest, (code, code + 1)), (smallest, (code,
    code + 1))), the first pair kept on a tie.
    """
    if not hasattr(frequencies, "items"):
        raise ValueError("frequencies must map a code to a frequency")
    checked = dict(_frequencies(frequencies, "frequency"))
    codes = sorted(checked)
    if len(codes) < 2:
        raise ValueError(f"steps need at least two codes, got {len(codes)}")
    if codes != list(range(codes[0], codes[0] + len(codes))):
        raise ValueError(f"codes are not consecutive: {codes}")
    steps = [((code, code + 1), abs(checked[code + 1] - checked[code])) for code in codes[:-1]]
    largest = max(steps, key=lambda item: item[1])
    smallest = min(steps, key=lambda item: item[1])
    return (largest[1], largest[0]), (smallest[1], smallest[0])


def search_code(bands, target_hz, fine_codes):
    """Code that the band search lands on for a target: the slowest band whose top reaches it,
    then the fine code nearest to it, with the period taken as linear in the fine code."""
    reaching = [code for code, (top, _) in bands.items() if top >= target_hz]
    if not reaching:
        raise ValueError(f"no band reaches {target_hz:.6g} Hz")
    coarse = max(reaching)
    top, bottom = bands[coarse]
    last = fine_codes - 1
    period = np.array([1 / top + (1 / bottom - 1 / top) * fine / last for fine in range(fine_codes)])
    fine = int(np.argmin(np.abs(1 / period - target_hz)))
    return coarse, fine


# Supply pushing

def pushing(f_nominal, f_high, f_low, supply_step):
    """Supply pushing on each side, in % of frequency per % of supply, as (up, down).

    f_high is the frequency at the supply raised by supply_step (a fraction,
    0.01 for 1%) and f_low at the supply lowered by it.
    """
    values = dict(_frequencies({"nominal": f_nominal, "high": f_high, "low": f_low}, "frequency"))
    supply_step = measure._finite(supply_step, "supply_step")
    if supply_step <= 0:
        raise ValueError(f"supply step must be positive, got {supply_step}")
    up = (values["high"] / values["nominal"] - 1) / supply_step
    down = (1 - values["low"] / values["nominal"]) / supply_step
    return up, down


def worst_pushing(table):
    """Largest magnitude of pushing over codes and sides. table maps a label to (up, down).
    Returns (magnitude, (label, side)), the first kept on a tie."""
    if not hasattr(table, "items") or not table:
        raise ValueError("no pushing values given")
    flat = []
    for label, sides in table.items():
        try:
            up, down = sides
        except (TypeError, ValueError):
            raise ValueError(f"pushing at {label!r} is not an (up, down) pair: {sides!r}") from None
        flat += [((label, "up"), up), ((label, "down"), down)]
    checked = measure.labelled_values(flat, "no pushing values given")
    for label, value in checked:
        if not math.isfinite(value):
            raise ValueError(f"pushing at {label} is not finite: {value}")
    label, value = max(checked, key=lambda item: abs(item[1]))
    return abs(value), label


def worst_pushing_of(tables):
    """Largest magnitude of pushing over several tables, {kind: {label: (up, down)}}, such as
    the fast and the static pushing. Returns (magnitude, (kind, label, side))."""
    if not hasattr(tables, "items") or not tables:
        raise ValueError("no pushing tables given")
    worst = None
    for kind, table in tables.items():
        value, (label, side) = worst_pushing(table)
        if worst is None or value > worst[0]:
            worst = (value, (kind, label, side))
    return worst


def therm_reach(k_hz, fine_step_max_hz, therm_cells):
    """Thermometer span against twice the largest fine step: one or more means a fine carry
    always lands inside the thermometer's reach."""
    k_hz = measure._finite(k_hz, "k_hz")
    fine_step_max_hz = measure._finite(fine_step_max_hz, "fine_step_max_hz")
    if fine_step_max_hz <= 0:
        raise ValueError(f"largest fine step must be positive, got {fine_step_max_hz}")
    return therm_cells * k_hz / (2 * fine_step_max_hz)
