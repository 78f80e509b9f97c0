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
    FCW_HIGH, FCW_LOW, TEMP_STEP, lock_code, measure_oscillator, pwl)

# Behavioural loop

LOOP_LEVELS = ("model/atarin_model.inc", "model/logic.inc")
FIRST_EDGE_NS = logicio.FIRST_EDGE_NS
REFERENCE_PERIOD_NS = 1e9 / macro.FREF
# A 10 ps step read the same bandwidth as 5 ps for 60% of the CPU: the time points that set
# the TDC's decision crowd around the sharp reference edges whatever the step.
LOOP_MAX_STEP_PS = 10
SOFT_SLICE_V = 0.5
JITTER_STEPS_PER_CYCLE = 200
PHASE_GRID_PS = 10
NOISE_PS_PER_CYCLE = 0.3
NOISE_SEED = 20260
NOISE_OFFSET_NS = 1.3
HOLD = 16

# Phase modulation of the reference over a window, tones on multiples of the resolution of
# TONE_GRID_CYCLES. The tones that bracket the corner are the largest, because their noise
# sets the scatter of the figure. Their sum is held near 3 LSB at FCW 12, because the
# proportional path moves the thermometer by about 1.5 codes per LSB there, and grows as
# the square root of FCW, which leaves the error under 4 LSB at FCW 16 where K is larger.
TONE_GRID_CYCLES = 256
TONE_BINS = (2, 4, 6, 9, 14, 27)
TONE_LSB = (0.5, 0.7, 0.7, 0.7, 0.35, 0.25)
TONE_FCW_POWER = 0.5
TONE_SEEDS = (7, 8, 9)
WINDOW_CYCLES = 768
COMPARE_CYCLES = 512
LEAD_CYCLES = 64
RAMP_CYCLES = 16

# Ripple and supply step
RIPPLE_PP_V = macro.RIPPLE_PP_V
RIPPLE_HZ = macro.RIPPLE_HZ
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

    def __init__(self, name, start, fcw, cycles=WINDOW_CYCLES, seed=TONE_SEEDS[0]):
        if cycles % TONE_GRID_CYCLES:
            raise ValueError(f"window {name}: {cycles} cycles is not a multiple of {TONE_GRID_CYCLES}")
        self.name, self.start, self.fcw, self.cycles = name, start, fcw, cycles
        rng = np.random.default_rng(seed)
        self.tones_hz = np.array(TONE_BINS) * macro.FREF / TONE_GRID_CYCLES
        self.phases = rng.uniform(0, 2 * np.pi, len(TONE_BINS))
        self.amplitudes_s = np.array(TONE_LSB) * (fcw / FCW_LOW) ** TONE_FCW_POWER / (8 * fcw * macro.FREF)

    @property
    def lead_start(self):
        return self.start - LEAD_CYCLES

    def delay_s(self, cycle):
        """Lateness of reference edge `cycle` in seconds."""
        if cycle < self.lead_start or cycle >= self.start + self.cycles:
            return 0.0
        envelope = min(1.0, (cycle - self.lead_start) / RAMP_CYCLES)
        t = (cycle - self.start) / macro.FREF
        return envelope * float(self.amplitudes_s @ np.sin(2 * np.pi * self.tones_hz * t + self.phases))


class Stimulus:
    def __init__(self, cycles, fcw_at, windows=(), events=(), supply=None, ripple_start=None,
                 tshift=None, noise=True, noise_seed=NOISE_SEED):
        self.cycles, self.fcw_at, self.windows = cycles, fcw_at, list(windows)
        self.events, self.supply, self.ripple_start = list(events), supply, ripple_start
        self.tshift, self.noise, self.noise_seed = tshift, noise, noise_seed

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
    return f"Vfshift fshift 0 {pwl(noise_points(stimulus))}"


def noise_points(stimulus):
    rng = np.random.default_rng(stimulus.noise_seed)
    points = [(0.0, 0.0)]
    for k in range(stimulus.cycles + 1):
        t_dco = 1 / (stimulus.fcw_at(k) * macro.FREF)
        sigma = NOISE_PS_PER_CYCLE * 1e-12 / math.sqrt(t_dco / macro.FREF)
        points.append(((edge_ns(k) + NOISE_OFFSET_NS) * 1e-9, float(rng.normal(0.0, sigma))))
    return points


