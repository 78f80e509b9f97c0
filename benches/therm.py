"""Thermometer bench: every thermometer step at the 4 GHz band, over fixed seeds of threshold mismatch."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path
from typing import Callable, NamedTuple

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from atarin import macro, measure, mismatch  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
LEVEL = ROOT / "circuits" / "dco.sp"
DECK = "therm.sp"
OSCILLATOR = "dco"
DRAWN = "dco_drawn"
RING_NODES = ("a1", "a2", "a3", "a4", "b1", "b2", "b3", "b4")

TARGET_HZ = 4.0e9
BAND_TOLERANCE = 0.01
SEEDS = (101, 202, 303, 404, 505, 606, 707, 808)
THERM_MIDDLE = 7

# Time steps and stimulus
STEPS_PER_CYCLE = 50
RAMP_S = 10e-12
PARK_RELEASE_S = 0.2e-9
TAIL_S = 20e-12

# Band search at the nominal thresholds. The fit run's first code runs near 7 GHz, so its
# step is 50 a cycle of 8 GHz; the check runs stay within 15% of the target. A span holds two
# periods, so at least one whole cycle, of any fit code down to 2.5 GHz.
FIT_STEP_PS = 2.5
FIT_SETTLE_S = 0.4e-9
FIT_SPAN_S = 0.8e-9
CHECK_STEP_PS = 4.3
CHECK_SETTLE_S = 0.6e-9
CHECK_SPAN_S = 0.75e-9
SEARCH_START_S = 2.0e-9
SEARCH_TRIES = 4

# Seed runs hold every thermometer code in one transient. The ring's frequency drifts for
# about 6 ns after park is released (2.4 MHz, most of it in the first 4 ns), so the first
# code is measured just before 6 ns. A code step settles within two cycles.
# Every code is read from the rising and falling edges of all eight ring nodes. Their time-grid
# errors partly cancel, so five cycles read as closely as ten cycles of a1's rising edges did.
# The ring keeps drifting up by about 0.024 MHz a ns for the whole run, so every step reads
# high by that rate times the hold (0.05 MHz at 8.5 cycles).
START_S = 6.0e-9
SETTLE_CYCLES = 3
MEASURE_CYCLES = 5


class SimulationError(RuntimeError):
    pass


# Oscillator ports and code sources

def code_ports(ports):
    """Coarse, fine and thermometer ports of the oscillator, in bit order."""
    groups = {"c": [], "f": [], "t": []}
    for port in ports:
        found = re.fullmatch(r"([cft])(\d+)", port)
        if found:
            groups[found[1]].append((int(found[2]), port))
        elif not re.fullmatch(r"vdd|vss|pbias|park|vring|[ab]\d+", port):
            raise SimulationError(f"oscillator port {port} has no source in the therm bench")
    for letter, bits in groups.items():
        if not bits or [index for index, _ in sorted(bits)] != list(range(len(bits))):
            raise SimulationError(f"oscillator ports {letter}0..{letter}N are missing or not contiguous")
    return {letter: [port for _, port in sorted(bits)] for letter, bits in groups.items()}


def port_levels(ports, coarse, fine, therm, vdd):
    levels = {port: vdd * bit for port, bit in zip(ports["c"], mismatch.code_bits(coarse, len(ports["c"])))}
    levels.update({port: vdd * bit for port, bit in zip(ports["f"], mismatch.code_bits(fine, len(ports["f"])))})
    levels.update({port: vdd * (index < therm) for index, port in enumerate(ports["t"])})
    return levels


def stepped_source(port, values, starts):
    points = [(0.0, values[0])]
    for index in range(1, len(values)):
        if values[index] != values[index - 1]:
            points += [(starts[index], values[index - 1]), (starts[index] + RAMP_S, values[index])]
    if len(points) == 1:
        return f"V{port} {port} 0 {values[0]:.6g}"
    return f"V{port} {port} 0 PWL(" + " ".join(f"{t:.6e} {v:.6g}" for t, v in points) + ")"


# One ngspice run

def run_codes(corner, folder, oscillator, all_ports, ports, codes, settles, spans, max_step_ps):
    """Runs the codes (coarse, fine, therm) one after the other in one transient. Each code is
    held for its settle and then measured over its span. Returns the frequencies in Hz and
    the CPU seconds."""
    folder.mkdir(parents=True, exist_ok=True)
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    (folder / ".spiceinit").write_text(
        f"osdi {pdk / 'asap7/models/osdi/bsimcmg.osdi'}\nset num_threads=1\n")
    (folder / "signoff.inc").write_text(f".include {corner.header}\n.include {corner.netlist}\n")
    (folder / "dco_seed.inc").write_text(oscillator)

    holds = np.array(settles) + np.array(spans)
    starts = np.concatenate([[0.0], np.cumsum(holds)[:-1]])
    stop = float(holds.sum()) + TAIL_S
    levels = [port_levels(ports, *code, corner.vdd) for code in codes]
    lines = [f"xdut {' '.join('0' if port == 'vss' else port for port in all_ports)} {DRAWN}",
             f"Vpark park 0 PWL(0 {corner.vdd:.6g} {PARK_RELEASE_S:.6e} {corner.vdd:.6g} "
             f"{PARK_RELEASE_S + RAMP_S:.6e} 0)"]
    for port in levels[0]:
        lines.append(stepped_source(port, [level[port] for level in levels], starts))
    # The whole oscillator's operating point fails now and then on the varactor nodes, so the
    # run starts from the parked ring and the bias at its own operating point, as the macro runs do.
    bias = macro.bias_point(corner, corner.vdd, folder / "bias_op")
    lines.append(f".ic v(vdd)={corner.vdd:.6g} v(a1)=0 v(b1)={corner.vdd:.4g} " + " ".join(f"v({node})={volts:.5g}" for node, volts in bias.items()))
    lines.append(f".tran 0.5p {stop * 1e9:.4f}n 0 {max_step_ps:.3g}p uic")
    (folder / "run.inc").write_text("\n".join(lines) + "\n")

    cpu = run_ngspice(folder, stop)
    waves = measure.read_wrdata(folder / "therm.txt", RING_NODES, single_scale=True)
    keep = measure.distinct_times(waves["time"])
    time, nodes = waves["time"][keep], {node: waves[node][keep] for node in RING_NODES}
    frequencies = []
    for code, start, settle, span in zip(codes, starts, settles, spans):
        try:
            frequencies.append(mismatch.ring_window_frequency(time, nodes, start + settle, start + settle + span))
        except ValueError as failure:
            raise SimulationError(f"{folder.name}, code {code}: {failure}") from None
    return frequencies, cpu


def run_ngspice(folder, stop):
    """Runs the deck in its folder and returns its CPU seconds. An abort, an error line or a
    short run fails, because an ASAP7 abort can still exit 0."""
    shutil.copy(ROOT / "benches" / DECK, folder / DECK)
    log = folder / "therm.log"
    env = dict(os.environ, OMP_NUM_THREADS="1")
    with open(log, "w") as out:
        process = subprocess.Popen(["ngspice", "-b", DECK], cwd=folder, stdout=out, stderr=subprocess.STDOUT, env=env)
        _, status, usage = os.wait4(process.pid, 0)
    code = os.waitstatus_to_exitcode(status)
    text = log.read_text(errors="replace")
    if code != 0:
        raise SimulationError(f"ngspice exited {code} in {folder}")
    for bad in ("Error:", "error:", "simulation(s) aborted", "Timestep too small"):
        if bad in text:
            raise SimulationError(f"'{bad}' in {log}")
    reached = re.findall(r"^\s*last_time\s*=\s*([-+0-9.eE]+)", text, flags=re.MULTILINE)
    if not reached or float(reached[-1]) < stop * (1 - 1e-6):
        raise SimulationError(f"{log} does not reach {stop * 1e9:.3f} ns")
    return usage.ru_utime + usage.ru_stime


# Band search

class Band(NamedTuple):
    codes: tuple
    f_hz: float
    model: Callable
    cpu_s: float


def search_band(corner, nominal, all_ports, ports):
    """Coarse and fine codes of the 4 GHz band at therm 7, nominal thresholds. A fit of the
    period to one increment per bit predicts them, and short runs around the prediction
    correct it. The bits do not add exactly in period (the fit run alone missed the band's
    codes by 1.8%), so every check is added to the fit, which brings its error near the band
    to 0.4%. The band keeps that fit for the seeds."""
    coarse_bits, fine_bits = len(ports["c"]), len(ports["f"])
    codes = [(0, 0)] + [(1 << bit, 0) for bit in range(coarse_bits)] + [(0, 1 << bit) for bit in range(fine_bits)]
    frequencies, cpu = search_run(corner, "search_fit", nominal, all_ports, ports, codes,
                                  FIT_SETTLE_S, FIT_SPAN_S, FIT_STEP_PS)
    points = [(*code, f) for code, f in zip(codes, frequencies)]
    coefficients = mismatch.fit_periods(points, coarse_bits, fine_bits)

    def predicted(coarse, fine):
        return mismatch.predicted_frequency(coefficients, coarse, fine, coarse_bits, fine_bits)

    guess = mismatch.band_code(predicted, TARGET_HZ, coarse_bits, fine_bits)
    if guess is None:
        raise SimulationError(f"the fit puts every band top below {TARGET_HZ / 1e9:g} GHz")
    coarse, fine = guess
    top_coarse, top_fine = 2 ** coarse_bits - 1, 2 ** fine_bits - 1
    for attempt in range(SEARCH_TRIES):
        checks = [(coarse, 0)] + ([(coarse + 1, 0)] if coarse < top_coarse else [])
        checks += [(coarse, code) for code in range(max(1, fine - 1), min(top_fine, fine + 1) + 1)]
        measured, seconds = search_run(corner, f"search_check{attempt}", nominal, all_ports, ports, checks,
                                       CHECK_SETTLE_S, CHECK_SPAN_S, CHECK_STEP_PS)
        cpu += seconds
        found = dict(zip(checks, measured))
        points += [(*code, f) for code, f in found.items()]
        coefficients = mismatch.fit_periods(points, coarse_bits, fine_bits)
        print(f"band check {attempt}: " + ", ".join(f"({c}, {f}) {hz / 1e9:.4f} GHz" for (c, f), hz in found.items()))

        # wrong band: move one band and take the fit's fine code there
        if found[(coarse, 0)] < TARGET_HZ or (coarse < top_coarse and found[(coarse + 1, 0)] >= TARGET_HZ):
            coarse += -1 if found[(coarse, 0)] < TARGET_HZ else 1
            if coarse < 0:
                raise SimulationError(f"band 0 tops out at {found[(0, 0)] / 1e9:.4f} GHz, below the target")
            fine = min(range(top_fine + 1), key=lambda code: abs(predicted(coarse, code) - TARGET_HZ))
            continue

        # right band: done when the code is nearest, else move to the refitted code
        in_band = {code: hz for (band, code), hz in found.items() if band == coarse}
        best = mismatch.nearest_code(in_band, TARGET_HZ)
        if best in (fine, 0, top_fine):
            return Band((coarse, best), in_band[best], predicted, cpu)
        jump = min(range(top_fine + 1), key=lambda code: abs(predicted(coarse, code) - TARGET_HZ))
        fine = jump if jump != fine else best
    raise SimulationError(f"band search did not settle in {SEARCH_TRIES} check runs")


def search_run(corner, tag, nominal, all_ports, ports, codes, settle, span, step_ps):
    settles = [SEARCH_START_S] + [settle] * (len(codes) - 1)
    return run_codes(corner, corner.run_dir / tag, nominal, all_ports, ports,
                     [(coarse, fine, THERM_MIDDLE) for coarse, fine in codes], settles, [span] * len(codes), step_ps)


# Seed runs

def seed_band(corner, oscillator, all_ports, ports, band, seed):
    """Codes of the 4 GHz band for one seed, near those calibration would find. Mismatch moves
    the ring's frequency by as much as 14% among these seeds, mostly through the header's
    draw, so the nominal band's codes are run once and the fit is scaled to what they give."""
    frequencies, cpu = run_codes(corner, corner.run_dir / f"seed{seed}_band", oscillator, all_ports, ports,
                                 [(*band.codes, THERM_MIDDLE)], [SEARCH_START_S], [CHECK_SPAN_S], CHECK_STEP_PS)
    return scaled_band(band, ports, band.codes, frequencies[0], seed), cpu


