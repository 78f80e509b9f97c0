"""Loop response, relock and clock-edge measurements for the Atarin benches."""

import math
from typing import NamedTuple

import numpy as np

from atarin import measure

HALF_POWER_DB = 10.0 * math.log10(0.5)
MIN_TONE_PERIODS = 2
MIN_EDGES = 8


# Input checks

def _record(values, name, minimum=1, complex_ok=False):
    values = np.asarray(values)
    if np.iscomplexobj(values):
        if not complex_ok:
            raise ValueError(f"{name} must be real, got complex values")
    else:
        try:
            values = values.astype(float)
        except (TypeError, ValueError):
            raise ValueError(f"{name} holds a value that is not a number") from None
    if values.ndim != 1:
        raise ValueError(f"{name} must be a 1-D array, got shape {values.shape}")
    if values.size == 0:
        raise ValueError(f"{name} is empty")
    if np.isnan(values).any():
        raise ValueError(f"{name} contains NaN at index {int(np.flatnonzero(np.isnan(values))[0])}")
    if not np.isfinite(values).all():
        raise ValueError(f"{name} contains an infinite value at index {int(np.flatnonzero(~np.isfinite(values))[0])}")
    if values.size < minimum:
        raise ValueError(f"{name} needs at least {minimum} values, got {values.size}")
    return values


def _increasing(values, name, minimum=1):
    values = _record(values, name, minimum)
    if values.size > 1 and not (np.diff(values) > 0).all():
        index = int(np.argmax(np.diff(values) <= 0)) + 1
        raise ValueError(f"{name} is not increasing at index {index} ({values[index]:.9g})")
    return values


def _count(value, name, minimum):
    if isinstance(value, (bool, np.bool_)) or not isinstance(value, (int, np.integer)):
        raise ValueError(f"{name} must be an integer, got {value!r}")
    if value < minimum:
        raise ValueError(f"{name} must be at least {minimum}, got {value}")
    return int(value)


def _positive(value, name):
    value = measure._finite(value, name)
    if value <= 0:
        raise ValueError(f"{name} must be positive, got {value:.6g}")
    return value


# Tone transfer

class ToneFit(NamedTuple):
    transfer: np.ndarray
    spread: np.ndarray
    known_gain: float


# Residual bins each side of a tone that give its noise
SPREAD_BINS = 6


def tone_transfer(samples_in, samples_out, sample_rate_hz, tone_hz):
    """Complex transfer out/in at each tone, one value per tone (see tone_fit)."""
    return tone_fit(samples_in, samples_out, sample_rate_hz, tone_hz).transfer


