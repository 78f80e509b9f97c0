"""Model bench: macro measured on transistors at the corner, oscillator fit, behavioural loop with the logic."""

import json
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from atarin import fit, logicio, macro, measure, response  # noqa: E402
from atarin.macro import CPU_SECONDS, SimulationError  # noqa: E402
from atarin import budget  # noqa: E402

from atarin.macro import (  # noqa: E402
    FCW_HIGH, FCW_LOW, TEMP_STEP, in_parallel, lock_code, measure_oscillator, pwl)

# Behavioural loop

LOOP_LEVELS = ("model/atarin_model.inc", "model/logic.inc")
FIRST_EDGE_NS = logicio.FIRST_EDGE_NS
REFERENCE_PERIOD_NS = 1e9 / macro.FREF
LOOP_MAX_STEP_PS = 5
JITTER_STEPS_PER_CYCLE = 200
PHASE_GRID_PS = 10
NOISE_PS_PER_CYCLE = 0.3
NOISE_SEED = 20260
NOISE_OFFSET_NS = 1.3
TONE_SEED = 7
HOLD = 16
NICE = 10

# Phase modulation of the reference: tones on multiples of the window's resolution, each a
# quarter of a TDC step
WINDOW_CYCLES = 384
LEAD_CYCLES = 64
RAMP_CYCLES = 16
TONE_BINS = (2, 4, 7, 11, 17, 26, 40)
TONE_LSB = 0.25

# Ripple and supply step
RIPPLE_PP_V = 5e-3
RIPPLE_HZ = 20e6
RIPPLE_WINDOW_CYCLES = 64
SUPPLY_STEP = 0.03
SUPPLY_RAMP_NS = 0.1


def edge_ns(cycle):
    """Time of reference edge `cycle` (edge 0 is the first rise)."""
    return FIRST_EDGE_NS + cycle * REFERENCE_PERIOD_NS


def after_edge_ns(cycle):
    """A register write just after a reference edge."""
    return edge_ns(cycle) + 0.5


def trace_line(cycle):
    """Trace line that holds the reading of reference edge `cycle`."""
    return cycle - 1


class Window:
    """Reference phase modulation over a window of reference cycles, after a lead-in."""

    def __init__(self, name, start, fcw, cycles=WINDOW_CYCLES):
        self.name, self.start, self.fcw, self.cycles = name, start, fcw, cycles
        rng = np.random.default_rng(TONE_SEED)
        self.tones_hz = np.array(TONE_BINS) * macro.FREF / cycles
        self.phases = rng.uniform(0, 2 * np.pi, len(TONE_BINS))
        self.amplitude_s = TONE_LSB / (8 * fcw * macro.FREF)

    @property
    def lead_start(self):
        return self.start - LEAD_CYCLES

    def delay_s(self, cycle):
        """Lateness of reference edge `cycle` in seconds."""
        if cycle < self.lead_start or cycle >= self.start + self.cycles:
            return 0.0
        envelope = min(1.0, (cycle - self.lead_start) / RAMP_CYCLES)
        t = (cycle - self.start) / macro.FREF
        return envelope * self.amplitude_s * float(np.sin(2 * np.pi * self.tones_hz * t + self.phases).sum())


class Stimulus:
    def __init__(self, cycles, fcw_at, windows=(), events=(), supply=None, ripple_start=None,
                 tshift=None, noise=True):
        self.cycles, self.fcw_at, self.windows = cycles, fcw_at, list(windows)
        self.events, self.supply, self.ripple_start = list(events), supply, ripple_start
        self.tshift, self.noise = tshift, noise

    def delay_s(self, cycle):
        return sum(window.delay_s(cycle) for window in self.windows)


