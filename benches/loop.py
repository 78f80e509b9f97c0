"""Loop bench: the macro on transistors at fixed codes, the oscillator fit, a behavioural settle and
reference cycles on transistors against the model."""

import json
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from atarin import fit, logicio, macro, measure, response  # noqa: E402
from atarin.macro import CPU_SECONDS, SimulationError  # noqa: E402



def bench_fcw(environment):
    """FCW of the run, 16 unless ATARIN_SETTLE_FCW names another of 12 to 16."""
    text = environment.get("ATARIN_SETTLE_FCW", "16")
    if not text.isdigit() or not 12 <= int(text) <= 16:
        raise ValueError(f"ATARIN_SETTLE_FCW={text!r} is not an FCW of 12 to 16")
    return int(text)


FCW = bench_fcw(os.environ)
# The behavioural settle alone, without the transistor loop run and the comparison
SETTLE_ONLY = os.environ.get("ATARIN_SETTLE_ONLY") == "1"
SETTLE_CYCLES = 200
SETTLE_STEP_EDGE = 8
SETTLE_STEP_LSB = 16
SETTLE_INTEGRAL = 5.0

# Transistor run: one step that keeps the thermometer off its ends, with the phase before it
# as the baseline. The logic traces each edge two edges later, so its own error and codes
# cover two cycles fewer than the waveform.
BASELINE_EDGES = (3, 4)
SMALL_STEP_EDGE = 5
SMALL_STEP_MAX_LSB = 4
SMALL_STEP_MIN_LSB = 2
RESPONSE_CYCLES = 8
TRACED_CYCLES = RESPONSE_CYCLES - 2
TRANSISTOR_CYCLES = SMALL_STEP_EDGE + RESPONSE_CYCLES - 1

# Reference periods from edge 3 to edge 5, where the preset codes hold and the loop is open
OFFSET_PERIODS = (3, 4)

# The logic's reference phase takes the DCO phase read at the preset, and a read that sits on
# a TDC threshold there goes either way on transistors and on the model, which then track one
# LSB apart through the window. The whole reference is shifted by the part of an LSB, of
# ALIGN_SHIFTS tried on the model, that puts that read farthest from a threshold: at least
# 3/8 LSB, against the model's error of a few hundredths.
ALIGN_SHIFTS = 8
ALIGN_CYCLES = SMALL_STEP_EDGE + 2

# The transistor run and the fixed-code runs at the codes it uses share one time step, because
# the step biases the frequency (4 ps read about 0.1% low against 2 ps, a third of a
# thermometer step). At 3 ps both runs collapsed at ff and ran again at 1.5 ps.
MAX_STEP_PS = 2
SETTLE_MAX_STEP_PS = 5
HOLD = 16
THERM_MIDDLE = 7.5
THERM_TOP = 15
# Settles on a refitted model before the settled code must hold
SETTLE_ROUNDS = 3


def loop_run(corner, tag, dut, fit_params, events, cycles, steps, max_step_ps):
    """One closed-loop run of the macro or its model."""
    folder = corner.run_dir / tag
    macro.spice_setup(folder, corner, macro.LOOP_LEVELS, driver="kit" if dut == "atarin_analog" else "model")
    stop = macro.FIRST_EDGE_S + (cycles + 0.5) / macro.FREF
    extra = {"fshift": "fshift"} if dut == "atarin_model" else None
    lines = [
        macro.dut_line(dut, {"fit": fit_params}, extra=extra),
        macro.reference_pwl(cycles, steps),
        macro.initial_conditions(corner, corner.vdd, folder / "bias_op") if dut == "atarin_analog"
        else f".ic v(xdut.a1)=0 v(xdut.b1)={corner.vdd:.4g}",
    ]
    if dut == "atarin_model":
        lines.append("Vfshift fshift 0 0")
    logicio.write_script(folder, events)
    macro.run_with_retry(folder, "loop.sp", "run.inc", lines,
                         lambda step_ps: f".tran 1p {stop * 1e9:.4f}n 0 {step_ps:.3g}p uic", max_step_ps, stop)
    waves = measure.read_wrdata(folder / "waves.txt", ["ref", "ref_tdc", "a1", "idd"])
    macro.check_length(waves["time"], stop, folder / "waves.txt")
    trace = logicio.read_trace(folder / "logic_trace.csv")
    return waves, trace


