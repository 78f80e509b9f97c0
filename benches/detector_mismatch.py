"""Detector decision points and clock duty cycle over fixed seeds of threshold mismatch, at tt."""

import argparse
import json
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import tdc_sweep as sweep  # noqa: E402
from atarin import measure, mismatch, tuning  # noqa: E402
from atarin.macro import (  # noqa: E402
    CPU_SECONDS, SimulationError, check_length, code_levels, read_bias_point, run_ngspice)

ROOT = Path(__file__).resolve().parents[1]
MACRO = "atarin_analog"
KEPT = ("bias", "dco", "refbuf", "ref_dither", "strongarm", "outbuf")
CELLS = [cell for cell in sweep.CELLS if cell != MACRO] + [MACRO]
SEEDS = (101, 202, 303, 404, 505, 606, 707, 808)
CORNER = "tt"

RING = sweep.RING
TDC = sweep.TDC
VECTORS = RING + ["ref"] + TDC + ["clk_out"]

# The sweep's code at tt, and the 3 and 4 GHz codes of the oscillator bench at tt
DETECTOR_CODE = (sweep.COARSE[CORNER], 0, 7)
DUTY_CODES = {"4g": ((4, 4, 7), 4.0e9), "3g": ((9, 10, 7), 3.0e9)}
DUTY_TOLERANCE = 0.03
DUTY_SETTLE_NS = 0.5
DUTY_CYCLES = 5

# The warm-up edge comes later than the sweep's, because mismatch slows some seeds' rings by
# 11% or more and the period is fitted to 8 settled cycles before it. A slower ring runs its
# warm-up again with the edge placed from the period it measured.
WARMUP_NS = 4.6
WARMUP_TAIL_NS = 1.0

# Bisection of each boundary, all eight in one run a pass. The advance of a reference edge is how
# far it precedes its ring pair's crossing. The window covers the sweep's decision points at tt
# (5.3 to 9.5 ps ahead of the crossing) with room for the offsets.
LEAD_CENTRE_PS = sweep.APERTURE_PS[CORNER]
LEAD_HALF_WINDOW_PS = 8.0
PASSES = 5
MAX_STEP_PS = 2


# Netlists

def cell_text():
    """The macro's cells as one netlist."""
    return "".join((ROOT / "circuits" / f"{cell}.sp").read_text() for cell in CELLS)


def kept_instances(subckts):
    """The macro's instances of the kept cells, as (instance, nodes, cell), and its wire loads
    on their nets."""
    instances, loads, nets = [], [], set()
    for _, words in subckts[MACRO].lines:
        if words[0][0] in "xX" and words[-1] in KEPT:
            instances.append((words[0], [node for node in words[1:-1]], words[-1]))
            nets.update(words[1:-1])
    for _, words in subckts[MACRO].lines:
        if words[0][0] in "cC" and set(words[1:3]) <= nets | {"vss"}:
            loads.append(words)
    missing = [cell for cell in KEPT if cell not in {cell for _, _, cell in instances}]
    if missing:
        raise SimulationError(f"{MACRO} has no instance of {', '.join(missing)}")
    return instances, loads


def drawn_cells(subckts, instances, seed):
    """A flat copy of each instance's cell with its own threshold draws, from the seed and the
    instance's place in the macro. Seed None draws nothing (every delvtrand 0)."""
    copies = {}
    for index, (instance, _, cell) in enumerate(instances):
        sigma = 0.0 if seed is None else mismatch.SIGMA_V
        text, _ = mismatch.mismatch_subckt(subckts, cell, f"{cell}_{instance.lower()}", [seed or 0, index], sigma)
        copies[instance] = (f"{cell}_{instance.lower()}", text)
    return copies


def node(name):
    return "0" if name == "vss" else name


def slice_lines(instances, loads, copies):
    lines = [f"{instance} {' '.join(node(name) for name in nodes)} {copies[instance][0]}"
             for instance, nodes, _ in instances]
    return lines + [f"{words[0]} {node(words[1])} {node(words[2])} {' '.join(words[3:])}" for words in loads]


# Runs