def reference_source(stimulus, vdd, edge_s=20e-12):
    period = 1 / macro.FREF
    points = [(0.0, 0.0)]
    for k in range(stimulus.cycles + 1):
        start = edge_ns(k) * 1e-9 + stimulus.delay_s(k)
        points += [(start, 0.0), (start + edge_s, vdd), (start + period / 2, vdd), (start + period / 2 + edge_s, 0.0)]
    return f"Vref refsrc 0 {pwl(points)}"


def noise_source(stimulus):
    """Fractional frequency noise, one seeded sample a reference cycle. A white frequency
    sample held over a reference period gives sigma_c of jitter a DCO cycle when its rms is
    sigma_c / sqrt(T_dco * T_ref). The samples sit between the reference's own corners,
    because corners of two sources at one time stalled d_cosim ("XSPICE time is behind
    vtime")."""
    if not stimulus.noise:
        return "Vfshift fshift 0 0"
    rng = np.random.default_rng(NOISE_SEED)
    points = [(0.0, 0.0)]
    for k in range(stimulus.cycles + 1):
        t_dco = 1 / (stimulus.fcw_at(k) * macro.FREF)
        sigma = NOISE_PS_PER_CYCLE * 1e-12 / math.sqrt(t_dco / macro.FREF)
        points.append(((edge_ns(k) + NOISE_OFFSET_NS) * 1e-9, float(rng.normal(0.0, sigma))))
    return f"Vfshift fshift 0 {pwl(points)}"


def loop_run(corner, tag, oscillator, stimulus, max_step_ps, deck="model_loop.sp"):
    folder = corner.run_dir / tag
    macro.spice_setup(folder, corner, LOOP_LEVELS, driver="model")
    stop_ns = round(edge_ns(stimulus.cycles) + 0.5 * REFERENCE_PERIOD_NS, 3)
    lines = [macro.dut_line("atarin_model", {"fit": oscillator}, extra={"tshift": "tshift", "fshift": "fshift"}),
             macro.logic_line()]
    supply = stimulus.supply or [(0.0, corner.vdd)]
    lines.append(f"Vdd vdd vdd_ripple {pwl(supply) if len(supply) > 1 else f'{supply[0][1]:.6g}'}")
    if stimulus.ripple_start is None:
        lines.append("Vripple vdd_ripple 0 0")
    else:
        lines.append(f"Vripple vdd_ripple 0 SIN(0 {RIPPLE_PP_V / 2:.6g} {RIPPLE_HZ:.6g} {stimulus.ripple_start * 1e-9:.6e})")
    tshift = stimulus.tshift or [(0.0, 0.0)]
    lines.append(f"Vtshift tshift 0 {pwl(tshift) if len(tshift) > 1 else f'{tshift[0][1]:.6g}'}")
    lines.append(noise_source(stimulus))
    lines.append(reference_source(stimulus, corner.vdd))
    lines.append(".save v(clk_out) v(n.xdut.ndco#phase)")
    lines.append(f".tran {PHASE_GRID_PS}p {stop_ns:.3f}n 0 {max_step_ps:.4g}p uic")
    (folder / "run.inc").write_text("\n".join(lines) + "\n")
    logicio.write_script(folder, stimulus.events)
    macro.run_ngspice(folder, deck, stop_s=stop_ns * 1e-9)
    phase = measure.read_wrdata(folder / "phase.txt", ["phase"])
    macro.check_length(phase["time"], stop_ns * 1e-9, folder / "phase.txt")
    trace = logicio.read_trace(folder / "logic_trace.csv")
    if len(trace["cycle"]) < stimulus.cycles - 3:
        raise SimulationError(f"{tag}: the logic traced {len(trace['cycle'])} of {stimulus.cycles} cycles")
    clock = None
    if deck == "model_ripple.sp":
        clock = measure.read_wrdata(folder / "clock.txt", ["clk_out"])
    return trace, phase, clock


# Figures from the runs

# Largest backward step of the model's phase that is taken as solver noise, in cycles
PHASE_NOISE_CYCLES = 0.01