def noise_phase(stimulus, times_s, f_dco):
    """Phase in DCO cycles that the injected noise alone adds by each time, the integral of
    its piecewise-linear source times the DCO frequency."""
    points = np.array(noise_points(stimulus))
    time, value = points[:, 0], points[:, 1]
    area = np.concatenate([[0.0], np.cumsum(np.diff(time) * (value[1:] + value[:-1]) / 2)])
    index = np.clip(np.searchsorted(time, times_s) - 1, 0, time.size - 2)
    step = times_s - time[index]
    slope = (value[index + 1] - value[index]) / (time[index + 1] - time[index])
    return f_dco * (area[index] + value[index] * step + 0.5 * slope * step ** 2)


def loop_run(corner, tag, oscillator, stimulus, max_step_ps, deck="model_loop.sp"):
    folder = corner.run_dir / tag
    macro.spice_setup(folder, corner, LOOP_LEVELS, driver="model")
    stop_ns = round(edge_ns(stimulus.cycles) + 0.5 * REFERENCE_PERIOD_NS, 3)
    dut = macro.dut_line("atarin_model", {"fit": oscillator}, extra={"tshift": "tshift", "fshift": "fshift"})
    if deck != "model_ripple.sp":
        # clk_out is not read here, and the buffer's sharp edges would set the time step
        dut += f"\n+ out_slice={SOFT_SLICE_V}"
    lines = [dut, macro.logic_line()]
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


# The injected noise is known, so its share of the output is fitted out beside the tones
# through the loop's own error response. Its gain comes out near 0.5 at tt rather than 1,
# because the model's ring pulls its own supply down as it speeds up.
NOISE_SETTLE_CYCLES = 256
NOISE_REFITS = 2


def window_bandwidth(window, phase, stimulus=None):
    """Closed-loop bandwidth and peaking from the DCO phase at the reference edges of a window,
    of the sampled PI loop fitted to the transfer at every tone, each tone weighted by its
    spread. Where the stimulus carries noise, the noise's response through the last fit is
    taken out of the output, and the fit is made again."""
    cycles = np.arange(window.start, window.start + window.cycles)
    delays = np.array([window.delay_s(k) for k in cycles])
    samples = np.array([edge_ns(k) * 1e-9 for k in cycles]) + delays
    f_dco = window.fcw * macro.FREF
    edges = dco_edges(phase, samples[0] - 2e-9, samples[-1] + 2e-9)
    output = response.dco_phase_at(edges, samples, f_dco)
    reference = -f_dco * delays
    noisy = stimulus is not None and stimulus.noise
    if noisy:
        settle = np.arange(max(window.start - NOISE_SETTLE_CYCLES, 0), window.start)
        times = np.concatenate([np.array([edge_ns(k) * 1e-9 for k in settle]), samples])
        injected = noise_phase(stimulus, times, f_dco)
    try:
        tones = response.tone_fit(reference, output, macro.FREF, window.tones_hz)
        result = response.fit_pi_loop(window.tones_hz, tones.transfer, macro.FREF, spread=tones.spread)
        for _ in range(NOISE_REFITS if noisy else 0):
            known = response.error_response(injected - injected[0], result.proportional, result.integral,
                                            result.delay_cycles)[-window.cycles:]
            tones = response.tone_fit(reference, output, macro.FREF, window.tones_hz, known=known)
            result = response.fit_pi_loop(window.tones_hz, tones.transfer, macro.FREF, spread=tones.spread)
    except ValueError as failure:
        raise SimulationError(f"bandwidth of window {window.name}: {failure}") from None
    return result.bandwidth_hz / 1e6, result.peaking_db


# Figures that stand for a loop that never got there, so that each fails its row: no
# bandwidth, and a slip of a whole reference period
UNLOCKED_BANDWIDTH_MHZ = 0.0
UNLOCKED_JITTER_PS = REFERENCE_PERIOD_NS * 1e3


def lock_time_us(trace, first_cycle=0):
    """Time from reset to the first lock flag from edge `first_cycle` on, or the time to the
    end of the trace where the loop never locks."""
    for line in range(max(trace_line(first_cycle), 0), len(trace["lock"])):
        if trace["lock"][line]:
            return (edge_ns(line + 1) - logicio.RESET_FALL_NS) / 1e3
    return (edge_ns(len(trace["lock"])) - logicio.RESET_FALL_NS) / 1e3


# Error that stands for a cycle where the loop does not track
NOT_TRACKING_LSB = 1e6