def setup(folder, setting, cells):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(f"osdi {sweep.PDK / 'asap7/models/osdi/bsimcmg.osdi'}\nset num_threads=1\n")
    header = sweep.corner_lines(setting)[:3]
    (folder / "signoff.inc").write_text("\n".join(header + [cells]) + "\n")


def bias_point(folder, setting, copies):
    """The drawn bias at its own operating point."""
    name, text = copies["xbias"]
    setup(folder, setting, text.replace(f".subckt {name} ", ".subckt bias ").replace(f".ends {name}", ".ends bias"))
    (folder / "bias_op.inc").write_text(f"Vdd vdd 0 {setting['vdd']}\n")
    log = run_ngspice(folder, "bias_op.sp")
    return read_bias_point(log)


def stepped_codes(segments, vdd):
    """Code sources held at each (start_s, code) in turn."""
    lines = []
    for name in code_levels(0, 0, 0, level=1):
        points = []
        for start, code in segments:
            level = code_levels(*code, level=1)[name] * vdd
            if points and points[-1][1] != level:
                points += [(start, points[-1][1]), (start + 10e-12, level)]
            elif not points:
                points.append((0.0, level))
        body = " ".join(f"{t:.6e} {v:.6g}" for t, v in points)
        lines.append(f"V{name[1:]} {name[1:]} 0 PWL({body})")
    return lines


def simulate(folder, setting, copies, slice_, bias, sources, stop_s, codes):
    stop_s = math.ceil(stop_s * 1e13 - 1e-6) / 1e13
    setup(folder, setting, "".join(text for _, text in copies.values()))
    (folder / "driver.sp").write_text(sweep.driver_netlist())
    lines = [".include driver.sp", "Vdd vdd 0 {vdd}", "Vpark park 0 0", *stepped_codes(codes, setting["vdd"]),
             sweep.reference_source(sources, sweep.HIGH_PS * 1e-12),
             "Xdriver 0 vdd refsource refdriven BUFx2_ASAP7_75t_L", "Rdriver refdriven ref_in {200*rscale}",
             *slice_, "Cspine clk_out 0 {40f*cscale}", *[f"C{net} {net} 0 1f" for net in TDC],
             ".ic v(vdd)={vdd} v(a1)=0 v(b1)={vdd} " + " ".join(f"v({name})={volts:.5g}" for name, volts in bias.items()),
             f".tran 1p {stop_s * 1e9:.4f}n 0 {MAX_STEP_PS}p uic"]
    (folder / "run.inc").write_text("\n".join(lines) + "\n")
    run_ngspice(folder, "detector_mismatch.sp", stop_s)
    waves = measure.read_wrdata(folder / "waves.txt", VECTORS, single_scale=True)
    check_length(waves["time"], stop_s, folder / "waves.txt")
    keep = measure.distinct_times(waves["time"])
    return {name: values[keep] for name, values in waves.items()}


def cut(waves, stop_s):
    inside = waves["time"] <= stop_s
    return {name: values[inside] for name, values in waves.items()}


# Bisection

def outcome(decoded, boundary):
    """True where the flop read the ring past the boundary's crossing (octant boundary), False
    where it read the octant before it. Any other octant is an error."""
    if decoded == boundary:
        return True
    if decoded == (boundary - 1) % 8:
        return False
    raise SimulationError(f"octant {decoded} read at boundary {boundary}")


def narrowed(bracket, lead_ps, past):
    """Bracket (low, high) of the decision lead after one read at lead_ps. A read past the
    crossing has the decision point above its lead, one before it below. A read that contradicts
    the bracket fails."""
    low, high = bracket
    if past:
        if lead_ps >= high:
            raise SimulationError(f"read past the crossing at a lead of {lead_ps:.3f} ps, above {high:.3f} ps")
        return max(low, lead_ps), high
    if lead_ps <= low:
        raise SimulationError(f"read before the crossing at a lead of {lead_ps:.3f} ps, below {low:.3f} ps")
    return low, min(high, lead_ps)