def dco_edges(phase, first_s, last_s):
    """Rising a1 crossings of the model, where its phase passes a whole cycle. Late in a run
    the phase node holds tens of thousands of cycles, and its relative tolerance lets it step
    back by a few 1e-4 cycles, so such steps are flattened; a larger one stops the bench."""
    inside = (phase["time"] >= first_s) & (phase["time"] <= last_s)
    time, cycles = phase["time"][inside], phase["phase"][inside]
    kept = measure.distinct_times(time)
    time, cycles = time[kept], cycles[kept]
    if time.size < 2 or cycles[-1] <= cycles[0] or np.max(-np.diff(cycles)) > PHASE_NOISE_CYCLES:
        raise SimulationError(f"the model's phase does not advance from {first_s * 1e9:.1f} to {last_s * 1e9:.1f} ns")
    cycles = np.maximum.accumulate(cycles)
    whole = np.arange(math.ceil(cycles[0]), math.floor(cycles[-1]) + 1)
    return np.interp(whole, cycles, time)


def window_bandwidth(window, phase):
    """Closed-loop bandwidth from the DCO phase at the reference edges of a window."""
    cycles = np.arange(window.start, window.start + window.cycles)
    delays = np.array([window.delay_s(k) for k in cycles])
    samples = np.array([edge_ns(k) * 1e-9 for k in cycles]) + delays
    f_dco = window.fcw * macro.FREF
    edges = dco_edges(phase, samples[0] - 2e-9, samples[-1] + 2e-9)
    output = response.dco_phase_at(edges, samples, f_dco)
    reference = -f_dco * delays
    try:
        result = response.loop_bandwidth(reference, output, macro.FREF, window.tones_hz, unity_dc=True)
    except ValueError as failure:
        raise SimulationError(f"bandwidth of window {window.name}: {failure}") from None
    return result.bandwidth_hz / 1e6, result.peaking_db


def lock_time_us(trace, first_cycle=0):
    """Time from reset to the first lock flag from edge `first_cycle` on."""
    for line in range(max(trace_line(first_cycle), 0), len(trace["lock"])):
        if trace["lock"][line]:
            return (edge_ns(line + 1) - logicio.RESET_FALL_NS) / 1e3, line + 1
    raise SimulationError("the loop did not lock")


# Error that stands for a cycle where the loop does not track
NOT_TRACKING_LSB = 1e6


def tracking_errors(trace):
    """Phase error in LSB where the loop tracks, and a large one elsewhere."""
    return [abs(error) if state == logicio.STATE_TRACK else NOT_TRACKING_LSB
            for error, state in zip(trace["error_lsb"], trace["state"])]


def relock_after(trace, cycle, name, stop_cycle=None):
    errors = tracking_errors(trace)
    if stop_cycle is not None:
        errors = errors[:trace_line(stop_cycle)]
    try:
        return response.relock_cycles(errors, trace_line(cycle), limit_lsb=1.0, hold=HOLD)
    except ValueError as failure:
        raise SimulationError(f"{name}: {failure}") from None


def check_locked(trace, cycle, name):
    """The logic must hold its lock flag over the HOLD cycles before `cycle`."""
    flags = trace["lock"][trace_line(cycle) - HOLD:trace_line(cycle)]
    if len(flags) < HOLD or not all(flags):
        raise SimulationError(f"{name}: the loop is not locked by reference cycle {cycle}")


# Schedules, in reference cycles

COLD_CYCLES = 560
DITHER_OFF_SETTLE = 64
PARK_CYCLES = 48
DRIFT_START, DRIFT_STOP = 4, 36
RELOCK_SPAN = 150
STEP_SPAN = 150
RIPPLE_SETTLE = 96


def fcw_schedule(changes):
    """FCW in use at a cycle, from (cycle, fcw) changes."""
    def fcw_at(cycle):
        value = changes[0][1]
        for start, fcw in changes:
            if cycle >= start:
                value = fcw
        return value
    return fcw_at