def tone_fit(samples_in, samples_out, sample_rate_hz, tone_hz, known=None):
    """Complex transfer out/in at each tone, with its spread and the gain of a known record.

    Both records take one sample per reference cycle and are fitted by least
    squares with a constant, a linear trend and a sine and cosine per tone.
    All tones are fitted together: the record need not hold whole periods,
    and a fit done one tone at a time would then pick up its neighbours. A
    tone needs at least two whole periods in the record, must lie below half
    the sample rate and at least one record resolution (rate / length) from
    the next, and must stand clear of the noise in the input record.

    A known record (a disturbance whose shape is known, such as injected
    noise through the loop) is fitted to the output beside the tones, so it
    does not leak into them. The spread of each transfer is its standard
    deviation from the output's fit residual in the SPREAD_BINS record bins
    either side of the tone.
    """
    samples_in = _record(samples_in, "input record")
    samples_out = _record(samples_out, "output record")
    if samples_in.size != samples_out.size:
        raise ValueError(f"input and output records differ in length ({samples_in.size} against {samples_out.size})")
    sample_rate_hz = _positive(sample_rate_hz, "sample_rate_hz")
    tones = _increasing(np.atleast_1d(tone_hz), "tone_hz")
    count = samples_in.size
    resolution = sample_rate_hz / count

    # Tones the record can resolve
    if tones[0] <= 0:
        raise ValueError(f"tones must be positive, got {tones[0]:.6g} Hz")
    if tones[0] < MIN_TONE_PERIODS * resolution:
        raise ValueError(
            f"tone {tones[0]:.6g} Hz has {tones[0] / resolution:.3g} periods in a record of {count} samples, "
            f"fewer than {MIN_TONE_PERIODS}")
    if tones[-1] >= sample_rate_hz / 2:
        raise ValueError(f"tone {tones[-1]:.6g} Hz is not below half the sample rate ({sample_rate_hz / 2:.6g} Hz)")
    close = np.flatnonzero(np.diff(tones) < resolution)
    if close.size:
        pair = tones[close[0]:close[0] + 2]
        raise ValueError(
            f"tones {pair[0]:.6g} Hz and {pair[1]:.6g} Hz are closer than the record resolution {resolution:.6g} Hz")
    parameters = 2 + 2 * tones.size
    if count <= parameters:
        raise ValueError(f"record of {count} samples is too short to fit {tones.size} tones")

    # Joint least-squares fit
    n = np.arange(count)
    angle = 2.0 * np.pi * np.outer(n / sample_rate_hz, tones)
    design = np.column_stack([np.ones(count), (n - (count - 1) / 2) / count, np.cos(angle), np.sin(angle)])
    coefficients, _, rank, _ = np.linalg.lstsq(design, np.column_stack([samples_in, samples_out]), rcond=None)
    if rank < parameters:
        raise ValueError("tone fit is singular; check the tones against the record")
    known_gain = 0.0
    if known is not None:
        known = _record(known, "known record")
        if known.size != count:
            raise ValueError(f"known record has {known.size} samples against {count}")
        with_known = np.column_stack([design, known])
        output, _, rank, _ = np.linalg.lstsq(with_known, samples_out, rcond=None)
        if rank < parameters + 1:
            raise ValueError("tone fit is singular with the known record")
        coefficients[:, 1] = output[:-1]
        known_gain = float(output[-1])
        residual_out = samples_out - with_known @ output
    else:
        residual_out = samples_out - design @ coefficients[:, 1]
    phasors = coefficients[2:2 + tones.size] - 1j * coefficients[2 + tones.size:]

    # Each tone must stand clear of the input fit residual
    residual = samples_in - design @ coefficients[:, 0]
    spread = math.sqrt(float(residual @ residual) / (count - parameters))
    floor = max(10.0 * spread * math.sqrt(2.0 / count), 1e-9 * float(np.ptp(samples_in)))
    amplitude = np.abs(phasors[:, 0])
    missing = np.flatnonzero(amplitude <= floor)
    if missing.size:
        k = int(missing[0])
        raise ValueError(
            f"tone {tones[k]:.6g} Hz is not in the input record (amplitude {amplitude[k]:.3g}, "
            f"fit residual {spread:.3g} rms)")

    # Spread of each transfer from the output residual beside its tone
    spectrum = np.abs(np.fft.rfft(residual_out)) * 2 / count
    tone_bins = np.rint(tones / resolution).astype(int)
    spreads = []
    for k, centre in enumerate(tone_bins):
        near = [b for b in range(centre - SPREAD_BINS, centre + SPREAD_BINS + 1)
                if 0 < b < spectrum.size and np.min(np.abs(tone_bins - b)) > 1]
        if not near:
            raise ValueError(f"tone {tones[k]:.6g} Hz has no residual bins beside it")
        spreads.append(math.sqrt(float(np.mean(spectrum[near] ** 2))) / amplitude[k])
    return ToneFit(phasors[:, 1] / phasors[:, 0], np.array(spreads), known_gain)


# Closed-loop bandwidth

class Bandwidth(NamedTuple):
    bandwidth_hz: float
    peaking_db: float