def aim(bracket, miss_ps):
    """Target lead of the next read: the bracket's midpoint, less the miss of the same boundary's
    read in the pass before. Every pass places its edges the same way, so an edge lands about
    as far from its target as in the pass before (up to 2 ps late on the eighth edge of a ring
    at 2.1 GHz)."""
    return (bracket[0] + bracket[1]) / 2 - miss_ps


def plan(start, targets, warmup_ns=WARMUP_NS):
    """Source edges of one pass, targets [(boundary, lead_ps)] in phase order, on the p0 edges
    predicted from the end of the warm-up run, as the sweep places them."""
    period = start["period"]
    phases = [start["octant_edges"][boundary] - lead * 1e-12 for boundary, lead in targets]
    cycle = int(np.ceil((start["warmup_ref"] - start["last_p0"]) / period)) + sweep.CYCLES_PER_REF
    sources = [warmup_ns * 1e-9]
    for k, phase in enumerate(phases):
        if k:
            cycle += sweep.CYCLES_PER_REF + int(phase < phases[k - 1])
        sources.append(start["last_p0"] + cycle * period + k * start["kick"] + phase - start["delay"])
    return sources, sources[-1] + start["delay"] + sweep.CYCLES_PER_REF * period + 20e-12


def reads(waves, targets, stop_s, vdd):
    """Lead in ps and the side read at every pass edge, [(boundary, lead_ps, past)]."""
    edges = sweep.phase_edges(waves)
    ref_edges = sweep.reference_edges(waves, vdd)
    if len(ref_edges) != len(targets) + 1:
        raise SimulationError(f"{len(ref_edges)} reference edges in the pass, expected {len(targets) + 1}")
    read_times = list(ref_edges[2:] - sweep.READ_BEFORE_PS * 1e-12) + [stop_s - 1e-12]
    found = []
    for (boundary, _), t_ref, t_read in zip(targets, ref_edges[1:], read_times):
        bits, undecided = sweep.sample(waves, TDC, t_read, vdd)
        if undecided:
            raise SimulationError(f"{undecided} flops undecided at {t_read * 1e9:.4f} ns")
        crossing = edges[boundary][np.argmin(np.abs(edges[boundary] - t_ref))]
        found.append((boundary, (crossing - t_ref) * 1e12, outcome(sweep.octant_of(bits), boundary)))
    return found


def decision_points(brackets, window):
    """Midpoint of each boundary's bracket. A bracket that still has an edge of the window was
    never read on that side, so its point may lie outside it, and it fails."""
    points = {}
    for boundary, (low, high) in sorted(brackets.items()):
        if low == window[0] or high == window[1]:
            raise SimulationError(f"boundary {boundary}: decision lead not inside {window[0]:.2f} to {window[1]:.2f} ps")
        points[boundary] = (low + high) / 2
    return points


# One seed