def high_run():
    """Cold start at FCW 16, bandwidth with and without dither, then relock after drift both ways."""
    plan = {}
    events = [(0.3, "fcw", FCW_HIGH)]
    windows = []
    cycle = COLD_CYCLES
    plan["locked16"] = cycle - LEAD_CYCLES
    windows.append(Window("bw16", cycle, FCW_HIGH))
    cycle += WINDOW_CYCLES
    events.append((after_edge_ns(cycle), "dither", 0))
    cycle += DITHER_OFF_SETTLE
    windows.append(Window("bw_dither_off", cycle, FCW_HIGH))
    cycle += WINDOW_CYCLES
    events.append((after_edge_ns(cycle), "dither", 1))
    cycle += LEAD_CYCLES

    tshift = [(0.0, 0.0)]
    for name, start_k, stop_k in (("up", 0.0, TEMP_STEP), ("down", TEMP_STEP, 0.0)):
        events.append((after_edge_ns(cycle), "standby", 1))
        tshift += [(edge_ns(cycle + DRIFT_START) * 1e-9, start_k), (edge_ns(cycle + DRIFT_STOP) * 1e-9, stop_k)]
        plan[f"park_{name}"] = cycle
        cycle += PARK_CYCLES
        events.append((after_edge_ns(cycle), "standby", 0))
        plan[f"wake_{name}"] = cycle + 1
        cycle += RELOCK_SPAN
    stimulus = Stimulus(cycle, fcw_schedule([(0, FCW_HIGH)]), windows, events, tshift=tshift)
    return stimulus, plan


def change_run(corner):
    """Cold start at FCW 16, FCW 16 to 12 while locked, bandwidth at 12, then a supply step."""
    plan = {}
    events = [(0.3, "fcw", FCW_HIGH)]
    cycle = COLD_CYCLES
    events.append((after_edge_ns(cycle), "fcw", FCW_LOW))
    plan["fcw_change"] = cycle + 1
    cycle += COLD_CYCLES
    plan["locked16to12"] = cycle - LEAD_CYCLES
    window = Window("bw16to12", cycle, FCW_LOW)
    cycle += WINDOW_CYCLES + 16

    step_ns = edge_ns(cycle) + 1.0
    supply = [(0.0, corner.vdd), (step_ns * 1e-9, corner.vdd),
              ((step_ns + SUPPLY_RAMP_NS) * 1e-9, corner.vdd * (1 - SUPPLY_STEP))]
    plan["supply_step"] = cycle + 1
    cycle += STEP_SPAN
    stimulus = Stimulus(cycle, fcw_schedule([(0, FCW_HIGH), (plan["fcw_change"], FCW_LOW)]), [window], events,
                        supply=supply)
    return stimulus, plan


def low_run():
    events = [(0.3, "fcw", FCW_LOW)]
    window = Window("bw12", COLD_CYCLES, FCW_LOW)
    stimulus = Stimulus(COLD_CYCLES + WINDOW_CYCLES + 16, fcw_schedule([(0, FCW_LOW)]), [window], events)
    return stimulus, {"locked12": COLD_CYCLES - LEAD_CYCLES}