def bandwidth_3db(tone_hz, transfer, unity_dc=False):
    """Half-power (-3.01 dB) frequency and peaking of a low-pass response given at tones.

    |H| is taken relative to its value at the lowest tone, which must then lie
    well inside the pass band; with unity_dc set the DC gain is known to be 1
    and |H| is used as given. The corner is interpolated in dB against log
    frequency between the last tone at or above -3.01 dB and the first below,
    which must be neighbours. Peaking is the highest level before the corner,
    0 when none rises above the reference.

    A type-II loop is already above 1 at a low tone, so the relative rule
    reads its corner low by a few percent and its peaking short by that lift.
    Set unity_dc whenever the DC gain is known.
    """
    tones = _increasing(tone_hz, "tone_hz", minimum=2)
    transfer = _record(transfer, "transfer", complex_ok=True)
    if transfer.size != tones.size:
        raise ValueError(f"tone_hz and transfer differ in length ({tones.size} against {transfer.size})")
    if tones[0] <= 0:
        raise ValueError(f"tones must be positive, got {tones[0]:.6g} Hz")
    magnitude = np.abs(transfer)
    if (magnitude == 0).any():
        raise ValueError(f"transfer is zero at {tones[int(np.argmax(magnitude == 0))]:.6g} Hz")

    reference = 1.0 if unity_dc else magnitude[0]
    level_db = 20.0 * np.log10(magnitude / reference)
    below = level_db < HALF_POWER_DB
    if below[0]:
        raise ValueError(
            f"|H| is {level_db[0]:.2f} dB at the lowest tone {tones[0]:.6g} Hz, already below -3 dB")
    if not below.any():
        raise ValueError(
            f"|H| does not fall below -3 dB within the tones (it is {level_db[-1]:.2f} dB at {tones[-1]:.6g} Hz)")
    first_below = int(np.argmax(below))
    last_above = int(np.flatnonzero(~below)[-1])
    if last_above > first_below:
        raise ValueError(
            f"|H| falls below -3 dB at {tones[first_below]:.6g} Hz and rises above it again at "
            f"{tones[last_above]:.6g} Hz, so the corner is ambiguous")

    # Interpolation in dB against log frequency
    high_db, low_db = level_db[first_below - 1], level_db[first_below]
    share = (high_db - HALF_POWER_DB) / (high_db - low_db)
    log_f = math.log(tones[first_below - 1]) + share * math.log(tones[first_below] / tones[first_below - 1])
    peaking = max(0.0, float(level_db[:first_below].max()))
    return Bandwidth(math.exp(log_f), peaking)


class LoopBandwidth(NamedTuple):
    bandwidth_hz: float
    peaking_db: float
    transfer: np.ndarray


def loop_bandwidth(ref_phase_in, dco_phase_out, sample_rate_hz, tone_hz, unity_dc=False):
    """Closed-loop bandwidth, peaking and complex transfer from reference and DCO phase records.

    Both records are sampled once per reference cycle after the loop has
    settled, since a start-up transient is not in the fit model. Set unity_dc
    only when both phases are in the same unit, such as the reference phase in
    reference cycles times FCW against the DCO phase in DCO cycles.
    """
    transfer = tone_transfer(ref_phase_in, dco_phase_out, sample_rate_hz, tone_hz)
    corner = bandwidth_3db(np.atleast_1d(np.asarray(tone_hz, dtype=float)), transfer, unity_dc)
    return LoopBandwidth(corner.bandwidth_hz, corner.peaking_db, transfer)



# Bandwidth from a fitted loop

class LoopFit(NamedTuple):
    bandwidth_hz: float
    peaking_db: float
    proportional: float
    integral: float
    delay_cycles: int
    misfit: float


FIT_DELAYS = (1, 2, 3)
FIT_PROPORTIONAL = (1e-3, 3.0)
FIT_INTEGRAL = (1e-5, 1.0)
FIT_GRID = 61
FIT_ROUNDS = 6
FIT_MISFIT_MAX = 0.2


def pi_loop_response(tone_hz, sample_rate_hz, proportional, integral, delay_cycles):
    """Closed-loop phase transfer of a sampled loop with a proportional and an integral path,
    an integrating oscillator and a delay of whole cycles: open loop
    L(z) = (P + I / (1 - 1/z)) z^-D / (1 - 1/z), and H = L / (1 + L)."""
    w = np.exp(-2j * np.pi * np.asarray(tone_hz, dtype=float) / sample_rate_hz)
    proportional, integral = np.asarray(proportional, dtype=float), np.asarray(integral, dtype=float)
    open_loop = (proportional[..., None] + integral[..., None] / (1 - w)) * w ** delay_cycles / (1 - w)
    return open_loop / (1 + open_loop)


