"""Fit of the behavioural oscillator (model/dco.va) to transistor measurements."""

import math

import numpy as np

from atarin import measure

COARSE_BITS = 4
FINE_BITS = 5
THERM_BITS = 15

# Triode knee of the header in model/dco.va (vknee), not a subcircuit parameter
HEADER_KNEE = 0.03

# Defaults of model/atarin_model.inc, used where the points cannot tell
DEFAULTS = {
    "vnom": 0.5,
    "g_head": 0.5e-3,
    "g_switch": 2e-3,
    "g_leak": 0.0,
    "c_dec": 2e-12,
}

DITHER_BITS = 6
TEMPCO_LIMIT = 0.01

PARAMETER_ORDER = (
    ["period0"]
    + [f"dtc{i}" for i in range(COARSE_BITS)]
    + [f"dtf{i}" for i in range(FINE_BITS)]
    + [f"dtt{i}" for i in range(THERM_BITS)]
    + ["tempco", "supplyco", "vddco", "vdd0", "tnom", "vnom", "i_head", "g_head", "headroom",
       "c_dec", "g_switch", "g_leak", "vlogic"]
)
DITHER_ORDER = ["dither_base"] + [f"dither_bit{bit}" for bit in range(DITHER_BITS)]
INSTANCE_ORDER = PARAMETER_ORDER + DITHER_ORDER + ["ref_delay"]

REQUIRED_KEYS = ("coarse", "fine", "therm", "vdd", "temp", "f_hz")
CODE_LIMITS = {"coarse": 15, "fine": 31, "therm": 15}


class FitError(ValueError):
    """Raised when the points cannot give a fit."""