def ripple_run(oscillator, lock, corner):
    """Preset start at the fitted lock code, no noise; a window without ripple, then one with it."""
    coarse, fine = lock
    f_low = fit.model_frequency(oscillator, coarse, fine, 0, corner.vdd, corner.temp)[0]
    f_high = fit.model_frequency(oscillator, coarse, fine, 15, corner.vdd, corner.temp)[0]
    f_next = fit.model_frequency(oscillator, coarse, min(fine + 1, 31), 7, corner.vdd, corner.temp)[0]
    f_mid = fit.model_frequency(oscillator, coarse, fine, 7, corner.vdd, corner.temp)[0]
    k_mhz = (f_high - f_low) / 15 / 1e6
    f_mhz = abs(f_mid - f_next) / 1e6
    events = [(0.3, "fcw", FCW_HIGH), (0.3, "preset", {"coarse": coarse, "fine": fine, "integral": 7.5, "k": k_mhz, "f": f_mhz})]
    quiet = RIPPLE_SETTLE
    rippled = quiet + RIPPLE_WINDOW_CYCLES + RAMP_CYCLES
    stimulus = Stimulus(rippled + RIPPLE_WINDOW_CYCLES + 2, fcw_schedule([(0, FCW_HIGH)]), [], events,
                        ripple_start=edge_ns(quiet + RIPPLE_WINDOW_CYCLES), noise=False)
    return stimulus, {"quiet": quiet, "rippled": rippled}


def clock_tie_pp(clock, vdd, first_cycle, cycles):
    kept = measure.distinct_times(clock["time"])
    edges = measure.crossings(clock["time"][kept], clock["clk_out"][kept], vdd / 2, rising=True)
    start, stop = edge_ns(first_cycle) * 1e-9, edge_ns(first_cycle + cycles) * 1e-9
    edges = edges[(edges >= start) & (edges < stop)]
    try:
        return response.peak_to_peak_jitter(edges) * 1e12
    except ValueError as failure:
        raise SimulationError(f"output clock from cycle {first_cycle}: {failure}") from None