def _stable(proportional, integral, delay_cycles):
    """Every root of (1 - w)^2 + (P (1 - w) + I) w^D in w lies outside the unit circle."""
    poly = np.zeros(delay_cycles + 2)
    poly[:3] += [1.0, -2.0, 1.0]
    poly[delay_cycles] += proportional + integral
    poly[delay_cycles + 1] -= proportional
    roots = np.roots(poly[::-1])
    return bool(np.all(np.abs(roots) > 1.0))


def fit_pi_loop(tone_hz, transfer, sample_rate_hz, delays=FIT_DELAYS, spread=None):
    """Loop gains and delay whose response pi_loop_response fits the complex transfer at the
    tones best, by least squares over a grid refined about its best point, and the half-power
    frequency and peaking of that fitted response. Every tone takes part, so the corner
    carries less of the noise of the two tones that bracket it. Given the spread of each
    transfer, each tone is weighted by its inverse square. A fit whose rms misfit exceeds
    FIT_MISFIT_MAX of the rms transfer, or an unstable fit, is refused."""
    tones = _increasing(tone_hz, "tone_hz", minimum=3)
    transfer = _record(transfer, "transfer", complex_ok=True)
    if transfer.size != tones.size:
        raise ValueError(f"tone_hz and transfer differ in length ({tones.size} against {transfer.size})")
    weights = np.ones(tones.size)
    if spread is not None:
        spread = _record(spread, "spread")
        if spread.size != tones.size or np.any(spread <= 0):
            raise ValueError("spread must hold one positive value a tone")
        weights = np.min(spread) ** 2 / spread ** 2
    sample_rate_hz = _positive(sample_rate_hz, "sample_rate_hz")
    if tones[0] <= 0 or tones[-1] >= sample_rate_hz / 2:
        raise ValueError(f"tones must lie between 0 and half the sample rate ({sample_rate_hz / 2:.6g} Hz)")
    best = None
    for delay in delays:
        low = np.log([FIT_PROPORTIONAL[0], FIT_INTEGRAL[0]])
        high = np.log([FIT_PROPORTIONAL[1], FIT_INTEGRAL[1]])
        for _ in range(FIT_ROUNDS):
            p_grid, i_grid = (np.exp(np.linspace(low[k], high[k], FIT_GRID)) for k in (0, 1))
            p_mesh, i_mesh = np.meshgrid(p_grid, i_grid, indexing="ij")
            error = pi_loop_response(tones, sample_rate_hz, p_mesh, i_mesh, delay) - transfer
            cost = np.sum(weights * np.abs(error) ** 2, axis=-1)
            k, m = np.unravel_index(int(np.argmin(cost)), cost.shape)
            centre = np.log([p_grid[k], i_grid[m]])
            half = (high - low) / 8
            low, high = centre - half, centre + half
        if best is None or cost[k, m] < best[0]:
            best = (float(cost[k, m]), float(p_grid[k]), float(i_grid[m]), delay)
    _, proportional, integral, delay = best
    error = pi_loop_response(tones, sample_rate_hz, proportional, integral, delay) - transfer
    misfit = math.sqrt(float(np.mean(np.abs(error) ** 2)) / float(np.mean(np.abs(transfer) ** 2)))
    if misfit > FIT_MISFIT_MAX:
        raise ValueError(f"no loop fits the transfer: rms misfit {misfit:.3g} of the rms transfer")
    if not _stable(proportional, integral, delay):
        raise ValueError(f"the fitted loop (P {proportional:.4g}, I {integral:.4g}, delay {delay}) is unstable")
    grid = np.geomspace(tones[0] / 10, sample_rate_hz / 2, 20000)
    level_db = 20 * np.log10(np.abs(pi_loop_response(grid, sample_rate_hz, proportional, integral, delay)))
    below = np.flatnonzero(level_db < HALF_POWER_DB)
    if below.size == 0 or below[0] == 0:
        raise ValueError("the fitted response has no half-power frequency within the grid")
    j = int(below[0])
    share = (level_db[j - 1] - HALF_POWER_DB) / (level_db[j - 1] - level_db[j])
    corner = math.exp(math.log(grid[j - 1]) + share * math.log(grid[j] / grid[j - 1]))
    peaking = max(0.0, float(level_db[:j].max()))
    return LoopFit(corner, peaking, proportional, integral, delay, misfit)