def code_changes(trace, first):
    """Changes of the coarse or fine code from trace line `first` on."""
    codes = list(zip(trace["coarse"], trace["fine"]))[first:]
    return sum(1 for before, after in zip(codes, codes[1:]) if before != after)


def held_lock(errors, first, hold=HOLD):
    """First trace line, from `first` on, that starts a hold of `hold` cycles within one LSB
    after which no error exceeds 2 LSB to the end of the run, else None."""
    errors = np.abs(np.asarray(errors[first:], dtype=float))
    for start in range(len(errors) - hold + 1):
        if np.all(errors[start:start + hold] <= 1) and np.all(errors[start:] <= 2):
            return first + start
    return None


def ring_edges(waves):
    """Rising a1 crossings at the middle of its swing, which sits on the ring supply."""
    return measure.ring_crossings(waves["time"], waves["a1"], rising=True)


def true_phase_lsb(waves, sample_edges):
    """DCO phase at each sampling edge from the ring waveform, in TDC LSB (T/8)."""
    edges = ring_edges(waves)
    phases = []
    for t_sample in sample_edges:
        if np.isnan(t_sample):
            phases.append(np.nan)
            continue
        count = np.searchsorted(edges, t_sample)
        if count < 2 or count >= len(edges):
            phases.append(np.nan)
            continue
        last, nxt = edges[count - 1], edges[count]
        phases.append(8 * (count + (t_sample - last) / (nxt - last)))
    return np.asarray(phases)


def sampling_edges(ref_edges, delayed_edges, window_s=0.5 / macro.FREF):
    """The dithered edge that belongs to each reference edge: the first one within half a
    reference period after it, NaN where there is none. The delayed copy can rise once at
    power-up with no reference edge of its own, so the two lists are not matched by index."""
    delayed_edges = np.asarray(delayed_edges, dtype=float)
    samples = []
    for edge in ref_edges:
        after = delayed_edges[(delayed_edges >= edge) & (delayed_edges < edge + window_s)]
        samples.append(after[0] if len(after) else np.nan)
    return np.asarray(samples)


def count_errors(waves, trace, vdd):
    """Cycles whose decoded phase step differs from the waveform's by half a DCO cycle or more.
    The truth is taken at the dithered edge that clocks the TDC and the retime."""
    ref_edges = measure.crossings(waves["time"], waves["ref"], vdd / 2, rising=True)
    delayed = measure.crossings(waves["time"], waves["ref_tdc"], vdd / 2, rising=True)
    truth = true_phase_lsb(waves, sampling_edges(ref_edges, delayed))
    decoded = np.concatenate([[np.nan], np.asarray(trace["dco_phase"], dtype=float)])
    cycles = min(len(truth), len(decoded))
    errors = 0
    checked = 0
    for k in range(1, cycles):
        if np.isnan(truth[k]) or np.isnan(truth[k - 1]) or np.isnan(decoded[k - 1]):
            continue
        step_true = truth[k] - truth[k - 1]
        step_decoded = (decoded[k] - decoded[k - 1]) % 256
        miss = (step_decoded - step_true + 128) % 256 - 128
        checked += 1
        if abs(miss) >= 4:
            errors += 1
    if checked < 8:
        raise SimulationError(f"only {checked} reference cycles could be checked for the count")
    return errors


def edge_line(edge):
    """Trace line that holds the error measured at a reference edge (edge 0 at 2 ns)."""
    return edge - 1


def realigned_phase(trace):
    """Reference phase of the logic on the step's own line, which it took from the DCO phase
    read at the preset."""
    return trace["ref_phase"][edge_line(SMALL_STEP_EDGE)]


