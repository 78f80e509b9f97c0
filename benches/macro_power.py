"""Supply power of the analog macro by block, at a fixed code near 4 GHz with the reference running."""

import argparse
import json
import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import tdc_sweep as sweep  # noqa: E402
from atarin import measure, tuning  # noqa: E402
from atarin.macro import CPU_SECONDS, FREF, SimulationError, code_levels, kit_driver, run_ngspice  # noqa: E402
from dco import subckt_body  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
MACRO = "atarin_analog"
OSCILLATOR = "dco"
TARGET_HZ = 16 * FREF
DECK = "macro_power.sp"

# Block of each cell. The header feeds the ring, so the power the ring takes at its vring pin
# is moved from the header's block to the ring's.
BLOCKS = {"bias": "bias and header", "header": "bias and header", "ring": "ring, banks and thermometer",
          "coarse_bank": "ring, banks and thermometer", "fine_bank": "ring, banks and thermometer",
          "therm_cell": "ring, banks and thermometer", "therm_dummy": "ring, banks and thermometer",
          "refbuf": "reference buffer", "ref_dither": "dither delay", "strongarm": "TDC flops",
          "counter": "counter", "retime": "retime", "outbuf": "output buffer into 40 fF"}
RING_SUPPLY = ("ring", "vring")

# Search for the code near 4 GHz with the reference held low: fine codes across the band at
# a guessed coarse code, from which the code nearest the target is interpolated in period
SEARCH_FINES = (0, 10, 20, 31)
SEARCH_START_NS = 2.0
SEARCH_HOLD_NS = 1.2
SEARCH_SETTLE_NS = 0.4
SEARCH_TRIES = 3
THERM = 7
# first coarse code of the search: the 4 GHz code of the oscillator bench at each corner
COARSE = {"tt": 4, "ss": 2, "ff": 8}

# Power run: the first reference cycle settles the flops, the retime and the dither ramp, and
# the next whole cycles are averaged. The dither code is written just after each rising edge,
# as the logic writes it.
FIRST_EDGE_NS = 2.0
SETTLE_CYCLES = 1
MEASURED_CYCLES = 3
DITHER_CODES = (31, 7, 52, 18, 63, 0, 40, 25)
DITHER_WRITE_NS = 0.05
MAX_STEP_PS = 2
RETRY_STEPS = (1.0, 0.95, 0.9)
SUM_TOLERANCE = 1e-3
CODE_TRIES = 2


# Deck

def lifted_instances():
    """The macro's body at the top of the deck, with the oscillator's own body in place of its
    instance, so that every block's supply pin is an instance pin that ngspice can probe.
    Returns the lines and [(instance, cell, nodes)]."""
    _, body = subckt_body(ROOT / "circuits" / f"{MACRO}.sp", MACRO)
    lines, instances = [], []
    for statement in body:
        words = statement.split()
        if words[0][0] in "xX" and words[-1] == OSCILLATOR:
            ports, inner = subckt_body(ROOT / "circuits" / f"{OSCILLATOR}.sp", OSCILLATOR)
            nets = dict(zip(ports, words[1:-1]))
            for child in inner:
                child_words = child.split()
                if child_words[0][0] not in "xX":
                    raise SimulationError(f"{OSCILLATOR} holds {child_words[0]}, not an instance")
                nodes = [nets[node] for node in child_words[1:-1]]
                instances.append((child_words[0].lower(), child_words[-1], nodes))
            continue
        if words[0][0] in "xX":
            instances.append((words[0].lower(), words[-1], words[1:-1]))
        elif words[0][0] in "cC":
            lines.append(" ".join(["0" if word == "vss" else word for word in words]))
        else:
            raise SimulationError(f"{MACRO} holds {words[0]}, which this bench does not place")
    placed = [f"{name} {' '.join('0' if node == 'vss' else node for node in nodes)} {cell}" for name, cell, nodes in instances]
    return placed + lines, instances


def probes(instances):
    """Supply pins to probe, [(instance, cell, port, vector)]: each instance's vdd pin and the
    ring's vring pin."""
    found = []
    for name, cell, nodes in instances:
        if cell not in BLOCKS:
            raise SimulationError(f"{name} is a {cell}, which has no block")
        ports, _ = subckt_body(ROOT / "circuits" / f"{cell}.sp", cell)
        if len(ports) != len(nodes):
            raise SimulationError(f"{name} has {len(nodes)} nodes, {cell} has {len(ports)} ports")
        for port, net in zip(ports, nodes):
            if net == "vdd" or (cell, port) == RING_SUPPLY:
                found.append((name, cell, port, f"{name}:{port.lower()}#branch"))
    return found