def tracking_errors(trace):
    """Phase error in LSB where the loop tracks, and a large one elsewhere."""
    return [abs(error) if state == logicio.STATE_TRACK else NOT_TRACKING_LSB
            for error, state in zip(trace["error_lsb"], trace["state"])]


def relock_after(trace, cycle, stop_cycle=None):
    """Cycles from `cycle` to the start of a hold within one LSB. Where no hold starts before
    `stop_cycle` (or the end), the first cycle at which one could still start is returned.
    That figure must lie beyond RELOCK_DECIDED, or the span could not tell a failed relock."""
    errors = tracking_errors(trace)
    if stop_cycle is not None:
        errors = errors[:trace_line(stop_cycle)]
    start = trace_line(cycle)
    if start >= len(errors):
        raise SimulationError(f"the trace ends before reference cycle {cycle}")
    try:
        return response.relock_cycles(errors, start, limit_lsb=1.0, hold=HOLD)
    except ValueError:
        earliest = len(errors) - start - HOLD + 1
        if earliest <= RELOCK_DECIDED:
            raise SimulationError(f"no hold within the {len(errors) - start} traced cycles after cycle {cycle}, "
                                  f"too few to tell a relock of {RELOCK_DECIDED} cycles from none") from None
        return earliest


def locked_over(trace, first_cycle, last_cycle):
    """The logic holds its lock flag from HOLD cycles before `first_cycle` to `last_cycle`."""
    flags = trace["lock"][trace_line(first_cycle) - HOLD:trace_line(last_cycle)]
    return len(flags) == last_cycle - first_cycle + HOLD and all(flags)


# Schedules, in reference cycles

COLD_CYCLES = 496
DITHER_OFF_SETTLE = 64
PARK_CYCLES = 48
DRIFT_START, DRIFT_STOP = 4, 36
# The drift's corners sit between the reference's and the noise's, because a corner on a
# reference edge stalled d_cosim at a 10 ps step ("XSPICE time is behind vtime")
DRIFT_OFFSET_NS = 0.7
# A relock span must show a hold that starts after 128 cycles. The trace holds two lines
# fewer than the span, so four cycles are added.
RELOCK_DECIDED = 128
RELOCK_SPAN = RELOCK_DECIDED + HOLD + 4
RIPPLE_SETTLE = 128


def fcw_schedule(changes):
    """FCW in use at a cycle, from (cycle, fcw) changes."""
    def fcw_at(cycle):
        value = changes[0][1]
        for start, fcw in changes:
            if cycle >= start:
                value = fcw
        return value
    return fcw_at


def high_run(corner, scatter=False, compare=False):
    """Cold start at FCW 16 and its bandwidth windows (three tone seeds where scatter is set),
    a window with the dither off where compare is set, relock after drift both ways, then FCW 12
    written in lock, its window and a supply step."""
    plan = {}
    events = [(0.3, "fcw", FCW_HIGH)]
    windows = []
    cycle = COLD_CYCLES
    for seed in TONE_SEEDS if scatter else TONE_SEEDS[:1]:
        windows.append(Window("bw16" if not windows else f"bw16_seed{seed}", cycle, FCW_HIGH, seed=seed))
        cycle += WINDOW_CYCLES + LEAD_CYCLES
    if compare:
        cycle -= LEAD_CYCLES
        events.append((after_edge_ns(cycle), "dither", 0))
        cycle += DITHER_OFF_SETTLE
        windows.append(Window("bw_dither_off", cycle, FCW_HIGH, cycles=COMPARE_CYCLES))
        cycle += COMPARE_CYCLES
        events.append((after_edge_ns(cycle), "dither", 1))
        cycle += LEAD_CYCLES

    tshift = [(0.0, 0.0)]
    for name, start_k, stop_k in (("up", 0.0, TEMP_STEP), ("down", TEMP_STEP, 0.0)):
        events.append((after_edge_ns(cycle), "standby", 1))
        tshift += [((edge_ns(cycle + DRIFT_START) + DRIFT_OFFSET_NS) * 1e-9, start_k),
                   ((edge_ns(cycle + DRIFT_STOP) + DRIFT_OFFSET_NS) * 1e-9, stop_k)]
        plan[f"park_{name}"] = cycle
        cycle += PARK_CYCLES
        events.append((after_edge_ns(cycle), "standby", 0))
        plan[f"wake_{name}"] = cycle + 1
        cycle += RELOCK_SPAN

    events.append((after_edge_ns(cycle), "fcw", FCW_LOW))
    plan["fcw_change"] = cycle + 1
    cycle += COLD_CYCLES
    windows.append(Window("bw16to12", cycle, FCW_LOW))
    cycle += WINDOW_CYCLES + HOLD

    step_ns = edge_ns(cycle) + 1.0
    supply = [(0.0, corner.vdd), (step_ns * 1e-9, corner.vdd),
              ((step_ns + SUPPLY_RAMP_NS) * 1e-9, corner.vdd * (1 - SUPPLY_STEP))]
    plan["supply_step"] = cycle + 1
    cycle += RELOCK_SPAN
    stimulus = Stimulus(cycle, fcw_schedule([(0, FCW_HIGH), (plan["fcw_change"], FCW_LOW)]), windows, events,
                        supply=supply, tshift=tshift)
    return stimulus, plan