def farthest_shift(reads, wrap=256):
    """Index of the shift farthest from the TDC threshold, from the realigned phase read at
    len(reads) equal shifts over one LSB. A later reference reads one LSB more once the shift
    passes the threshold, so the reads step by one once, counting a shift of a whole LSB as the
    first read plus one."""
    count = len(reads)
    rises = [(reads[(k + 1) % count] + (1 if k == count - 1 else 0) - reads[k]) % wrap for k in range(count)]
    if sorted(rises) != [0] * (count - 1) + [1]:
        raise SimulationError(f"the model's realigned phase reads {reads} over one LSB of shift, "
                              f"not a single step of one LSB")
    return (rises.index(1) + count // 2) % count


def realign_shift_s(corner, model, events, lsb_s):
    """Shift of every reference edge, in seconds, that puts the model's realign read farthest
    from a TDC threshold, from short model runs at ALIGN_SHIFTS shifts over one LSB."""
    reads = []
    for k in range(ALIGN_SHIFTS):
        _, trace = loop_run(corner, f"align{k}", "atarin_model", model, events, ALIGN_CYCLES,
                            [(0, k * lsb_s / ALIGN_SHIFTS)], MAX_STEP_PS)
        reads.append(realigned_phase(trace))
    return farthest_shift(reads) * lsb_s / ALIGN_SHIFTS


def small_step_lsb(integral, alpha_codes_per_lsb):
    """Signed reference step that moves the thermometer away from its nearer end, sized so
    that the proportional kick keeps one code from the far end. A later reference edge
    lowers the code."""
    lower = integral >= THERM_MIDDLE
    room = (integral if lower else THERM_TOP - integral) - 1
    size = int(np.clip(np.floor(room / alpha_codes_per_lsb), SMALL_STEP_MIN_LSB, SMALL_STEP_MAX_LSB))
    return size if lower else -size


def phase_error_lsb(waves, vdd, fcw):
    """Phase error of the DCO at each reference edge in TDC LSB, against the baseline before
    the first step. A later reference edge gives a negative error, as in the logic."""
    ref_edges = measure.crossings(waves["time"], waves["ref"], vdd / 2, rising=True)
    ref_edges = ref_edges[ref_edges > macro.FIRST_EDGE_S - 0.5 / macro.FREF]
    phase = true_phase_lsb(waves, ref_edges)
    error = 8 * fcw * np.arange(len(phase)) - phase
    baseline = error[list(BASELINE_EDGES)]
    if np.any(np.isnan(baseline)):
        raise SimulationError("the ring has no phase at the baseline edges")
    return error - float(np.mean(baseline))


def loop_offset(waves, trace, params, corner):
    """Fractional frequency of the transistor run against the fit at the same code, over the
    reference periods before the loop closes. The model gets no part of it; it shows what the
    fixed-code points miss of the ring in the loop."""
    first, last = OFFSET_PERIODS
    lines = range(edge_line(first) - 1, edge_line(last) + 1)
    codes = {(trace["coarse"][line], trace["fine"][line], trace["therm"][line]) for line in lines}
    if len(codes) != 1:
        raise SimulationError(f"the codes change before the loop closes: {sorted(codes)}")
    start = macro.FIRST_EDGE_S + first / macro.FREF
    stop = macro.FIRST_EDGE_S + (last + 1) / macro.FREF
    edges = ring_edges(waves)
    edges = edges[(edges >= start) & (edges < stop)]
    if len(edges) < 8:
        raise SimulationError("the ring has too few edges before the loop closes")
    f_transistor = (len(edges) - 1) / (edges[-1] - edges[0])
    f_model = fit.model_frequency(params, *codes.pop(), corner.vdd, corner.temp)[0]
    return f_transistor / f_model - 1


def agreement(transistor, model, edge):
    """Difference of the two phase responses over the window after a step, against the
    transistor response, in percent."""
    response_t = transistor[edge:edge + RESPONSE_CYCLES]
    response_m = model[edge:edge + RESPONSE_CYCLES]
    n = min(len(response_t), len(response_m))
    if n < RESPONSE_CYCLES or np.any(np.isnan(response_t)) or np.any(np.isnan(response_m)):
        raise SimulationError(f"no whole {RESPONSE_CYCLES}-cycle phase response after edge {edge}")
    return difference_pct(response_t, response_m), response_t, response_m


def detector_agreement(transistor, model, edge, cycles=TRACED_CYCLES):
    """The same comparison on the detector's own error, which carries its quantization."""
    line = edge_line(edge)
    response_t = np.asarray(transistor["error_lsb"][line:line + cycles], dtype=float)
    response_m = np.asarray(model["error_lsb"][line:line + cycles], dtype=float)
    if min(len(response_t), len(response_m)) < cycles:
        raise SimulationError(f"only {min(len(response_t), len(response_m))} cycles were traced after edge {edge}")
    return difference_pct(response_t, response_m)


def difference_pct(response_t, response_m):
    return 100 * np.linalg.norm(response_t - response_m) / np.linalg.norm(response_t)


def step_sign_ok(response, therm, small):
    """The first correction after the step has the step's sign: a later reference edge gives a
    negative error and lowers the thermometer, and the error shrinks over the window. The logic
    registers the error before the filter, so the thermometer answers on the line after the
    step's own."""
    line = edge_line(SMALL_STEP_EDGE)
    sign = -int(np.sign(small))
    return int(np.sign(response[0]) == sign and np.sign(therm[line + 1] - therm[line]) == sign
               and abs(response[-1]) < abs(response[0]))


def settle_run(corner, model, code):
    """Behavioural settle from preset codes with a frequency and a phase error. Returns the
    trace, the first line of the held lock and the settled state as a preset."""
    coarse, fine = code
    k_mhz, f_mhz = gains_mhz(model, code, corner)
    preset = {"coarse": coarse, "fine": fine, "integral": SETTLE_INTEGRAL, "k": k_mhz, "f": f_mhz,
              "step_ps": fit.dither_step_s(model) * 1e12}
    events = [(0.3, "fcw", FCW), (0.3, "preset", preset)]
    lsb_s = 1 / (FCW * macro.FREF * 8)
    _, trace = loop_run(corner, "settle", "atarin_model", model, events, SETTLE_CYCLES,
                        [(SETTLE_STEP_EDGE, SETTLE_STEP_LSB * lsb_s)], SETTLE_MAX_STEP_PS)
    lock_line = held_lock(trace["error_lsb"], edge_line(SETTLE_STEP_EDGE))
    state = {"coarse": trace["coarse"][-1], "fine": trace["fine"][-1],
             "integral": float(np.mean(trace["integral"][-HOLD:])),
             "step_ps": float(np.mean(trace["step_lsb"][-HOLD:])) / (8 * FCW * macro.FREF) * 1e12}
    return trace, lock_line, state


def gains_mhz(model, code, corner):
    """Thermometer step and fine step of the fit at a code, in MHz, as the logic's K and F."""
    def frequency(fine, therm):
        return fit.model_frequency(model, code[0], fine, therm, corner.vdd, corner.temp)[0]

    k_mhz = (frequency(code[1], 15) - frequency(code[1], 0)) / 15 / 1e6
    f_mhz = abs(frequency(code[1], 7) - frequency(macro.fine_neighbour(code[1]), 7)) / 1e6
    return k_mhz, f_mhz


def lock_segments(lock, neighbour, guess_hz):
    """Sampled points at the predicted lock code's thermometer ends and at its neighbour's middle."""
    codes = [lock + (0,), lock + (THERM_TOP,)] + ([neighbour + (7,)] if neighbour != lock else [])
    return [macro.Segment(code, guess_hz, weight=macro.LOCK_WEIGHT, sampled=True) for code in codes]


def fine_codes_around(fine):
    """A fine code and its neighbours within 0 to 31."""
    return sorted({max(fine - 1, 0), fine, min(fine + 1, 31)})


def start_segments(start, guess_hz):
    """Sampled points at a settle's start code, its thermometer ends, and at both fine neighbours'
    middle."""
    codes = [start + (0,), start + (THERM_TOP,)]
    codes += [(start[0], fine, 7) for fine in fine_codes_around(start[1]) if fine != start[1]]
    return [macro.Segment(code, guess_hz, weight=macro.LOCK_WEIGHT, sampled=True) for code in codes]


def settled_segments(state, guess_hz):
    """Sampled points that the comparison needs at the settled code: the thermometer code in use
    and the end that the step moves it toward."""
    therm = int(round(state["integral"]))
    far = 0 if state["integral"] >= THERM_MIDDLE else THERM_TOP
    code = (state["coarse"], state["fine"])
    return [macro.Segment(code + (t,), guess_hz, weight=macro.LOCK_WEIGHT, sampled=True) for t in sorted({therm, far})]


def main():
    corner = macro.Corner("loop")
    corner.run_dir.mkdir(parents=True, exist_ok=True)

    # transistors: the spread of codes, the dither delay and a first fit
    first_fit, points, delays = macro.measure_spread(corner)
    dither = fit.dither_params(delays)
    # The buffer's delay sets where the TDC samples the ring within an LSB
    dither["ref_delay"] = macro.reference_delay(corner)
    lock = macro.lock_code(first_fit, FCW * macro.FREF, corner.vdd, corner.temp)
    print(f"coarse_code = {lock[0]}")
    print(f"fine_code = {lock[1]}")
    print(f"dither_step_ps = {fit.dither_step_s(dither) * 1e12:.3f}")
    print(f"ref_delay_ps = {dither['ref_delay'] * 1e12:.2f}")

    # The predicted code and its fine neighbour across the target, with the reference running,
    # because the spread of codes misses the lock frequency by up to a fine step.
    target = FCW * macro.FREF
    guess = fit.model_frequency(first_fit, *lock, 7, corner.vdd, corner.temp)[0]
    neighbour = (lock[0], int(np.clip(lock[1] + (1 if guess > target else -1), 0, 31)))
    extra, _, _ = macro.segment_run(corner, "lock", lock_segments(lock, neighbour, guess), None, MAX_STEP_PS)
    points += extra
    measured = {lock, neighbour}
    model = fit.fit_oscillator(points)
    model.update(dither)

    # Settle on the fit, measure the settled code with the reference running and fit again,
    # until the settle ends on a code that is measured. No run here uses the transistor loop.
    # Every round starts on the refit's lock code, measured with both fine neighbours first when
    # the refit has moved it. A settle started where the last one ended would take the same
    # re-acquisition step again from there and walk off the measured codes.
    start = macro.lock_code(model, target, corner.vdd, corner.temp)
    if start not in measured:
        guess = fit.model_frequency(model, *start, 7, corner.vdd, corner.temp)[0]
        extra, _, _ = macro.segment_run(corner, "start", start_segments(start, guess), None, MAX_STEP_PS)
        points += extra
        measured |= {(start[0], fine) for fine in fine_codes_around(start[1])}
        model = fit.fit_oscillator(points)
        model.update(dither)
    for round_index in range(SETTLE_ROUNDS):
        trace, lock_line, state = settle_run(corner, model, start)
        code = (state["coarse"], state["fine"])
        if code in measured:
            break
        guess = fit.model_frequency(model, *code, 7, corner.vdd, corner.temp)[0]
        extra, _, _ = macro.segment_run(corner, f"settled{round_index}", settled_segments(state, guess), None,
                                        MAX_STEP_PS)
        points += extra
        measured.add(code)
        model = fit.fit_oscillator(points)
        model.update(dither)
    else:
        raise SimulationError(f"the settle still ends on an unmeasured code after {SETTLE_ROUNDS} rounds")
    print(f"settle_lock_cycle = {lock_line + 1 if lock_line is not None else -1}")
    settled = (state["coarse"], state["fine"])
    if SETTLE_ONLY:
        print(f"settle_fcw = {FCW}")
        print(f"settle_code_changes = {code_changes(trace, edge_line(SETTLE_STEP_EDGE))}")
        print(f"settled_coarse = {settled[0]}")
        print(f"settled_fine = {settled[1]}")
        summary = {"fcw": FCW, "lock": lock, "settled": settled, "fit": model, "settle_lock_line": lock_line,
                   "error_lsb": trace["error_lsb"], "coarse": trace["coarse"], "fine": trace["fine"],
                   "therm": trace["therm"], "cpu_seconds": CPU_SECONDS}
        (corner.run_dir / "settle_summary.json").write_text(json.dumps(summary, indent=1, default=float))
        for run, seconds in CPU_SECONDS.items():
            print(f"cpu_{run}_s = {seconds:.1f}")
        print(f"cpu_total_s = {sum(CPU_SECONDS.values()):.1f}")
        return
    k_mhz, f_mhz = gains_mhz(model, settled, corner)
    base = fit.model_frequency(model, *settled, 7, corner.vdd, corner.temp)[0]
    print(f"f_base_ghz = {base / 1e9:.4f}")
    print(f"therm_step_mean_mhz = {k_mhz:.3f}")

    # transistors from the settled state, and the model on the same stimulus
    lsb_s = 1 / (FCW * macro.FREF * 8)
    start = dict(state, k=k_mhz, f=f_mhz)
    alpha = logicio.ALPHA_NUMERATOR / round(k_mhz * logicio.K_PER_MHZ) / 256
    small = small_step_lsb(state["integral"], alpha)
    events = [(0.3, "fcw", FCW), (0.3, "preset", start)]
    shift_s = realign_shift_s(corner, model, events, lsb_s)
    steps = [(0, shift_s), (SMALL_STEP_EDGE, small * lsb_s)]
    waves, transistor = loop_run(corner, "transistor", "atarin_analog", model, events, TRANSISTOR_CYCLES, steps,
                                 MAX_STEP_PS)
    model_waves, behavioural = loop_run(corner, "model", "atarin_model", model, events, TRANSISTOR_CYCLES, steps,
                                        MAX_STEP_PS)
    offset = loop_offset(waves, transistor, model, corner)

    errors = count_errors(waves, transistor, corner.vdd)
    phase_t = phase_error_lsb(waves, corner.vdd, FCW)
    phase_m = phase_error_lsb(model_waves, corner.vdd, FCW)
    residual_pct, response_t, response_m = agreement(phase_t, phase_m, SMALL_STEP_EDGE)

    # The code on trace line L drives the ring from edge L + 2, so edge L + 3 is the first to
    # carry the loop's correction, whatever the datapath's latency.
    direction = -int(np.sign(small))
    acting_edge = min(response.first_response_line(trace["therm"], edge_line(SMALL_STEP_EDGE), direction)
                      for trace in (transistor, behavioural)) + 3
    agreement_pct = response.correction_difference_pct(phase_t, phase_m, -small, acting_edge,
                                                       SMALL_STEP_EDGE + RESPONSE_CYCLES)
    detector_pct = detector_agreement(transistor, behavioural, SMALL_STEP_EDGE)
    therm = transistor["therm"]
    sign_ok = step_sign_ok(response_t, therm, small)
    small_therm = therm[edge_line(SMALL_STEP_EDGE):edge_line(SMALL_STEP_EDGE) + TRACED_CYCLES]
    if len(small_therm) < TRACED_CYCLES:
        raise SimulationError(f"only {len(small_therm)} thermometer codes were traced after the step")
    therm_clear = int(min(small_therm) > 0 and max(small_therm) < THERM_TOP)
    codes_held = int(set(transistor["coarse"]) == {settled[0]} and set(transistor["fine"]) == {settled[1]})

    # mean supply power over the whole reference cycles after the step
    step_time = macro.FIRST_EDGE_S + SMALL_STEP_EDGE / macro.FREF
    power_mw = 1e3 * corner.vdd * measure.mean_between(
        waves["time"], -waves["idd"], step_time, macro.FIRST_EDGE_S + TRANSISTOR_CYCLES / macro.FREF)
    locked = int(lock_line is not None and errors == 0 and sign_ok == 1)

    summary = {"lock": lock, "settled": settled, "first_fit": first_fit, "fit": model, "points": points,
               "dither_delays_s": delays, "settle_lock_line": lock_line, "small_step_lsb": small,
               "agreement_acting_edge": acting_edge, "reference_shift_lsb": shift_s / lsb_s,
               "phase_lsb_transistor": response_t.tolist(), "phase_lsb_model": response_m.tolist(),
               "error_lsb_transistor": transistor["error_lsb"], "error_lsb_model": behavioural["error_lsb"],
               "therm_transistor": therm, "therm_model": behavioural["therm"], "cpu_seconds": CPU_SECONDS}
    (corner.run_dir / "loop_summary.json").write_text(json.dumps(summary, indent=1, default=float))
    print(f"settled_coarse = {settled[0]}")
    print(f"settled_fine = {settled[1]}")
    print(f"settled_off_lock_code = {int(settled != lock)}")
    print(f"codes_held = {codes_held}")
    print(f"loop_offset_pct = {100 * offset:.4f}")
    print(f"count_errors = {errors}")
    print(f"sign_ok = {sign_ok}")
    print(f"small_step_lsb = {small}")
    print(f"reference_shift_lsb = {shift_s / lsb_s:.3f}")
    print(f"small_step_therm_clear = {therm_clear}")
    print(f"agreement_pct = {agreement_pct:.2f}")
    print(f"agreement_residual_pct = {residual_pct:.2f}")
    print(f"agreement_acting_edge = {acting_edge}")
    print(f"agreement_detector_pct = {detector_pct:.2f}")
    print(f"power_mw = {power_mw:.3f}")
    print(f"locked = {locked}")
    for run, seconds in CPU_SECONDS.items():
        print(f"cpu_{run}_s = {seconds:.1f}")
    print(f"cpu_total_s = {sum(CPU_SECONDS.values()):.1f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, fit.FitError, ValueError, OSError) as failure:
        print(f"loop: {failure}", file=sys.stderr)
        sys.exit(1)