def run_seed(out, setting, subckts, instances, loads, seed):
    tag = "nominal" if seed is None else f"seed{seed}"
    folder = out / tag
    copies = drawn_cells(subckts, instances, seed)
    slice_ = slice_lines(instances, loads, copies)
    vdd = setting["vdd"]
    bias = bias_point(folder / f"{tag}_bias_op", setting, copies)

    # warm-up edge, then the duty cycle at the 3 and 4 GHz codes
    duty_holds = {name: DUTY_SETTLE_NS * 1e-9 + (DUTY_CYCLES + 1.2) / f_hz for name, (_, f_hz) in DUTY_CODES.items()}

    def warmup(name, warmup_ns):
        duty_start = (warmup_ns + WARMUP_TAIL_NS) * 1e-9
        codes, time = [(0.0, DETECTOR_CODE)], duty_start
        for code_name, (code, _) in DUTY_CODES.items():
            codes.append((time, code))
            time += duty_holds[code_name]
        waves = simulate(folder / name, setting, copies, slice_, bias, [warmup_ns * 1e-9], time, codes)
        return waves, duty_start

    warmup_ns = WARMUP_NS
    first, duty_start = warmup(f"{tag}_warmup", warmup_ns)
    try:
        start = sweep.ring_start(cut(first, duty_start), vdd, warmup_ns)
    except SimulationError as failure:
        warmup_ns = sweep.warmup_edge_ns(first, WARMUP_NS)
        if warmup_ns <= WARMUP_NS:
            raise
        print(f"{tag}: {failure}, warm-up edge moved to {warmup_ns:g} ns", flush=True)
        first, duty_start = warmup(f"{tag}_warmup_later", warmup_ns)
        start = sweep.ring_start(cut(first, duty_start), vdd, warmup_ns)
    duty, frequency = {}, {}
    time = duty_start
    for name, (_, f_hz) in DUTY_CODES.items():
        window = (time + DUTY_SETTLE_NS * 1e-9, time + duty_holds[name])
        duty[name] = tuning.duty_cycle(first["time"], first["clk_out"], vdd / 2, *window)
        frequency[name] = sweep_frequency(first, *window)
        time += duty_holds[name]

    window = (LEAD_CENTRE_PS - LEAD_HALF_WINDOW_PS, LEAD_CENTRE_PS + LEAD_HALF_WINDOW_PS)
    brackets = {boundary: window for boundary in range(8)}
    misses = dict.fromkeys(range(8), 0.0)
    history = []
    for number in range(PASSES):
        targets = [(boundary, aim(brackets[boundary], misses[boundary])) for boundary in range(8)]
        sources, stop = plan(start, targets, warmup_ns)
        waves = simulate(folder / f"{tag}_pass{number}", setting, copies, slice_, bias, sources, stop, [(0.0, DETECTOR_CODE)])
        for (_, target), (boundary, lead, past) in zip(targets, reads(waves, targets, stop, vdd)):
            brackets[boundary] = narrowed(brackets[boundary], lead, past)
            misses[boundary] = lead - target
            history.append({"pass": number, "boundary": boundary, "target_ps": target, "lead_ps": lead, "past": past})
    points = decision_points(brackets, window)
    cpu = sum(seconds for name, seconds in CPU_SECONDS.items() if name.startswith(f"{tag}_"))
    result = {"seed": seed, "period_ps": start["period"] * 1e12, "warmup_ns": warmup_ns, "points_ps": points,
              "resolution_ps": max((high - low) / 2 for low, high in brackets.values()),
              "duty_pct": duty, "duty_f_hz": frequency, "history": history, "cpu_s": cpu}
    (folder / "result.json").write_text(json.dumps(result, indent=1, default=float))
    print(f"{tag} done: {cpu:.0f} CPU-s, resolution {result['resolution_ps']:.2f} ps", flush=True)
    return result


def sweep_frequency(waves, t_start, t_stop):
    return tuning.ring_frequency(waves["time"], {name: waves[name] for name in RING}, t_start, t_stop, 1)


# Figures

def offsets(nominal, seeds):
    """Offset of every seed's decision points from the nominal ones, in ps and in LSB of the
    seed's own period, {seed: {boundary: (ps, lsb)}}."""
    table = {}
    for seed, result in seeds.items():
        if set(result["points_ps"]) != set(nominal["points_ps"]):
            raise SimulationError(f"seed {seed} has boundaries {sorted(result['points_ps'])}, "
                                  f"the nominal run {sorted(nominal['points_ps'])}")
        lsb_ps = result["period_ps"] / 8
        table[seed] = {boundary: (point - nominal["points_ps"][boundary],
                                  (point - nominal["points_ps"][boundary]) / lsb_ps)
                       for boundary, point in result["points_ps"].items()}
    return table


def offset_statistics(table):
    """Worst offset as (seed, boundary, ps, lsb), by magnitude in LSB, and the rms in ps and LSB."""
    flat = [(seed, boundary, ps, lsb) for seed, row in table.items() for boundary, (ps, lsb) in row.items()]
    if not flat:
        raise SimulationError("no offsets")
    values = np.array([[ps, lsb] for _, _, ps, lsb in flat], dtype=float)
    if not np.isfinite(values).all():
        raise SimulationError("an offset is not finite")
    worst = max(flat, key=lambda item: abs(item[3]))
    rms = np.sqrt(np.mean(values ** 2, axis=0))
    return worst, float(rms[0]), float(rms[1])