def low_run():
    events = [(0.3, "fcw", FCW_LOW)]
    window = Window("bw12", COLD_CYCLES, FCW_LOW)
    return Stimulus(COLD_CYCLES + WINDOW_CYCLES + HOLD, fcw_schedule([(0, FCW_LOW)]), [window], events), {}


def ripple_run(oscillator, lock, corner):
    """Preset start at the fitted lock code, no noise; a window without ripple, then one with it."""
    coarse, fine = lock
    f_low = fit.model_frequency(oscillator, coarse, fine, 0, corner.vdd, corner.temp)[0]
    f_high = fit.model_frequency(oscillator, coarse, fine, 15, corner.vdd, corner.temp)[0]
    f_next = fit.model_frequency(oscillator, coarse, macro.fine_neighbour(fine), 7, corner.vdd, corner.temp)[0]
    f_mid = fit.model_frequency(oscillator, coarse, fine, 7, corner.vdd, corner.temp)[0]
    k_mhz = (f_high - f_low) / 15 / 1e6
    f_mhz = abs(f_mid - f_next) / 1e6
    # The integral starts where the fit puts the target, so the loop locks well before the window
    integral = min(max((FCW_HIGH * macro.FREF - f_low) / (k_mhz * 1e6), 1.0), 14.0)
    events = [(0.3, "fcw", FCW_HIGH),
              (0.3, "preset", {"coarse": coarse, "fine": fine, "integral": integral, "k": k_mhz, "f": f_mhz})]
    quiet = RIPPLE_SETTLE
    rippled = quiet + RIPPLE_WINDOW_CYCLES + RAMP_CYCLES
    stimulus = Stimulus(rippled + RIPPLE_WINDOW_CYCLES + 2, fcw_schedule([(0, FCW_HIGH)]), [], events,
                        ripple_start=edge_ns(quiet + RIPPLE_WINDOW_CYCLES), noise=False)
    return stimulus, {"quiet": quiet, "rippled": rippled}


def jitter_step_ps():
    return 1e12 / (FCW_HIGH * macro.FREF * JITTER_STEPS_PER_CYCLE)


def clock_tie_pp(clock, vdd, first_cycle, cycles):
    kept = measure.distinct_times(clock["time"])
    edges = measure.crossings(clock["time"][kept], clock["clk_out"][kept], vdd / 2, rising=True)
    start, stop = edge_ns(first_cycle) * 1e-9, edge_ns(first_cycle + cycles) * 1e-9
    edges = edges[(edges >= start) & (edges < stop)]
    try:
        return response.peak_to_peak_jitter(edges) * 1e12
    except ValueError as failure:
        raise SimulationError(f"output clock from cycle {first_cycle}: {failure}") from None


# Figures of each part

def fitted_model(corner, oscillator, summary, figures):
    """The fit with the dither delay added; its figures go into `figures`."""
    delays = summary["dither_delays_s"]
    (corner.run_dir / "oscillator.json").write_text(json.dumps(
        {"fit": oscillator, "locks": {str(fcw): code for fcw, code in summary["locks"].items()},
         "dither_delays_s": {str(code): delay for code, delay in delays.items()},
         "points": summary["points"]}, indent=1, default=float))
    dither = fit.dither_params(delays)
    steps = [dither[f"dither_bit{bit}"] / (1 << bit) for bit in range(fit.DITHER_BITS)]
    figures["dither_range_ps"] = (delays[62] - delays[0]) * 1e12
    figures["dither_step_min_ps"] = min(steps) * 1e12
    figures["dither_step_max_ps"] = max(steps) * 1e12
    figures["dither_step_ps"] = fit.dither_step_s(dither) * 1e12
    figures["fit_supplyco"] = oscillator["supplyco"]
    figures["fit_tempco_ppm_k"] = oscillator["tempco"] * 1e6
    figures["fit_g_head_ms"] = oscillator["g_head"] * 1e3
    figures["fit_c_dec_pf"] = oscillator["c_dec"] * 1e12
    return with_dither(oscillator, delays)