def deck_lines(setting, instances, lifted, codes, reference, dither):
    """Circuit lines of one run. codes is [(start_s, code)], reference the rising edges of the
    source in seconds (none holds it low), dither [(start_s, code)]."""
    vdd = setting["vdd"]
    lines = sweep.corner_lines(setting)[:3]
    lines += [f".include {ROOT / 'circuits' / cell}.sp" for cell in sweep.CELLS if cell != MACRO]
    lines += [".include driver.sp", "Vdd vdd 0 {vdd}", "Vdriver vdriver 0 {vdd}", "Vpark park 0 0"]
    lines += stepped(codes, lambda code: code_levels(*code, level=vdd), prefix=("vc", "vf", "vt"))
    lines += stepped(dither, lambda code: code_levels(0, 0, 0, level=vdd, dither=code), prefix=("vd",))
    if reference:
        lines.append(sweep.reference_source(reference, 0.5 / FREF))
    else:
        lines.append("Vref refsource 0 0")
    lines += ["Xdriver 0 vdriver refsource refdriven BUFx2_ASAP7_75t_L", "Rdriver refdriven ref_in {200*rscale}"]
    lines += lifted
    lines += ["Cspine clk_out 0 {40f*cscale}"]
    lines += [f"C{net} {net} 0 1f" for net in sweep.TDC + sweep.CNT2 + sweep.CNT6]
    lines += [f".probe I({name},{index})" for name, index in probe_terminals(instances)]
    lines.append(".save v(vring) " + " ".join(f"v({node})" for node in sweep.RING) + " v(ref_tdc) i(vdd) i(vdriver)")
    return lines


def probe_terminals(instances):
    terminals = []
    for name, cell, port, _ in probes(instances):
        ports, _ = subckt_body(ROOT / "circuits" / f"{cell}.sp", cell)
        terminals.append((name, ports.index(port) + 1))
    return terminals


def stepped(segments, levels, prefix):
    """One source per code bit, held at each (start_s, code) in turn."""
    names = [name for name in levels(segments[0][1]) if name.startswith(prefix)]
    lines = []
    for name in names:
        points = []
        for start, code in segments:
            level = levels(code)[name]
            if not points:
                points.append((0.0, level))
            elif points[-1][1] != level:
                points += [(start, points[-1][1]), (start + 10e-12, level)]
        if len(points) == 1:
            lines.append(f"V{name[1:]} {name[1:]} 0 {points[0][1]:.6g}")
        else:
            lines.append(f"V{name[1:]} {name[1:]} 0 PWL(" + " ".join(f"{t:.6e} {v:.6g}" for t, v in points) + ")")
    return lines


def read_waves(path):
    """{name: array} of a wrdata file written with wr_vecnames and wr_singlescale. The scale
    appears again before each plot's vectors and must match the first."""
    lines = Path(path).read_text().splitlines()
    if not lines:
        raise SimulationError(f"{path} is empty")
    names = lines[0].split()
    try:
        data = np.array([[float(value) for value in line.split()] for line in lines[1:]])
    except ValueError:
        raise SimulationError(f"{path} holds a line that is not numbers") from None
    if data.ndim != 2 or data.shape[0] < 2 or data.shape[1] != len(names) or names[0] != "time":
        raise SimulationError(f"{path} does not hold {len(names)} columns under its names")
    waves = {"time": data[:, 0]}
    for index, name in enumerate(names[1:], start=1):
        if name == "time":
            if not np.array_equal(data[:, index], data[:, 0]):
                raise SimulationError(f"{path} has two different time scales")
            continue
        waves[name.lower()] = data[:, index]
    keep = measure.distinct_times(waves["time"])
    return {name: values[keep] for name, values in waves.items()}