def error_response(record, proportional, integral, delay_cycles):
    """A record through 1 / (1 + L) of the sampled PI loop of pi_loop_response, from rest:
    the part of a disturbance at the oscillator's phase that stays in its output."""
    record = _record(record, "record")
    _count(delay_cycles, "delay_cycles", 1)
    output = np.zeros(record.size)
    for k in range(record.size):
        value = record[k]
        if k >= 1:
            value += 2 * output[k - 1] - 2 * record[k - 1]
        if k >= 2:
            value += record[k - 2] - output[k - 2]
        if k >= delay_cycles:
            value -= (proportional + integral) * output[k - delay_cycles]
        if k >= delay_cycles + 1:
            value += proportional * output[k - delay_cycles - 1]
        output[k] = value
    return output


# Step correction

MIN_CORRECTION_CYCLES = 3


def first_response_line(codes, first_line, sign):
    """First trace line from first_line on whose code has moved in the direction of sign from
    the code on the line before first_line. The sigma-delta toggles the code in lock, so only a
    move the step's way counts."""
    codes = _record(codes, "codes")
    first_line = _count(first_line, "first_line", 1)
    if sign not in (-1, 1):
        raise ValueError(f"sign must be -1 or 1, got {sign!r}")
    if first_line >= codes.size:
        raise ValueError(f"first_line {first_line} is past the last of {codes.size} trace lines")
    moved = np.flatnonzero(sign * (codes[first_line:] - codes[first_line - 1]) > 0)
    if moved.size == 0:
        raise ValueError(f"the code never moves the step's way after line {first_line}")
    return first_line + int(moved[0])


def correction_difference_pct(error_reference, error_compared, step, first, stop):
    """Difference of two loops' corrections of the same phase step, in percent of the reference's.

    The correction at an edge is the step less the phase error left there, taken from the edge
    where the loop first acts (first) up to stop. The error itself is mostly the step until the
    loop has caught up, and a gain error of two hides in it, so only the correction is compared."""
    error_reference = _record(error_reference, "reference error")
    error_compared = _record(error_compared, "compared error")
    step = measure._finite(step, "step")
    if step == 0:
        raise ValueError("the step is zero")
    first = _count(first, "first", 0)
    stop = _count(stop, "stop", first + MIN_CORRECTION_CYCLES)
    for name, record in (("reference error", error_reference), ("compared error", error_compared)):
        if record.size < stop:
            raise ValueError(f"{name} has {record.size} edges, the comparison needs {stop}")
    correction_reference = step - error_reference[first:stop]
    correction_compared = step - error_compared[first:stop]
    scale = np.linalg.norm(correction_reference)
    if scale == 0:
        raise ValueError("the reference loop makes no correction in the window")
    return float(100 * np.linalg.norm(correction_compared - correction_reference) / scale)


# Detector reads

PHASE_LSB_WRAP = 256


def phase_read_misses(decoded_lsb, ideal_lsb, wrap=PHASE_LSB_WRAP):
    """Difference of each detector read (0 to wrap - 1 LSB) from the ideal phase (LSB, unwrapped),
    after the constant offset between them, which is the circular median of the differences.
    A read that truncates the ideal phase misses by -0.5 to 0.5 LSB."""
    decoded = _record(decoded_lsb, "decoded phase", minimum=8)
    ideal = _record(ideal_lsb, "ideal phase", minimum=8)
    if decoded.size != ideal.size:
        raise ValueError(f"{decoded.size} reads against {ideal.size} ideal phases")
    if np.any(decoded < 0) or np.any(decoded >= wrap) or np.any(decoded != np.round(decoded)):
        raise ValueError(f"a decoded phase is not a whole LSB from 0 to {wrap - 1}")
    difference = np.mod(decoded - ideal, wrap)
    centre = np.bincount(np.floor(difference).astype(int) % wrap, minlength=wrap).argmax()
    around = np.mod(difference - centre + wrap / 2, wrap) - wrap / 2
    return around - np.median(around)


def phase_read_errors(decoded_lsb, ideal_lsb, limit_lsb=1.0, wrap=PHASE_LSB_WRAP):
    """Detector reads that differ from the ideal phase by more than limit_lsb."""
    return int(np.count_nonzero(np.abs(phase_read_misses(decoded_lsb, ideal_lsb, wrap)) > limit_lsb))