def _number(point, index, key):
    value = point[key]
    if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)):
        raise FitError(f"point {index}: {key} must be a number, got {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise FitError(f"point {index}: {key} is not finite ({value})")
    return value


def _check_points(points):
    if points is None or isinstance(points, (str, bytes, dict)):
        raise FitError("points must be a list of dicts")
    try:
        points = list(points)
    except TypeError:
        raise FitError("points must be a list of dicts") from None
    if not points:
        raise FitError("no points to fit")

    clean = []
    for index, point in enumerate(points):
        if not isinstance(point, dict):
            raise FitError(f"point {index} is not a dict: {point!r}")
        missing = [key for key in REQUIRED_KEYS if key not in point]
        if missing:
            raise FitError(f"point {index} lacks {', '.join(missing)}")
        row = {}
        for key, limit in CODE_LIMITS.items():
            value = point[key]
            if isinstance(value, bool) or not isinstance(value, (int, np.integer)):
                raise FitError(f"point {index}: {key} code must be an integer, got {value!r}")
            if not 0 <= value <= limit:
                raise FitError(f"point {index}: {key} code {value} outside 0..{limit}")
            row[key] = int(value)
        row["vdd"] = _number(point, index, "vdd")
        row["temp"] = _number(point, index, "temp")
        row["f_hz"] = _number(point, index, "f_hz")
        if row["vdd"] <= 0:
            raise FitError(f"point {index}: vdd must be positive ({row['vdd']})")
        if row["f_hz"] <= 0:
            raise FitError(f"point {index}: f_hz must be positive ({row['f_hz']})")
        for key in ("i_ring", "v_ring"):
            if point.get(key) is not None:
                row[key] = _number(point, index, key)
                if row[key] <= 0:
                    raise FitError(f"point {index}: {key} must be positive ({row[key]})")
        if "v_ring" in row and row["v_ring"] >= row["vdd"]:
            raise FitError(f"point {index}: v_ring {row['v_ring']} is not below vdd {row['vdd']}")
        if point.get("weight") is not None:
            row["weight"] = _number(point, index, "weight")
            if row["weight"] <= 0:
                raise FitError(f"point {index}: weight must be positive ({row['weight']})")
        unknown = set(point) - set(REQUIRED_KEYS) - {"i_ring", "v_ring", "weight"}
        if unknown:
            raise FitError(f"point {index}: unknown keys {', '.join(sorted(unknown))}")
        clean.append(row)
    return clean


def _condition(row):
    return (round(row["vdd"], 4), round(row["temp"], 2))


def _bits(row):
    coarse = [(row["coarse"] >> i) & 1 for i in range(COARSE_BITS)]
    fine = [(row["fine"] >> i) & 1 for i in range(FINE_BITS)]
    therm = [1 if row["therm"] > k else 0 for k in range(THERM_BITS)]
    return coarse, fine, therm


def code_period(params, coarse, fine, therm):
    """Period of a code at nominal supply and temperature, as in dco.va."""
    period = params["period0"]
    for i in range(COARSE_BITS):
        period += ((coarse >> i) & 1) * params[f"dtc{i}"]
    for i in range(FINE_BITS):
        period += ((fine >> i) & 1) * params[f"dtf{i}"]
    for k in range(THERM_BITS):
        period += (1 if therm > k else 0) * params[f"dtt{k}"]
    return period


def _speed(params, temp, vring, vdd):
    return (1 + params["tempco"] * (temp - params["tnom"]) + params["supplyco"] * (vring - params["vnom"])
            + params.get("vddco", 0.0) * (vdd - params.get("vdd0", vdd)))


def _knee(vds, headroom):
    return math.tanh(vds / HEADER_KNEE) / math.tanh(headroom / HEADER_KNEE)


def _header_current(params, vds):
    return (params["i_head"] + params["g_head"] * (vds - params["headroom"])) * _knee(vds, params["headroom"])


def ring_supply(params, vdd, temp):
    """Ring supply where the header current meets the ring's load, and that current."""

    def excess(vring):
        load = vring * (params["g_switch"] * _speed(params, temp, vring, vdd) + params["g_leak"])
        return _header_current(params, vdd - vring) - load

    low, high = 0.0, vdd
    if excess(low) <= 0:
        return 0.0, 0.0
    for _ in range(80):
        middle = 0.5 * (low + high)
        if excess(middle) > 0:
            low = middle
        else:
            high = middle
    vring = 0.5 * (low + high)
    return vring, _header_current(params, vdd - vring)


def model_frequency(params, coarse, fine, therm, vdd, temp):
    """Steady frequency of the model for a code and condition: (f_hz, v_ring, i_ring)."""
    vring, current = ring_supply(params, vdd, temp)
    speed = max(_speed(params, temp, vring, vdd), 0.0)
    return speed / code_period(params, coarse, fine, therm), vring, current


def supply_transfer(params, coarse, fine, therm, vdd, temp, tone_hz, step_v=1e-4):
    """Small-signal frequency change per volt of VDD at a tone, as a phasor against the tone
    on VDD, of the model's ring supply node linearized at its operating point: the header
    feeds c_dec and the ring's load, and the speed follows the ring supply and VDD."""
    vring, _ = ring_supply(params, vdd, temp)
    f_hz = model_frequency(params, coarse, fine, therm, vdd, temp)[0]
    speed = _speed(params, temp, vring, vdd)
    if speed <= 0 or vring <= 0:
        raise FitError(f"the model's ring does not run at {vdd} V and {temp} C")

    def load(v_ring, v_dd):
        return v_ring * (params["g_switch"] * _speed(params, temp, v_ring, v_dd) + params["g_leak"])

    def slope(function, value):
        return (function(value + step_v) - function(value - step_v)) / (2 * step_v)

    g_header = -slope(lambda v: _header_current(params, vdd - v), vring)
    g_load = slope(lambda v: load(v, vdd), vring)
    g_vdd = slope(lambda v: _header_current(params, v - vring) - load(vring, v), vdd)
    follow = g_vdd / (g_header + g_load + 2j * math.pi * tone_hz * params["c_dec"])
    return f_hz / speed * (params["supplyco"] * follow + params.get("vddco", 0.0))


def _fit_codes(rows):
    """Least squares on the period at one condition. Returns the increments."""
    design, therm_columns = [], []
    for row in rows:
        coarse, fine, therm = _bits(row)
        design.append([1.0] + coarse + fine)
        therm_columns.append(therm)
    design = np.array(design)
    therm_columns = np.array(therm_columns, dtype=float)
    period = np.array([1.0 / row["f_hz"] for row in rows])
    weight = np.sqrt(np.array([row.get("weight", 1.0) for row in rows], dtype=float))

    stuck = [name for name, column in zip(
        [f"coarse bit {i}" for i in range(COARSE_BITS)] + [f"fine bit {i}" for i in range(FINE_BITS)],
        design[:, 1:].T) if np.ptp(column) == 0]
    if stuck:
        raise FitError(f"{', '.join(stuck)} never switch in the points at the reference condition")
    if np.ptp(therm_columns.sum(axis=1)) == 0:
        raise FitError("the thermometer code never changes in the points at the reference condition")

    # Each thermometer cell gets its own increment when the codes reach it
    # from both sides; otherwise every cell takes the mean step.
    full = np.hstack([design, therm_columns])
    if np.linalg.matrix_rank(full) == full.shape[1]:
        solution = np.linalg.lstsq(full * weight[:, None], period * weight, rcond=None)[0]
        therm_steps = solution[design.shape[1]:]
    else:
        uniform = np.hstack([design, therm_columns.sum(axis=1, keepdims=True)])
        if np.linalg.matrix_rank(uniform) < uniform.shape[1]:
            raise FitError(
                f"the codes do not separate the bits ({len(rows)} points at the reference "
                f"condition, {uniform.shape[1]} unknowns)")
        solution = np.linalg.lstsq(uniform * weight[:, None], period * weight, rcond=None)[0]
        therm_steps = np.full(THERM_BITS, solution[-1])

    result = {"period0": float(solution[0])}
    for i in range(COARSE_BITS):
        result[f"dtc{i}"] = float(solution[1 + i])
    for i in range(FINE_BITS):
        result[f"dtf{i}"] = float(solution[1 + COARSE_BITS + i])
    for k in range(THERM_BITS):
        result[f"dtt{k}"] = float(therm_steps[k])
    return result


def fit_oscillator(points, defaults=None, supply=None):
    """Fit the atarin_model parameters to measured points.

    The reference condition is the (vdd, temp) pair with the most points.
    Its points give the period increments. Points at other conditions give
    the temperature and supply coefficients, which stay zero without them.
    i_ring and v_ring give the header and the ring's load, and defaults
    (a dict, for example {"g_head": 0.4e-3}) stands in for what is not measured.

    supply, from supply steps at one code, is {"points": [point at each supply],
    "tau_s": settling time constant of the ring supply}. It sets the supply
    coefficient, the header's output conductance and the decoupling from how
    the ring supply follows vdd, and the other points then give only the
    temperature coefficient.
    """
    rows = _check_points(points)
    known = dict(DEFAULTS)
    if defaults:
        unknown = set(defaults) - set(DEFAULTS)
        if unknown:
            raise FitError(f"unknown defaults {', '.join(sorted(unknown))}")
        known.update(defaults)

    groups = {}
    for row in rows:
        groups.setdefault(_condition(row), []).append(row)
    reference = max(groups, key=lambda key: len(groups[key]))
    nominal = groups[reference]
    vdd_nom, temp_nom = nominal[0]["vdd"], nominal[0]["temp"]

    params = _fit_codes(nominal)
    for row in rows:
        if code_period(params, row["coarse"], row["fine"], row["therm"]) <= 0:
            raise FitError(f"fitted period is not positive for code {row['coarse']}/{row['fine']}/{row['therm']}")

    # Ring load and header from the measured ring supply
    measured = [row for row in nominal if "i_ring" in row and "v_ring" in row]
    if measured:
        vnom = float(np.mean([row["v_ring"] for row in measured]))
        g_switch = float(np.mean([row["i_ring"] / row["v_ring"] for row in measured])) - known["g_leak"]
    else:
        vnom, g_switch = known["vnom"], known["g_switch"]
    if not 0 < vnom < vdd_nom:
        raise FitError(f"ring supply {vnom} V is not between 0 and vdd {vdd_nom} V")
    if g_switch <= 0:
        raise FitError("ring load conductance is not positive")
    headroom = vdd_nom - vnom

    g_head = known["g_head"]
    at_temp = [row for row in rows
               if "i_ring" in row and "v_ring" in row and round(row["temp"], 2) == reference[1]]
    # Only a code measured at more than one supply separates the header from the bank load
    by_code = {}
    for row in at_temp:
        by_code.setdefault((row["coarse"], row["fine"], row["therm"]), []).append(row)
    slopes = []
    for same_code in by_code.values():
        headrooms = np.array([row["vdd"] - row["v_ring"] for row in same_code])
        if len(same_code) > 1 and np.ptp(headrooms) > 1e-3:
            currents = np.array([row["i_ring"] / _knee(row["vdd"] - row["v_ring"], headroom)
                                 for row in same_code])
            slopes.append(float(np.polyfit(headrooms, currents, 1)[0]))
    if slopes:
        g_head = float(np.mean(slopes))
        if g_head < 0:
            raise FitError(f"header output conductance came out negative ({g_head} S)")

    params.update({
        "tempco": 0.0, "supplyco": 0.0, "vddco": 0.0, "vdd0": vdd_nom, "tnom": temp_nom, "vnom": vnom,
        "g_head": g_head, "headroom": headroom, "g_switch": g_switch,
        "g_leak": known["g_leak"], "vlogic": vdd_nom, "c_dec": known["c_dec"],
    })
    # The header sets vnom exactly at the reference condition
    params["i_head"] = vnom * (g_switch + known["g_leak"])

    others = [row for row in rows if _condition(row) != reference]
    if supply is not None:
        params.update(_fit_supply(params, supply, vdd_nom, temp_nom))
        params["i_head"] = vnom * (g_switch + known["g_leak"])
        if any(round(row["vdd"], 4) != reference[0] for row in others):
            raise FitError("with supply steps given, other points must be at the reference supply")
        if others:
            # against the model's own ring supply, which moves with the ring's speed
            ratio = np.array([row["f_hz"] * code_period(params, row["coarse"], row["fine"], row["therm"]) - 1
                              for row in others])
            delta_temp = np.array([row["temp"] - temp_nom for row in others])
            # The ring supply moves with the coefficient, so solve tempco = estimate(tempco) by
            # bisection; a plain iteration of it diverged at ff.
            def excess(tempco):
                params["tempco"] = tempco
                vrings = np.array([ring_supply(params, row["vdd"], row["temp"])[0] for row in others])
                target = ratio - params["supplyco"] * (vrings - vnom)
                return float(delta_temp @ target / (delta_temp @ delta_temp)) - tempco

            low, high = -TEMPCO_LIMIT, TEMPCO_LIMIT
            if excess(low) * excess(high) > 0:
                raise FitError(f"temperature coefficient is not within {TEMPCO_LIMIT:g} 1/K")
            for _ in range(60):
                middle = 0.5 * (low + high)
                if excess(low) * excess(middle) <= 0:
                    high = middle
                else:
                    low = middle
            params["tempco"] = 0.5 * (low + high)
        return {key: params[key] for key in PARAMETER_ORDER}

    # Temperature and supply coefficients against the model's own ring supply
    if others:
        ratio = np.array([row["f_hz"] * code_period(params, row["coarse"], row["fine"], row["therm"]) - 1
                          for row in rows])
        delta_temp = np.array([row["temp"] - temp_nom for row in rows])
        use_temp = np.ptp(delta_temp) > 0
        use_supply = len({round(row["vdd"], 4) for row in rows}) > 1
        for _ in range(50):
            vrings = np.array([ring_supply(params, row["vdd"], row["temp"])[0] for row in rows])
            columns = []
            if use_temp:
                columns.append(delta_temp)
            if use_supply:
                columns.append(vrings - vnom)
            solution = np.linalg.lstsq(np.array(columns).T, ratio, rcond=None)[0]
            previous = (params["tempco"], params["supplyco"])
            index = 0
            if use_temp:
                params["tempco"] = float(solution[index])
                index += 1
            if use_supply:
                params["supplyco"] = float(solution[index])
            if max(abs(previous[0] - params["tempco"]), abs(previous[1] - params["supplyco"])) < 1e-12:
                break
        else:
            raise FitError("temperature and supply coefficients did not settle")

    return {key: params[key] for key in PARAMETER_ORDER}


def _fit_supply(params, supply, vdd_nom, temp_nom):
    """Supply coefficient, header conductance and decoupling from supply steps at one code.

    Linearized at the reference, the ring supply follows vdd by s = g_head/(g_head + g_load)
    and settles with tau = c_dec/(g_head + g_load), where g_load is the slope of the model's
    ring current, vring*g_switch*speed. The knee term of the header is flat at the headroom."""
    if not isinstance(supply, dict) or set(supply) != {"points", "tau_s"}:
        raise FitError("supply must be a dict with points and tau_s")
    rows = _check_points(supply["points"])
    if len(rows) < 2:
        raise FitError("supply steps need at least two points")
    if len({(row["coarse"], row["fine"], row["therm"]) for row in rows}) != 1:
        raise FitError("supply step points must share one code")
    if any(round(row["temp"], 2) != round(temp_nom, 2) for row in rows):
        raise FitError("supply step points must be at the reference temperature")
    if any("v_ring" not in row for row in rows):
        raise FitError("supply step points need v_ring")
    tau = supply["tau_s"]
    if isinstance(tau, bool) or not isinstance(tau, (int, float, np.floating)) or not math.isfinite(tau) \
            or tau <= 0:
        raise FitError(f"supply settling time must be a positive number, got {tau!r}")
    vdd = np.array([row["vdd"] for row in rows])
    if np.ptp(vdd) < 1e-4:
        raise FitError("supply step points do not differ in supply")
    vring = np.array([row["v_ring"] for row in rows])
    f_hz = np.array([row["f_hz"] for row in rows])

    follow = float(np.polyfit(vdd, vring, 1)[0])
    if not 0 < follow < 1:
        raise FitError(f"ring supply follows vdd by {follow:.3f}, outside 0 to 1")
    if np.ptp(vring) <= 0:
        raise FitError("ring supply does not move with the supply steps")
    f_at_vnom = float(np.polyval(np.polyfit(vring, f_hz, 1), params["vnom"]))
    supplyco = float(np.polyfit(vring - params["vnom"], f_hz / f_at_vnom - 1, 1)[0])
    vddco = 0.0
    if supplyco < 0:
        # A ring never slows as its own supply rises, so a falling frequency comes from VDD
        # directly. Carried through vring it would make the ring's load fall with vring and
        # give the supply node a second operating point.
        f_at_nom = float(np.polyval(np.polyfit(vdd, f_hz, 1), vdd_nom))
        vddco = float(np.polyfit(vdd - vdd_nom, f_hz / f_at_nom - 1, 1)[0])
        supplyco = 0.0
    g_load = params["g_switch"] * (1 + params["vnom"] * supplyco) + params["g_leak"]
    g_head = g_load * follow / (1 - follow)
    return {"supplyco": supplyco, "vddco": vddco, "g_head": g_head, "c_dec": tau * (g_head + g_load)}


def settling_time(time, value, edges, t_step, t_end):
    """Time constant of a first-order settling after a step at t_step, from averages over whole
    ring cycles (edges), so the ring's own ripple drops out. The final value is fitted too."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    edges = np.asarray(edges, dtype=float)
    edges = edges[(edges >= t_step) & (edges <= t_end)]
    if edges.size < 5:
        raise FitError(f"only {edges.size} ring edges in the settling window")
    means, starts, stops = [], edges[:-1], edges[1:]
    for start, stop in zip(starts, stops):
        inside = (time > start) & (time < stop)
        grid = np.concatenate([[start], time[inside], [stop]])
        means.append(np.trapezoid(np.interp(grid, time, value), grid) / (stop - start))
    means = np.array(means)

    best = None
    for tau in np.geomspace(1e-13, 2 * (t_end - t_step), 400):
        shape = tau * (np.exp(-(starts - t_step) / tau) - np.exp(-(stops - t_step) / tau)) / (stops - starts)
        design = np.column_stack([np.ones_like(shape), shape])
        solution, *_ = np.linalg.lstsq(design, means, rcond=None)
        residual = float(np.sum((design @ solution - means) ** 2))
        if best is None or residual < best[0]:
            best = (residual, tau)
    return float(best[1])


def dither_params(code_delays_s):
    """Code-0 delay and per-bit increments of the dither delay, by least squares over the
    measured codes ({code: seconds}); every bit must be set alone or with others somewhere."""
    if not isinstance(code_delays_s, dict) or not code_delays_s:
        raise FitError("dither delays must be a mapping of code to seconds")
    codes, delays = [], []
    for code, delay in code_delays_s.items():
        if isinstance(code, bool) or int(code) != code or not 0 <= code < 1 << DITHER_BITS:
            raise FitError(f"dither code {code!r} is not a {DITHER_BITS}-bit code")
        delay = float(delay)
        if not math.isfinite(delay) or delay <= 0:
            raise FitError(f"dither delay of code {code} must be finite and positive, got {delay}")
        codes.append(int(code))
        delays.append(delay)
    design = np.array([[1.0] + [(code >> bit) & 1 for bit in range(DITHER_BITS)] for code in codes])
    if np.linalg.matrix_rank(design) < design.shape[1]:
        raise FitError(f"the dither codes {sorted(set(codes))} do not separate the {DITHER_BITS} bits")
    solution = np.linalg.lstsq(design, np.array(delays), rcond=None)[0]
    if (solution[1:] <= 0).any():
        raise FitError(f"a dither bit adds no delay: {solution[1:].tolist()}")
    return dict(zip(DITHER_ORDER, (float(value) for value in solution)))


def single_pole(time, values, tau):
    """Response of a single pole of time constant tau to a piecewise-linear input, at rest on
    the first sample."""
    response = np.empty(len(values))
    response[0] = values[0]
    for n in range(1, len(values)):
        step = time[n] - time[n - 1]
        slope_tau = (values[n] - values[n - 1]) / step * tau
        response[n] = values[n] - slope_tau + (response[n - 1] - values[n - 1] + slope_tau) * math.exp(-step / tau)
    return response


def edge_delay(time, v_in, v_out, level):
    """Delay parameter of the model's edge buffer (atarin_edge in dco.va) that gives the measured
    delay from v_in to v_out at level on the rising edges of the record, the median over the edges.

    The model slices a single-pole copy of its input, and its parameter is the delay of a step
    (ln 2 times the pole's time constant). A real input edge has a slope, so the pole is solved
    on the recorded input waveform rather than taken from the delay itself."""
    time = np.asarray(time, dtype=float)
    v_in = np.asarray(v_in, dtype=float)
    v_out = np.asarray(v_out, dtype=float)
    if time.ndim != 1 or time.size < 4 or v_in.shape != time.shape or v_out.shape != time.shape:
        raise FitError("edge delay needs time, input and output records of one length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(v_in)) and np.all(np.isfinite(v_out))):
        raise FitError("edge delay records hold a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise FitError("edge delay time is not increasing")

    edges_in = measure.crossings(time, v_in, level)
    edges_out = measure.crossings(time, v_out, level)
    falls_in = measure.crossings(time, v_in, level, rising=False)
    pairs = []
    for edge in edges_in:
        later = edges_out[edges_out > edge]
        falls = falls_in[falls_in > edge]
        if later.size and (falls.size == 0 or later[0] < falls[0]):
            pairs.append((edge, later[0] - edge))
    if not pairs:
        raise FitError("no rising input edge is followed by an output edge while the input is high")
    delays = np.array([delay for _, delay in pairs])
    target = float(np.median(delays))

    # The filter starts at rest halfway through the low phase before each edge
    windows = []
    for edge, delay in pairs:
        before = falls_in[falls_in < edge]
        start = 0.5 * (before[-1] + edge) if before.size else time[0]
        inside = (time >= start) & (time <= edge + 8 * delay)
        windows.append((edge, time[inside], v_in[inside]))

    def model_delay(tau):
        found = []
        for edge, t, x in windows:
            y = single_pole(t, x, tau)
            crossing = np.flatnonzero((y[:-1] < level) & (y[1:] >= level))
            crossing = crossing[t[crossing + 1] > edge]
            if crossing.size == 0:
                return math.inf
            k = crossing[0]
            found.append(t[k] + (level - y[k]) / (y[k + 1] - y[k]) * (t[k + 1] - t[k]) - edge)
        return float(np.median(found))

    low, high = target * 1e-3, target * 2
    if model_delay(low) > target:
        raise FitError(f"the input edge alone is slower than the measured delay of {target:.4g} s")
    if model_delay(high) < target:
        raise FitError(f"no pole gives the measured delay of {target:.4g} s")
    for _ in range(50):
        middle = 0.5 * (low + high)
        if model_delay(middle) < target:
            low = middle
        else:
            high = middle
    return math.log(2) * 0.5 * (low + high)


def dither_step_s(params):
    """Mean delay of one code step, the slope the logic's step estimate starts from."""
    weights = np.array([1 << bit for bit in range(DITHER_BITS)], dtype=float)
    increments = np.array([params[f"dither_bit{bit}"] for bit in range(DITHER_BITS)])
    return float(increments.sum() / weights.sum())


def instance_params(fit, width=100):
    """Format a fit as key=value pairs for the atarin_model instance line."""
    if not isinstance(fit, dict):
        raise FitError("fit must be a dict from fit_oscillator")
    unknown = set(fit) - set(INSTANCE_ORDER)
    if unknown:
        raise FitError(f"not atarin_model parameters: {', '.join(sorted(unknown))}")
    words = []
    for key in INSTANCE_ORDER:
        if key not in fit:
            continue
        value = fit[key]
        if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)) \
                or not math.isfinite(value):
            raise FitError(f"{key} is not a finite number ({value!r})")
        words.append(f"{key}={float(value):.9g}")
    if not width:
        return " ".join(words)
    lines, line = [], ""
    for word in words:
        if line and len(line) + 1 + len(word) > width:
            lines.append(line)
            line = "+"
        line = f"{line} {word}" if line else word
    lines.append(line)
    return "\n".join(lines)