def run(folder, setting, instances, lifted, codes, reference, dither, stop_s):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(f"osdi {sweep.PDK / 'asap7/models/osdi/bsimcmg.osdi'}\nset num_threads=1\n")
    # the kit's schematic view, because its extracted view stalls the solver at its input
    # gate with the reference held low
    (folder / "driver.sp").write_text(kit_driver(sweep.PDK))
    stop_s = math.ceil(stop_s * 1e13 - 1e-6) / 1e13
    lines = deck_lines(setting, instances, lifted, codes, reference, dither)
    bias = sweep.bias_point(folder / "bias_op", setting)
    lines.append(".ic v(vdd)={vdd} v(a1)=0 v(b1)={vdd} " + " ".join(f"v({node})={volts:.5g}" for node, volts in bias.items()))
    # At ff the time step can collapse at the counter's clock, and a slightly shorter step passes
    for factor in RETRY_STEPS:
        (folder / "run.inc").write_text("\n".join(lines + [f".tran 1p {stop_s * 1e9:.4f}n 0 {MAX_STEP_PS * factor:.3g}p uic"]) + "\n")
        try:
            run_ngspice(folder, DECK, stop_s)
            break
        except SimulationError:
            log = (folder / (Path(DECK).stem + ".log")).read_text(errors="replace")
            if "Timestep too small" not in log or factor == RETRY_STEPS[-1]:
                raise
            print(f"{folder.name}: time step collapsed at {MAX_STEP_PS * factor:.3g} ps, run again shorter", flush=True)
    waves = read_waves(folder / "waves.txt")
    if waves["time"][-1] < stop_s * (1 - 1e-6):
        raise SimulationError(f"{folder / 'waves.txt'} ends at {waves['time'][-1] * 1e9:.3f} ns")
    return waves


# Code near 4 GHz

def ring_hz(waves, t_start, t_stop):
    return tuning.ring_frequency(waves["time"], {node: waves[node] for node in sweep.RING}, t_start, t_stop, 1)


def nearest_fine(measured, target_hz):
    """Fine code nearest the target, interpolated in period between the measured fine codes
    ({fine: Hz}), and the fine step there in Hz. None where the target is above the band's top
    ("higher") or below its bottom ("lower"), as a string."""
    fines = sorted(measured)
    if len(fines) < 2:
        raise SimulationError("the search needs two fine codes or more")
    periods = np.array([1 / measured[fine] for fine in fines])
    if np.any(np.diff(periods) <= 0):
        raise SimulationError(f"period does not rise with the fine code: {measured}")
    if target_hz > measured[fines[0]]:
        return "faster", None
    if target_hz < measured[fines[-1]]:
        return "slower", None
    fine = int(round(float(np.interp(1 / target_hz, periods, fines))))
    slope = float(np.interp(fine, fines[:-1], np.diff(periods) / np.diff(fines)))
    step_hz = slope * target_hz ** 2
    return fine, step_hz


def search_code(out, setting, instances, lifted, coarse):
    """Coarse and fine code nearest the target at therm 7 and the fine step there."""
    top = (1 << 4) - 1
    for attempt in range(SEARCH_TRIES):
        ends = [(SEARCH_START_NS + SEARCH_HOLD_NS * (k + 1)) * 1e-9 for k in range(len(SEARCH_FINES))]
        starts = [0.0] + ends[:-1]
        codes = [(start, (coarse, fine, THERM)) for start, fine in zip(starts, SEARCH_FINES)]
        waves = run(out / f"search{attempt}", setting, instances, lifted, codes, [], [(0.0, 0)], ends[-1])
        measured = {}
        for (start, (_, fine, _)), end in zip(codes, ends):
            begin = (start if start else SEARCH_START_NS * 1e-9) + SEARCH_SETTLE_NS * 1e-9
            measured[fine] = ring_hz(waves, begin, min(end, waves["time"][-1]))
        fine, step_hz = nearest_fine(measured, TARGET_HZ)
        print(f"search coarse {coarse}: " + ", ".join(f"fine {code} {hz / 1e9:.4f} GHz" for code, hz in measured.items()))
        if step_hz is not None:
            return (coarse, fine, THERM), step_hz
        coarse += -1 if fine == "faster" else 1
        if not 0 <= coarse <= top:
            break
    raise SimulationError(f"no coarse code reaches {TARGET_HZ / 1e9:g} GHz in {SEARCH_TRIES} searches")


# Power

def block_power(waves, probed, vdd, t_start, t_stop):
    """Mean supply power of each block in W, and the macro's total from its supply source."""
    blocks = {}
    for name, cell, port, vector in probed:
        if vector not in waves:
            raise SimulationError(f"no probe current {vector} in the waves")
        current = waves[vector]
        if (cell, port) == RING_SUPPLY:
            moved = measure.mean_between(waves["time"], waves["vring"] * current, t_start, t_stop)
            blocks[BLOCKS[cell]] = blocks.get(BLOCKS[cell], 0.0) + moved
            blocks[BLOCKS["header"]] = blocks.get(BLOCKS["header"], 0.0) - moved
            continue
        power = measure.mean_between(waves["time"], vdd * current, t_start, t_stop)
        blocks[BLOCKS[cell]] = blocks.get(BLOCKS[cell], 0.0) + power
    total = -measure.mean_between(waves["time"], vdd * waves["vdd#branch"], t_start, t_stop)
    return blocks, total