def scaled_band(band, ports, codes, f_hz, seed):
    """Band codes from the nominal fit scaled to a frequency measured at codes."""
    ratio = f_hz / band.model(*codes)
    found = mismatch.band_code(lambda c, f: ratio * band.model(c, f), TARGET_HZ, len(ports["c"]), len(ports["f"]))
    if found is None:
        raise SimulationError(f"seed {seed}: no band reaches {TARGET_HZ / 1e9:g} GHz "
                              f"({f_hz / 1e9:.4f} GHz at coarse {codes[0]}, fine {codes[1]})")
    return found


def seed_sweep(corner, oscillator, all_ports, ports, codes, tag):
    """Frequencies of therm 0 to the top code at the seed's band, in one transient."""
    period = 1 / TARGET_HZ
    therms = range(len(ports["t"]) + 1)
    settles = [START_S - MEASURE_CYCLES * period] + [SETTLE_CYCLES * period] * (len(therms) - 1)
    spans = [(MEASURE_CYCLES + 0.5) * period] * len(therms)
    step_ps = period * 1e12 / STEPS_PER_CYCLE
    return run_codes(corner, corner.run_dir / tag, oscillator, all_ports, ports,
                     [(*codes, therm) for therm in therms], settles, spans, step_ps)


def main():
    corner = macro.Corner("therm", merge_units=False)
    text = corner.netlist.read_text() + LEVEL.read_text()
    subckts = mismatch.read_subckts(text)
    if OSCILLATOR not in subckts:
        raise SimulationError(f"no .subckt {OSCILLATOR} in {LEVEL}")
    all_ports = subckts[OSCILLATOR].ports
    ports = code_ports(all_ports)
    missing = [node for node in RING_NODES if node not in all_ports]
    if missing:
        raise SimulationError(f"ring nodes {', '.join(missing)} are not ports of {OSCILLATOR}")

    nominal, _ = mismatch.mismatch_subckt(subckts, OSCILLATOR, DRAWN, 0, sigma=0.0)
    band = search_band(corner, nominal, all_ports, ports)
    print(f"nominal band: coarse {band.codes[0]}, fine {band.codes[1]}, {band.f_hz / 1e9:.4f} GHz "
          f"at therm {THERM_MIDDLE} (search {band.cpu_s:.1f} s)")

    sweeps, cpu_seeds, offsets = {}, {}, {}
    for seed in SEEDS:
        oscillator, values = mismatch.mismatch_subckt(subckts, OSCILLATOR, DRAWN, seed)
        codes, cpu_band = seed_band(corner, oscillator, all_ports, ports, band, seed)
        frequencies, cpu_sweep = seed_sweep(corner, oscillator, all_ports, ports, codes, f"seed{seed}")

        # a sweep that missed the target is run again once from its own frequency
        if abs(frequencies[THERM_MIDDLE] / TARGET_HZ - 1) > BAND_TOLERANCE:
            moved = scaled_band(band, ports, codes, frequencies[THERM_MIDDLE], seed)
            if moved != codes:
                codes = moved
                frequencies, seconds = seed_sweep(corner, oscillator, all_ports, ports, codes, f"seed{seed}_again")
                cpu_sweep += seconds
        offsets[seed] = frequencies[THERM_MIDDLE] / TARGET_HZ - 1
        if abs(offsets[seed]) > BAND_TOLERANCE:
            raise SimulationError(f"seed {seed}: therm {THERM_MIDDLE} runs at {frequencies[THERM_MIDDLE] / 1e9:.4f} GHz "
                                  f"at coarse {codes[0]}, fine {codes[1]}, beyond {100 * BAND_TOLERANCE:g}% "
                                  f"of the target")
        sweeps[seed], cpu_seeds[seed] = frequencies, cpu_band + cpu_sweep
        print(f"seed {seed}: {len(values)} devices, coarse {codes[0]}, fine {codes[1]}, "
              f"{frequencies[THERM_MIDDLE] / 1e9:.4f} GHz at therm {THERM_MIDDLE}, steps in MHz "
              + " ".join(f"{step / 1e6:.2f}" for step in mismatch.steps(frequencies))
              + f" ({cpu_band:.1f} + {cpu_sweep:.1f} s)")

    statistics = mismatch.step_statistics(sweeps.values())
    seed, _ = mismatch.worst_seed(sweeps)
    figures = {
        "step_max_mhz": statistics.max / 1e6,
        "nonmonotonic": statistics.nonmonotonic,
        "step_min_mhz": statistics.min / 1e6,
        "step_mean_mhz": statistics.mean / 1e6,
        "step_sigma_mhz": statistics.sigma / 1e6,
        "worst_seed": seed,
        "band_offset_max_pct": 100 * max(abs(offset) for offset in offsets.values()),
        "cpu_search_s": band.cpu_s,
        "cpu_seed_max_s": max(cpu_seeds.values()),
        "cpu_total_s": band.cpu_s + sum(cpu_seeds.values()),
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, ValueError, OSError) as failure:
        print(f"therm: {failure}", file=sys.stderr)
        sys.exit(1)