def duty_statistics(values):
    """Mean, sample sigma and the value farthest from 50% of the seeds' duty cycles."""
    values = np.asarray(list(values), dtype=float)
    if len(values) < 2 or not np.isfinite(values).all():
        raise SimulationError(f"duty cycles {values} are not two or more finite values")
    return float(values.mean()), float(values.std(ddof=1)), float(values[np.argmax(np.abs(values - 50))])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("--seeds", default=",".join(str(seed) for seed in SEEDS))
    args = parser.parse_args()
    seeds = [int(seed) for seed in args.seeds.split(",") if seed]
    setting = dict(sweep.CORNERS[CORNER])
    subckts = mismatch.read_subckts(cell_text())
    instances, loads = kept_instances(subckts)
    args.out.mkdir(parents=True, exist_ok=True)

    # A seed that fails is reported and the others run on, and the run fails at the end
    jobs = int(os.environ.get("ATARIN_NGSPICE_JOBS", "3"))
    results, failed = {}, {}
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {seed: pool.submit(run_seed, args.out, setting, subckts, instances, loads, seed)
                   for seed in [None] + seeds}
        for seed, future in futures.items():
            try:
                results[seed] = future.result()
            except (SimulationError, ValueError, OSError) as failure:
                failed[seed] = str(failure)
                print(f"{'nominal' if seed is None else f'seed {seed}'} failed: {failure}", flush=True)
    if None in failed or len(results) < 3:
        raise SimulationError(f"{len(failed)} of {len(futures)} runs failed, too few to compare")
    nominal = results.pop(None)

    for name, (_, target) in DUTY_CODES.items():
        if abs(nominal["duty_f_hz"][name] / target - 1) > DUTY_TOLERANCE:
            raise SimulationError(f"the {name} code runs at {nominal['duty_f_hz'][name] / 1e9:.4f} GHz")
    table = offsets(nominal, results)
    (worst_seed, worst_boundary, worst_ps, worst_lsb), rms_ps, rms_lsb = offset_statistics(table)

    print(f"nominal: {1e3 / nominal['period_ps']:.4f} GHz, decision leads "
          + " ".join(f"{nominal['points_ps'][n]:.2f}" for n in range(8)) + " ps, "
          + ", ".join(f"duty {name} {value:.2f}%" for name, value in nominal["duty_pct"].items())
          + f", {nominal['cpu_s']:.0f} CPU-s")
    for seed, row in table.items():
        result = results[seed]
        print(f"seed {seed}: {1e3 / result['period_ps']:.4f} GHz, offsets "
              + " ".join(f"{ps:+.2f}" for ps, _ in row.values()) + " ps, "
              + ", ".join(f"duty {name} {value:.2f}%" for name, value in result["duty_pct"].items())
              + f", {result['cpu_s']:.0f} CPU-s")
    figures = {"offset_worst_ps": worst_ps, "offset_worst_lsb": worst_lsb, "offset_worst_seed": worst_seed,
               "offset_worst_boundary": worst_boundary, "offset_rms_ps": rms_ps, "offset_rms_lsb": rms_lsb,
               "resolution_max_ps": max(result["resolution_ps"] for result in [nominal, *results.values()])}
    for name in DUTY_CODES:
        mean, sigma, worst = duty_statistics(result["duty_pct"][name] for result in results.values())
        figures.update({f"duty_{name}_mean_pct": mean, f"duty_{name}_sigma_pct": sigma, f"duty_{name}_worst_pct": worst,
                        f"duty_{name}_nominal_pct": nominal["duty_pct"][name]})
    figures["cpu_nominal_s"] = nominal["cpu_s"]
    figures["cpu_seeds_s"] = sum(result["cpu_s"] for result in results.values())
    (args.out / "detector_mismatch.json").write_text(json.dumps(
        {"nominal": nominal, "seeds": results, "failed": failed, "offsets": table, "figures": figures},
        indent=1, default=float))
    for name, value in figures.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    if failed:
        raise SimulationError(f"seeds {', '.join(str(seed) for seed in failed)} failed, the figures hold "
                              f"{len(results)} of {len(seeds)} seeds")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, ValueError, OSError) as failure:
        print(f"detector_mismatch: {failure}", file=sys.stderr)
        sys.exit(1)