def with_dither(oscillator, delays):
    model = dict(oscillator)
    model.update(fit.dither_params(delays))
    return model


def transfer_figures(corner, summary, ripple_fit):
    """Ripple transfer on transistors at the FCW 16 lock code, and the same from the fit that the
    ripple run uses, in MHz per mV of ripple amplitude (both peak) and degrees against VDD."""
    measured = summary["transfer"]
    code = tuple(measured["code"])
    transistor = complex(*measured["phasor_hz_per_v"])
    model = fit.supply_transfer(ripple_fit, *code, corner.vdd, corner.temp, RIPPLE_HZ)
    return {"ripple_transfer_mhz_per_mv": abs(transistor) * 1e-9,
            "ripple_transfer_phase_deg": math.degrees(np.angle(transistor)),
            "ripple_transfer_fit_mhz_per_mv": abs(model) * 1e-9,
            "ripple_transfer_fit_phase_deg": math.degrees(np.angle(model))}


def ripple_figures(corner, trace, clock, plan):
    """Peak-to-peak jitter of clk_out with and without the ripple."""
    if not locked_over(trace, plan["quiet"], plan["rippled"] + RIPPLE_WINDOW_CYCLES):
        print("ripple run: the loop is not locked", file=sys.stderr)
        return {"dj_noripple_pp_ps": UNLOCKED_JITTER_PS, "dj_pp_ps": UNLOCKED_JITTER_PS}
    return {"dj_noripple_pp_ps": clock_tie_pp(clock, corner.vdd, plan["quiet"], RIPPLE_WINDOW_CYCLES),
            "dj_pp_ps": clock_tie_pp(clock, corner.vdd, plan["rippled"], RIPPLE_WINDOW_CYCLES)}


def window_figures(stimulus, trace, phase, failures):
    """{window name: (bandwidth MHz, peaking dB)} where the loop holds lock over the window,
    and the unlocked bandwidth with no peaking elsewhere. A locked window whose bandwidth
    can't be read goes to `failures`."""
    measured = {}
    for window in stimulus.windows:
        if locked_over(trace, window.lead_start, window.start + window.cycles):
            try:
                measured[window.name] = window_bandwidth(window, phase, stimulus)
            except SimulationError as failure:
                failures.append(str(failure))
        else:
            print(f"window {window.name}: the loop is not locked", file=sys.stderr)
            measured[window.name] = (UNLOCKED_BANDWIDTH_MHZ, None)
    return measured


def bandwidth_figures(windows):
    figures = {}
    names = {"bw16": "bw_fcw16_mhz", "bw12": "bw_fcw12_mhz", "bw16to12": "bw_16to12_mhz",
             "bw_dither_off": "bw_dither_off_mhz"}
    for name, (bandwidth, _) in windows.items():
        figures[names.get(name, f"{name}_mhz")] = bandwidth
    held = {name: value for name, value in windows.items() if name != "bw_dither_off"}
    if held:
        peaks = [peaking for _, peaking in held.values() if peaking is not None]
        if peaks:
            figures["peaking_max_db"] = max(peaks)
        _, figures["bw_mhz"] = response.nearest_limit({name: value for name, (value, _) in held.items()},
                                                      low=3, high=8)
    seeds = [windows[name][0] for name in ("bw16", *(f"bw16_seed{seed}" for seed in TONE_SEEDS[1:]))
             if name in windows]
    if len(seeds) == len(TONE_SEEDS) and min(seeds) > 0:
        figures["bw_scatter_pct"] = 100 * (max(seeds) - min(seeds)) / float(np.mean(seeds))
    return figures


def high_figures(trace, plan):
    """Cold lock, relock after drift both ways and after the supply step."""
    up = relock_after(trace, plan["wake_up"], plan["park_down"])
    down = relock_after(trace, plan["wake_down"], plan["fcw_change"])
    return {"cold_lock_fcw16_us": lock_time_us(trace), "relock_up_cycles": up, "relock_down_cycles": down,
            "relock_cycles": max(up, down),
            "supply_step_relock_cycles": relock_after(trace, plan["supply_step"])}