def main():
    # In a full run the loop bench's transistor chain is the longest, so this bench yields to it.
    os.nice(NICE)
    corner = macro.Corner("model")
    corner.run_dir.mkdir(parents=True, exist_ok=True)
    figures = {}

    # transistors: spread of codes and the dither delay, then the lock codes
    oscillator, locks, summary = measure_oscillator(corner)
    delays = summary["dither_delays_s"]
    (corner.run_dir / "oscillator.json").write_text(json.dumps(
        {"fit": oscillator, "locks": {str(fcw): code for fcw, code in locks.items()},
         "dither_delays_s": {str(code): delay for code, delay in delays.items()},
         "points": summary["points"]}, indent=1, default=float))
    dither = fit.dither_params(delays)
    steps = [dither[f"dither_bit{bit}"] / (1 << bit) for bit in range(fit.DITHER_BITS)]
    figures["dither_range_ps"] = (delays[62] - delays[0]) * 1e12
    figures["dither_step_min_ps"] = min(steps) * 1e12
    figures["dither_step_max_ps"] = max(steps) * 1e12
    figures["dither_step_ps"] = fit.dither_step_s(dither) * 1e12
    model = dict(oscillator)
    model.update(dither)
    figures["fit_supplyco"] = oscillator["supplyco"]
    figures["fit_tempco_ppm_k"] = oscillator["tempco"] * 1e6
    figures["fit_g_head_ms"] = oscillator["g_head"] * 1e3
    figures["fit_c_dec_pf"] = oscillator["c_dec"] * 1e12
    for fcw in (FCW_HIGH, FCW_LOW):
        coarse, fine = lock_code(oscillator, fcw * macro.FREF, corner.vdd, corner.temp)
        figures[f"lock_coarse_fcw{fcw}"], figures[f"lock_fine_fcw{fcw}"] = coarse, fine

    # behavioural loop
    high, high_plan = high_run()
    change, change_plan = change_run(corner)
    low, low_plan = low_run()
    ripple, ripple_plan = ripple_run(model, lock_code(oscillator, FCW_HIGH * macro.FREF, corner.vdd, corner.temp),
                                     corner)
    jitter_step_ps = 1e12 / (FCW_HIGH * macro.FREF * JITTER_STEPS_PER_CYCLE)
    runs = in_parallel([
        (loop_run, corner, "high", model, high, LOOP_MAX_STEP_PS),
        (loop_run, corner, "change", model, change, LOOP_MAX_STEP_PS),
        (loop_run, corner, "low", model, low, LOOP_MAX_STEP_PS),
        (loop_run, corner, "ripple", model, ripple, jitter_step_ps, "model_ripple.sp")])
    (high_trace, high_phase, _), (change_trace, change_phase, _), (low_trace, low_phase, _), \
        (ripple_trace, _, clock) = runs

    # cold lock
    cold16, _ = lock_time_us(high_trace)
    cold12, _ = lock_time_us(low_trace)
    figures["cold_lock_fcw16_us"], figures["cold_lock_fcw12_us"] = cold16, cold12
    figures["cold_lock_us"] = max(cold16, cold12)

    # bandwidth
    check_locked(high_trace, high_plan["locked16"], "FCW 16 bandwidth window")
    check_locked(change_trace, change_plan["fcw_change"], "FCW 16 before the change to 12")
    check_locked(change_trace, change_plan["locked16to12"], "FCW 16 to 12 bandwidth window")
    check_locked(low_trace, low_plan["locked12"], "FCW 12 bandwidth window")
    bandwidths = {}
    for window in high.windows:
        bandwidths[window.name] = window_bandwidth(window, high_phase)
    bandwidths["bw16to12"] = window_bandwidth(change.windows[0], change_phase)
    bandwidths["bw12"] = window_bandwidth(low.windows[0], low_phase)
    figures["bw_fcw12_mhz"] = bandwidths["bw12"][0]
    figures["bw_fcw16_mhz"] = bandwidths["bw16"][0]
    figures["bw_16to12_mhz"] = bandwidths["bw16to12"][0]
    figures["bw_dither_off_mhz"] = bandwidths["bw_dither_off"][0]
    figures["peaking_max_db"] = max(bandwidths[name][1] for name in ("bw12", "bw16", "bw16to12"))
    _, figures["bw_mhz"] = response.nearest_limit(
        {name: figures[name] for name in ("bw_fcw12_mhz", "bw_fcw16_mhz", "bw_16to12_mhz")}, low=3, high=8)

    # relock after drift while parked, and after the supply step
    up = relock_after(high_trace, high_plan["wake_up"], "relock after +20 C", high_plan["park_down"])
    down = relock_after(high_trace, high_plan["wake_down"], "relock after -20 C")
    figures["relock_up_cycles"], figures["relock_down_cycles"] = up, down
    figures["relock_cycles"] = max(up, down)
    figures["supply_step_relock_cycles"] = relock_after(change_trace, change_plan["supply_step"],
                                                        "relock after the supply step")

    # ripple jitter
    figures["dj_noripple_pp_ps"] = clock_tie_pp(clock, corner.vdd, ripple_plan["quiet"], RIPPLE_WINDOW_CYCLES)
    figures["dj_pp_ps"] = clock_tie_pp(clock, corner.vdd, ripple_plan["rippled"], RIPPLE_WINDOW_CYCLES)
    check_locked(ripple_trace, ripple_plan["quiet"], "ripple run")

    # random-jitter budget at the fitted lock codes (estimate)
    rj_locks = {fcw: lock_code(oscillator, fcw * macro.FREF, corner.vdd, corner.temp) for fcw in (FCW_LOW, FCW_HIGH)}
    figures.update(budget.random_jitter(corner, model, rj_locks)[0])

    # CPU of each run
    for run, seconds in CPU_SECONDS.items():
        figures[f"cpu_{run}_s"] = seconds
    figures["cpu_total_s"] = sum(CPU_SECONDS.values())

    summary.update({"fit": model, "figures": figures, "plans": [high_plan, change_plan, low_plan, ripple_plan],
                    "dither_delays_s": {str(code): delay for code, delay in delays.items()}})
    (corner.run_dir / "model_summary.json").write_text(json.dumps(summary, indent=1, default=float))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, fit.FitError, ValueError, OSError) as failure:
        print(f"model: {failure}", file=sys.stderr)
        sys.exit(1)