def power_run(out, setting, instances, lifted, code, tag, first_edge_ns=FIRST_EDGE_NS):
    period = 1 / FREF
    first = first_edge_ns * 1e-9
    cycles = SETTLE_CYCLES + MEASURED_CYCLES
    reference = [first + k * period for k in range(cycles + 1)]
    dither = [(0.0, DITHER_CODES[0])] + [(first + k * period + DITHER_WRITE_NS * 1e-9, DITHER_CODES[(k + 1) % len(DITHER_CODES)])
                                         for k in range(cycles)]
    stop = reference[-1] + 0.1e-9
    waves = run(out / tag, setting, instances, lifted, [(0.0, code)], reference, dither, stop)
    return waves, (reference[SETTLE_CYCLES], reference[-1])


def corner_power(out, corner, coarse=None, first_edge_ns=FIRST_EDGE_NS):
    setting = dict(sweep.CORNERS[corner])
    lifted, instances = lifted_instances()
    probed = probes(instances)
    code, step_hz = search_code(out, setting, instances, lifted, COARSE[corner] if coarse is None else coarse)
    for attempt in range(CODE_TRIES):
        waves, window = power_run(out, setting, instances, lifted, code, f"power{attempt}", first_edge_ns)
        f_hz = ring_hz(waves, *window)
        miss = (TARGET_HZ - f_hz) / step_hz
        print(f"{corner} code {code}: {f_hz / 1e9:.4f} GHz with the reference running, {miss:+.2f} fine steps from the target")
        if abs(miss) <= 1:
            break
        code = (code[0], min(31, max(0, code[1] - int(round(miss)))), code[2])
    else:
        raise SimulationError(f"{corner}: code {code} stays more than a fine step from {TARGET_HZ / 1e9:g} GHz")
    blocks, total = block_power(waves, probed, setting["vdd"], *window)
    driver = -measure.mean_between(waves["time"], setting["vdd"] * waves["vdriver#branch"], *window)
    return {"corner": corner, "code": code, "f_hz": f_hz, "fine_step_hz": step_hz, "window_s": window,
            "blocks_w": blocks, "sum_w": sum(blocks.values()), "total_w": total, "driver_w": driver}


def check_sum(result):
    """The blocks must add up to the supply's total."""
    if not math.isfinite(result["total_w"]) or result["total_w"] <= 0:
        raise SimulationError(f"total supply power {result['total_w']} W is not positive")
    error = result["sum_w"] / result["total_w"] - 1
    if abs(error) > SUM_TOLERANCE:
        raise SimulationError(f"the blocks add up to {result['sum_w'] * 1e3:.4f} mW against a total of "
                              f"{result['total_w'] * 1e3:.4f} mW")
    return error


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", choices=sorted(sweep.CORNERS), default="tt")
    parser.add_argument("--coarse", type=int, help="first coarse code of the search (default: the corner's)")
    parser.add_argument("--first-edge", type=float, default=FIRST_EDGE_NS,
                        help="first reference edge in ns; moving it moves a time-step collapse at an edge")
    parser.add_argument("--out", type=Path, required=True)
    args = parser.parse_args()
    args.out.mkdir(parents=True, exist_ok=True)
    result = corner_power(args.out, args.corner, args.coarse, args.first_edge)
    error = check_sum(result)
    result["cpu_s"] = sum(CPU_SECONDS.values())
    (args.out / "macro_power.json").write_text(json.dumps(result, indent=1, default=float))
    for block, watts in result["blocks_w"].items():
        print(f"{block}: {watts * 1e3:.4f} mW")
    print(f"sum = {result['sum_w'] * 1e3:.4f} mW")
    print(f"total = {result['total_w'] * 1e3:.4f} mW")
    print(f"sum_error = {error:.2e}")
    print(f"driver = {result['driver_w'] * 1e3:.4f} mW")
    print(f"cpu_s = {result['cpu_s']:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, ValueError, OSError) as failure:
        print(f"macro_power: {failure}", file=sys.stderr)
        sys.exit(1)