def cpu_figures():
    figures = {f"cpu_{run}_s": seconds for run, seconds in CPU_SECONDS.items()}
    figures["cpu_total_s"] = sum(CPU_SECONDS.values())
    return figures


def run_all(jobs):
    """Runs (name, function, arguments...) jobs side by side; {name: result or the failure}."""
    with ThreadPoolExecutor(max_workers=macro.WORKERS) as pool:
        futures = {job[0]: pool.submit(*job[1:]) for job in jobs}
        results = {}
        for name, future in futures.items():
            try:
                results[name] = future.result()
            except (SimulationError, ValueError, OSError) as failure:
                results[name] = failure
    return results


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main():
    corner = macro.Corner("model")
    corner.run_dir.mkdir(parents=True, exist_ok=True)
    figures = {}

    # transistors: probe and spread of codes and the dither delay, then the lock codes
    oscillator, locks, summary = measure_oscillator(corner)
    model = fitted_model(corner, oscillator, summary, figures)
    for fcw in (FCW_HIGH, FCW_LOW):
        coarse, fine = lock_code(oscillator, fcw * macro.FREF, corner.vdd, corner.temp)
        figures[f"lock_coarse_fcw{fcw}"], figures[f"lock_fine_fcw{fcw}"] = coarse, fine

    # The ripple run takes the fit of the spread and the FCW 16 lock run alone, as the ripple
    # bench makes it, so that the two benches give one ripple figure.
    ripple_fit = summary["first_lock_fit"]
    ripple_model = with_dither(ripple_fit, summary["dither_delays_s"])
    failures = []

    # behavioural loop; the scatter of the FCW 16 window and the dither-off comparison where asked
    # (make bw-scatter), because no row reads them
    extra_windows = os.environ.get("ATARIN_MODEL_SCATTER") == "1"
    high, high_plan = high_run(corner, scatter=extra_windows, compare=extra_windows)
    low, _ = low_run()
    ripple, ripple_plan = ripple_run(ripple_model, lock_code(ripple_fit, FCW_HIGH * macro.FREF, corner.vdd,
                                                             corner.temp), corner)
    runs = run_all([
        ("high", loop_run, corner, "high", model, high, LOOP_MAX_STEP_PS),
        ("low", loop_run, corner, "low", model, low, LOOP_MAX_STEP_PS),
        ("ripple", loop_run, corner, "ripple", ripple_model, ripple, jitter_step_ps(), "model_ripple.sp")])
    failures += [f"{name} run: {result}" for name, result in runs.items() if isinstance(result, Exception)]

    # cold lock, bandwidth, relock
    windows = {}
    if not isinstance(runs["high"], Exception):
        trace, phase, _ = runs["high"]
        figures.update(high_figures(trace, high_plan))
        windows.update(window_figures(high, trace, phase, failures))
    if not isinstance(runs["low"], Exception):
        trace, phase, _ = runs["low"]
        figures["cold_lock_fcw12_us"] = lock_time_us(trace)
        windows.update(window_figures(low, trace, phase, failures))
    cold = [figures[name] for name in ("cold_lock_fcw16_us", "cold_lock_fcw12_us") if name in figures]
    if len(cold) == 2:
        figures["cold_lock_us"] = max(cold)
    figures.update(bandwidth_figures(windows))

    # ripple jitter
    if not isinstance(runs["ripple"], Exception):
        trace, _, clock = runs["ripple"]
        figures.update(ripple_figures(corner, trace, clock, ripple_plan))

    # random-jitter budget at the fitted lock codes (estimate)
    rj_locks = {fcw: lock_code(oscillator, fcw * macro.FREF, corner.vdd, corner.temp) for fcw in (FCW_LOW, FCW_HIGH)}
    figures.update(budget.random_jitter(corner, model, rj_locks)[0])

    figures.update(cpu_figures())
    summary.update({"fit": model, "ripple_fit": ripple_model, "figures": figures, "plans": [high_plan, ripple_plan]})
    (corner.run_dir / "model_summary.json").write_text(json.dumps(summary, indent=1, default=float))
    print_figures(figures)
    for failure in failures:
        print(f"model: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, fit.FitError, ValueError, OSError) as failure:
        print(f"model: {failure}", file=sys.stderr)
        sys.exit(1)