# Clock phase

def dco_phase_at(edge_times_s, sample_times_s, f_nominal_hz):
    """Excess phase of a clock, in its own cycles, at each sample time.

    The edge count is interpolated linearly between rising edges and the
    nominal ramp f_nominal * (t - first edge) is taken off, so the phase is 0
    at the first edge and a late edge reads negative.
    """
    edges = _increasing(edge_times_s, "edge_times_s", minimum=2)
    samples = _increasing(sample_times_s, "sample_times_s")
    f_nominal_hz = _positive(f_nominal_hz, "f_nominal_hz")
    if samples[0] < edges[0] or samples[-1] > edges[-1]:
        raise ValueError(
            f"sample times {samples[0]:.9g} s to {samples[-1]:.9g} s are outside the edges "
            f"{edges[0]:.9g} s to {edges[-1]:.9g} s")
    count = np.interp(samples, edges, np.arange(edges.size, dtype=float))
    return count - f_nominal_hz * (samples - edges[0])


# Relock

def relock_cycles(errors_lsb, start_index, limit_lsb=1.0, hold=16):
    """Reference cycles from start_index (the wake) to the first cycle of the
    first run of `hold` cycles with |error| <= limit_lsb.

    Raises ValueError when no such hold starts at or after start_index, so a
    failed relock cannot be read as a count.
    """
    errors = np.abs(_record(errors_lsb, "errors_lsb"))
    start_index = _count(start_index, "start_index", 0)
    if start_index >= errors.size:
        raise ValueError(f"start_index {start_index} is past the last of {errors.size} cycles")
    hold = _count(hold, "hold", 1)
    limit_lsb = measure._finite(limit_lsb, "limit_lsb")
    if limit_lsb < 0:
        raise ValueError(f"limit_lsb must not be negative, got {limit_lsb:.6g}")

    run = 0
    for index in range(start_index, errors.size):
        run = run + 1 if errors[index] <= limit_lsb else 0
        if run == hold:
            return index - hold + 1 - start_index
    raise ValueError(
        f"no hold of {hold} cycles within {limit_lsb:g} LSB from cycle {start_index} "
        f"to the end of the record (cycle {errors.size - 1})")


# Edge timing

def time_interval_error(edge_times_s, period_s=None):
    """Time interval error of each edge against an ideal clock, positive for a late edge.

    The ideal clock's offset is fitted by least squares, and its period too
    unless period_s is given.
    """
    edges = _increasing(edge_times_s, "edge_times_s", minimum=MIN_EDGES)
    index = np.arange(edges.size, dtype=float)
    index -= index.mean()
    # Edges relative to the first keep picosecond detail on a long record
    relative = edges - edges[0]
    if period_s is None:
        period_s = float(index @ relative / (index @ index))
    else:
        period_s = _positive(period_s, "period_s")
    error = relative - period_s * index
    return error - error.mean()


def peak_to_peak_jitter(edge_times_s, period_s=None):
    """Largest less smallest time interval error, in seconds."""
    error = time_interval_error(edge_times_s, period_s)
    return float(error.max() - error.min())


# Limit margin

def nearest_limit(values, low=None, high=None):
    """(label, value) closest to a limit, from a mapping or (label, value) pairs.

    The margin is value - low or high - value, the smaller where both limits
    are given, so a value outside a limit has a negative margin and is picked
    first. On a tie the first label wins.
    """
    if low is None and high is None:
        raise ValueError("nearest_limit needs a low or a high limit")
    if low is not None:
        low = measure._finite(low, "low")
    if high is not None:
        high = measure._finite(high, "high")
    if low is not None and high is not None and low > high:
        raise ValueError(f"low limit {low:.6g} is above high limit {high:.6g}")

    checked = measure.labelled_values(values, "no values to check against the limits")
    for label, value in checked:
        if not math.isfinite(value):
            raise ValueError(f"value for {label!r} is infinite")

    margins = []
    for position, (_, value) in enumerate(checked):
        bounds = []
        if low is not None:
            bounds.append(value - low)
        if high is not None:
            bounds.append(high - value)
        margins.append((position, min(bounds)))
    position, _ = measure.worst(margins, "min")
    return checked[position]
