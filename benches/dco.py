"""Oscillator bench: range, band overlap, fine and thermometer steps, fast and static supply pushing,
start-up, count and clock duty cycle of the macro's oscillator on transistors, codes stepped within each run."""

import copy
import json
import math
import os
import re
import resource
import sys
import tomllib
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from atarin import macro, measure, tuning  # noqa: E402
from atarin.macro import CPU_SECONDS, SimulationError  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff" / "atarin.toml"
MACRO = "atarin_analog"
KEPT = ("bias", "dco", "counter", "outbuf")
RING_NODES = ("a1", "a2", "a3", "a4", "b1", "b2", "b3", "b4")
COUNT_NETS = ("q0", "q1", "q2", "q3", "q4")
VECTORS = RING_NODES + ("vring", "clk_out") + COUNT_NETS + ("idd",)

FREF_HZ = 250e6
LOCK_FCWS = (12, 13, 14, 15, 16)
SUPPLY_STEP = 0.01
FINE_WINDOW = 1

# Segments and runs. A segment reads two cycles, or one where a single cycle already spans
# the 0.8 ns that keeps the edge error near 1e-4. Holds are sized for a ring 15% slower than
# the estimate, and the time step for one 15% faster, at 50 steps a cycle.
CYCLES = 2
WINDOW_NS = 0.8
STEPS_PER_CYCLE = 50
GUESS_MARGIN = 1.15

# The ring supply overshoots a supply step and settles with a time constant of about
# 0.35 ns (tt), so the fast pushing is read 1.5 ns after the step. The gate filter still holds
# the header's gate then, and the static pushing comes from runs of its own.
SETTLE_NS = 0.5
SUPPLY_SETTLE_NS = 1.5
PARK_NS = 0.5
START_NS = 1.0
RAMP_PS = 10
SUPPLY_RAMP_PS = 50
GROUP_SPREAD = 1.25

# The time step can collapse at the bias's pcore node in the first 1.5 ns after the ring
# starts (tt at 9.2 and 6.5 ps, ff at 4.3 and 3.9 ps), and at ff also late in a run, and a
# step a few percent shorter moves every later time point and passes. The segments that
# completed before a collapse are kept, and the rest run again from park at the next step
# of the list. Segments read against each other (a code and its supply steps, the fine
# window and the thermometer ends) are joined, so that they always share one run and one
# time grid. Slow runs take at most 5 ps.
MAX_STEP_PS = 5
RETRY_STEPS = (1.0, 0.95, 0.9, 0.85, 0.8, 0.7, 0.6, 0.5)

# The first run only places the band ends for the plan of the others, so it reads one cycle
# at each code in a fixed window, at a coarser step. The windows hold a cycle down to
# 1.3 GHz in the fastest band and down to 0.67 GHz in the slowest.
PROBE_WINDOW_NS = {"fastest band": 1.5, "slowest band": 3.0}
PROBE_CYCLES = 1
PROBE_STEP_PS = 4

ZERO_RUN_NS = 3.0
ZERO_WINDOW_NS = 1.0
START_CYCLES = 2

# The count is read a tenth of a period before each clock edge, when the last one has settled
COUNT_LEAD = 0.1


class Segment:
    def __init__(self, code, f_guess_hz, supply=1.0, settle_ns=SETTLE_NS, cycles=None, hold_ns=None, joined=False):
        if cycles is None:
            cycles = max(1, min(CYCLES, int(f_guess_hz * WINDOW_NS * 1e-9)))
        self.code, self.supply, self.settle_ns, self.cycles = code, supply, settle_ns, cycles
        self.f_guess_hz, self.fixed_hold_ns, self.joined = f_guess_hz, hold_ns, joined

    @property
    def hold_ns(self):
        if self.fixed_hold_ns:
            return self.fixed_hold_ns
        return self.settle_ns + (self.cycles + 1.2) * GUESS_MARGIN / self.f_guess_hz * 1e9

    def label(self):
        coarse, fine, therm = self.code
        return f"c{coarse} f{fine} t{therm} vdd x{self.supply:g}"


# Netlist reading

def statements(path):
    """SPICE statements of a file with continuation lines joined, comments dropped."""
    joined = []
    for line in Path(path).read_text().splitlines():
        text = line.split(";")[0].split("$")[0].rstrip()
        if not text.strip() or text.lstrip().startswith("*"):
            continue
        if text.startswith("+") and joined:
            joined[-1] += " " + text[1:].strip()
        else:
            joined.append(text.strip())
    return joined


def subckt_body(path, name):
    """Port list and body statements of one subcircuit."""
    found, body, ports = False, [], None
    for statement in statements(path):
        words = statement.split()
        if words[:2] == [".subckt", name]:
            found, ports = True, [word for word in words[2:] if "=" not in word]
            continue
        if found:
            if words[0].lower() == ".ends":
                return ports, body
            body.append(statement)
    raise SimulationError(f"no complete .subckt {name} in {path}")


def code_widths(ports):
    """Coarse and fine bits and thermometer cells, from the code ports c*, f* and t*."""
    widths = []
    for prefix in ("c", "f", "t"):
        bits = sorted(int(port[1:]) for port in ports if re.fullmatch(prefix + r"\d+", port))
        if not bits or bits != list(range(len(bits))):
            raise SimulationError(f"{MACRO} has code ports {prefix}{bits}, not {prefix}0 upwards")
        widths.append(len(bits))
    return tuple(widths)


def oscillator_slice():
    """The macro's bias, oscillator, counter and output buffer with their wire loads, as one
    subcircuit taken from the macro's own netlist so that it follows the macro's wiring.
    The TDC, the retime and the reference path are left out."""
    path = macro.ROOT / macro.SUBCKT_FILES[MACRO]
    macro_ports, body = subckt_body(path, MACRO)
    kept, nets, instances = [], set(), {}
    for statement in body:
        words = statement.split()
        if words[0][0] in "xX":
            cell = [word for word in words if "=" not in word][-1]
            if cell in KEPT:
                if cell in instances:
                    raise SimulationError(f"{MACRO} has more than one {cell}")
                instances[cell] = words[1:words.index(cell)]
                nets.update(instances[cell])
                kept.append(statement)
    for statement in body:
        words = statement.split()
        if words[0][0] in "cC" and words[1] in nets:
            kept.append(statement)
    missing = [cell for cell in KEPT if cell not in instances]
    if missing:
        raise SimulationError(f"{MACRO} has no instance of {', '.join(missing)}")

    counter_ports, _ = subckt_body(macro.ROOT / "circuits/counter.sp", "counter")
    counter = dict(zip(counter_ports, instances["counter"]))
    outputs = tuple(counter[port] for port in counter_ports if re.fullmatch(r"q\d+", port))
    if outputs != COUNT_NETS or counter.get("clk") not in RING_NODES:
        raise SimulationError(f"counter outputs {outputs} and clock {counter.get('clk')} are not the "
                              f"nets {COUNT_NETS} on a ring node that this bench probes")
    if "clk_out" not in nets:
        raise SimulationError(f"clk_out is not an output of the kept blocks of {MACRO}")

    ports = [port for port in macro_ports if port in nets]
    text = "\n".join([f".subckt oscillator {' '.join(ports)}", *kept, ".ends oscillator", ""])
    return text, ports, counter["clk"]


# Runs

def code_bit(code, port):
    coarse, fine, therm = code
    kind, index = port[0], int(port[1:])
    if kind == "c":
        return (coarse >> index) & 1
    if kind == "f":
        return (fine >> index) & 1
    return int(index < therm)


def write_run(corner, slice_, tag, segments, start="park", vring=None):
    """Run folder of one transient through the segments, the ring started from park or from every
    oscillator node at 0. Returns the folder, the deck lines without the .tran line, the segment
    start times and the hold of each segment. vring, where given, presets the ring supply for a
    park start."""
    text, ports, _ = slice_
    folder = corner.run_dir / tag
    macro.spice_setup(folder, corner, levels=("circuits/dco.sp",))
    (folder / "oscillator.inc").write_text(text)
    with open(folder / "levels.inc", "a") as levels:
        levels.write(".include oscillator.inc\n")
    for old in ("waves.txt", "dco.log"):
        (folder / old).unlink(missing_ok=True)

    starts, holds = timeline(segments, start)
    lines = [f"xdut {' '.join('0' if port == 'vss' else port for port in ports)} oscillator"]
    for port in ports:
        if re.fullmatch(r"[cft]\d+", port):
            values = [corner.vdd * code_bit(segment.code, port) for segment in segments]
            lines.append(macro.stepped_source(f"V{port} {port} 0", values, starts))
    lines.append(macro.stepped_source("Vdd vdd 0", [corner.vdd * segment.supply for segment in segments], starts,
                                      ramp=SUPPLY_RAMP_PS * 1e-12))
    supply = corner.vdd * segments[0].supply
    bias = macro.bias_point(corner, supply, folder / "bias_op")
    # A run from initial conditions takes vdd as 0 unless it is set here, and the gate filter
    # would then start charged to the whole supply, which leaves the header off for microseconds.
    # It is set to the first segment's own supply, so a static run starts at its own bias.
    conditions = " ".join([f"v(vdd)={supply:.6g}"] + [f"v(xdut.{node})={volts:.5g}" for node, volts in bias.items()])
    if start == "park":
        release = PARK_NS * 1e-9
        lines.append(f"Vpark park 0 {macro.pwl([(0, corner.vdd), (release, corner.vdd), (release + RAMP_PS * 1e-12, 0)])}")
        ring = f"v(xdut.b1)={supply:.4g}" if vring is None else f"v(xdut.b1)={vring:.4g} v(xdut.vring)={vring:.4g}"
        lines.append(f".ic v(xdut.a1)=0 {ring} {conditions}")
    else:
        lines.append("Vpark park 0 0")
        lines.append(f".ic {conditions}")
    return folder, lines, starts, holds


def timeline(segments, start="park"):
    """Start time in seconds and hold in ns of each segment, the first one lengthened by the start."""
    lead_ns = (PARK_NS if start == "park" else 0.0) + START_NS
    holds = np.array([segment.hold_ns for segment in segments])
    holds[0] += lead_ns
    starts = np.concatenate([[0.0], np.cumsum(holds)[:-1]]) * 1e-9
    return starts, holds


def stop_ns(holds):
    return round(float(holds.sum()), 4)


def tran_line(holds, step_ps):
    return f".tran 0.5p {stop_ns(holds):.4f}n 0 {step_ps:.3g}p uic"


def zero_start_run(corner, slice_, segment):
    """Waves of one segment with every oscillator node started at 0. A collapse runs the whole
    segment again at a shorter step, as there is nothing before it to keep."""
    folder, lines, _, holds = write_run(corner, slice_, "zero", [segment], start="zero")
    run_with_retry(folder, lines, holds, time_step_ps(segment))
    waves = read_waves(folder)
    macro.check_length(waves["time"], stop_ns(holds) * 1e-9, folder / "waves.txt")
    return waves


def park_run(corner, slice_, tag, segments, step_ps, vring=None):
    """One try of a run from park. A time-step collapse is returned with the waves that ngspice
    wrote up to it; any other failure stops the bench."""
    folder, lines, starts, holds = write_run(corner, slice_, tag, segments, vring=vring)
    (folder / "run.inc").write_text("\n".join(lines + [tran_line(holds, step_ps)]) + "\n")
    try:
        macro.run_ngspice(folder, "dco.sp", stop_s=stop_ns(holds) * 1e-9)
    except SimulationError:
        if "Timestep too small" not in log_text(folder):
            raise
        return partial_waves(folder), starts, holds, True
    waves = read_waves(folder)
    macro.check_length(waves["time"], stop_ns(holds) * 1e-9, folder / "waves.txt")
    return waves, starts, holds, False


def log_text(folder):
    log = folder / "dco.log"
    return log.read_text(errors="replace") if log.exists() else ""


def read_waves(folder):
    waves = measure.read_wrdata(folder / "waves.txt", VECTORS)
    keep = measure.distinct_times(waves["time"])
    return {name: values[keep] for name, values in waves.items()}


def partial_waves(folder):
    """Waves of a collapsed run, which must end at the last time point of its log."""
    try:
        waves = read_waves(folder)
    except (OSError, ValueError) as failure:
        raise SimulationError(f"collapsed run {folder.name} left no readable waves: {failure}") from None
    reached = macro.last_time_point(log_text(folder))
    end = waves["time"][-1]
    if reached is None or abs(end - reached) > 1e-6 * reached:
        shown = "no last time" if reached is None else f"{reached * 1e9:.4f} ns"
        raise SimulationError(f"waves of collapsed run {folder.name} end at {end * 1e9:.4f} ns, its log at {shown}")
    return waves


def whole_segments(time, starts, holds, segments):
    """Segments at the head of a run that the waves hold to their end, cut back so that no segment
    kept is joined to one that is not."""
    ends = starts + holds * 1e-9
    whole = int(np.count_nonzero(ends * (1 - 1e-6) <= time[-1])) if len(time) else 0
    while 0 < whole < len(segments) and segments[whole].joined:
        whole -= 1
    return whole


def runs_in_parts(segments, run, read, step_ps):
    """Runs the segments from park and returns their results and whether the ring started in
    every run whose segments were kept. After a time-step collapse the segments that completed
    are read from the partial waves, and the rest go to a new run from park at the next shorter
    step. run(attempt, segments, step_ps) gives the waves, starts, holds and whether the run
    collapsed, read(waves, starts, holds, segments) the results."""
    results, remaining = [], list(segments)
    for attempt, factor in enumerate(RETRY_STEPS):
        part = [copy.copy(segment) for segment in remaining]
        part[0].settle_ns = SETTLE_NS
        waves, starts, holds, collapsed = run(attempt, part, step_ps * factor)
        whole = whole_segments(waves["time"], starts, holds, part) if collapsed else len(part)
        if whole:
            t_start, t_stop = segment_window(waves, starts, holds, part, 0)
            if not ring_started(waves, t_start, t_stop):
                return results, False
            for result in read(waves, starts[:whole], holds[:whole], part[:whole]):
                results.append({**result, "try": attempt + 1})
        remaining = remaining[whole:]
        if not remaining:
            return results, True
    raise SimulationError(f"the time step collapsed {len(RETRY_STEPS)} times, last at "
                          f"{RETRY_STEPS[-1]:g} of {step_ps:.3g} ps, with {len(remaining)} segments to run")


def park_runs(corner, slice_, tag, segments, step_ps=None, vring=None):
    """The segments from park, resumed after each collapse in a run folder of its own."""
    if step_ps is None:
        step_ps = min(time_step_ps(segment) for segment in segments)

    def run(attempt, part, step):
        return park_run(corner, slice_, tag if attempt == 0 else f"{tag}_try{attempt + 1}", part, step, vring)

    def read(waves, starts, holds, part):
        return measure_segments(waves, starts, holds, part, corner, slice_[2])

    return runs_in_parts(segments, run, read, step_ps)


def run_with_retry(folder, lines, holds, step_ps):
    """Runs the deck, shortening the step after each time-step collapse; any other failure stops."""
    for attempt, factor in enumerate(RETRY_STEPS):
        (folder / "run.inc").write_text("\n".join(lines + [tran_line(holds, step_ps * factor)]) + "\n")
        try:
            return macro.run_ngspice(folder, "dco.sp", stop_s=stop_ns(holds) * 1e-9)
        except SimulationError:
            log = log_text(folder)
            if attempt == len(RETRY_STEPS) - 1 or "Timestep too small" not in log:
                raise
            (folder / f"dco.collapsed{attempt + 1}.log").write_text(log)


def ring_started(waves, t_start, t_stop):
    """Both halves of the first stage swing by half the ring supply, complete whole cycles and
    move in opposition, so the ring runs in its differential mode."""
    vring = measure.mean_between(waves["time"], waves["vring"], t_start, t_stop)
    runs = all(tuning.ring_runs(waves["time"], waves[node], t_start, t_stop, START_CYCLES, vring / 2)
               for node in ("a1", "b1"))
    return runs and tuning.opposed(waves["time"], waves["a1"], waves["b1"], t_start, t_stop)


def segment_window(waves, starts, holds, segments, index):
    """Reading window of a segment, from the end of its settle to the end of its hold."""
    segment = segments[index]
    t_stop = min(starts[index] + holds[index] * 1e-9, waves["time"][-1])
    return starts[index] + (holds[index] - segment.hold_ns + segment.settle_ns) * 1e-9, t_stop


def measure_segments(waves, starts, holds, segments, corner, clock_net):
    results = []
    for index, segment in enumerate(segments):
        t_start, t_stop = segment_window(waves, starts, holds, segments, index)
        nodes = {node: waves[node] for node in RING_NODES}
        try:
            f_hz = tuning.ring_frequency(waves["time"], nodes, t_start, t_stop, segment.cycles)
        except ValueError as failure:
            raise SimulationError(f"{segment.label()}: {failure}") from None
        supply = corner.vdd * segment.supply
        results.append({
            "coarse": segment.code[0], "fine": segment.code[1], "therm": segment.code[2],
            "supply": segment.supply, "f_hz": f_hz, "t_start": t_start, "t_stop": t_stop,
            "vring": measure.mean_between(waves["time"], waves["vring"], t_start, t_stop),
            "duty_pct": tuning.duty_cycle(waves["time"], waves["clk_out"], supply / 2, t_start, t_stop),
            "count_errors": count_errors(waves, clock_net, t_start, t_stop, f_hz, supply),
        })
    return results


def count_errors(waves, clock_net, t_start, t_stop, f_hz, supply):
    """Cycles in the window whose count does not step by one, read just before each clock edge."""
    time = waves["time"]
    edges = tuning.node_edges(time, waves[clock_net], t_start, t_stop, rising=True)
    reads = edges - COUNT_LEAD / f_hz
    reads = reads[reads >= t_start]
    counts = [tuning.bits_value([np.interp(t, time, waves[net]) for net in COUNT_NETS], supply / 2)
              for t in reads]
    return tuning.count_errors(counts, 1 << len(COUNT_NETS))


def time_step_ps(segment):
    return min(MAX_STEP_PS, 1e12 / (STEPS_PER_CYCLE * GUESS_MARGIN * segment.f_guess_hz))


def run_groups(corner, slice_, tag, segments, vring):
    """Runs the segments in order, split into runs whose time steps stay within GROUP_SPREAD
    of the run's shortest, so that each run takes 50 steps of its own fastest cycle."""
    groups, current = [], []
    for segment in segments:
        if current and time_step_ps(segment) > GROUP_SPREAD * min(time_step_ps(item) for item in current):
            groups.append(current)
            current = []
        current.append(segment)
    groups.append(current)
    results = []
    for number, group in enumerate(groups):
        measured, started = park_runs(corner, slice_, f"{tag}{number}", group, vring=vring)
        results += measured
        if not started:
            return results, False
    return results, True


def with_settles(segments):
    """Settle after a supply change for the ring supply, else after a code change."""
    for previous, segment in zip(segments[:-1], segments[1:]):
        segment.settle_ns = SUPPLY_SETTLE_NS if segment.supply != previous.supply else SETTLE_NS
    return segments


def pushed(code, f_guess_hz):
    return [Segment(code, f_guess_hz, supply=1 + SUPPLY_STEP, joined=True),
            Segment(code, f_guess_hz, supply=1 - SUPPLY_STEP, joined=True)]


def static_segments(codes, f_hz, supply):
    """One run's segments at a fixed supply, every code of codes ({label: code}) held in turn.
    f_hz gives each label's measured frequency. The segments are joined, so a collapse runs them
    again whole and every supply keeps one timeline."""
    return [Segment(code, f_hz[label], supply=supply, joined=index > 0)
            for index, (label, code) in enumerate(codes.items())]


def static_pushing(results, codes, supply_step):
    """Pushing at each code, {label: (up, down)}, from the static runs' results."""
    return {label: tuning.pushing(find(results, code)["f_hz"], find(results, code, 1 + supply_step)["f_hz"],
                                  find(results, code, 1 - supply_step)["f_hz"], supply_step)
            for label, code in codes.items()}


def static_runs(corner, slice_, codes, f_hz, vring):
    """Static runs at the nominal supply and at either side of it. Each starts from the bias at its
    own operating point at that supply, so the gate filter holds the gate where the bias puts it."""
    results = []
    supplies = {"static": 1.0, "static_up": 1 + SUPPLY_STEP, "static_down": 1 - SUPPLY_STEP}
    step_ps = min(time_step_ps(segment) for segment in static_segments(codes, f_hz, 1.0))
    for tag, supply in supplies.items():
        measured, started = park_runs(corner, slice_, tag, static_segments(codes, f_hz, supply), step_ps, vring)
        if not started:
            print("start_park = 0")
            raise SimulationError(f"the ring did not start from park in the static run at vdd x{supply:g}")
        results += measured
    return results


def find(results, code, supply=1.0):
    for result in results:
        if (result["coarse"], result["fine"], result["therm"]) == tuple(code) and result["supply"] == supply:
            return result
    raise SimulationError(f"no result at code {code}, supply x{supply:g}")


# Rows held away from a corner's own settings

# At a point where the configuration holds nothing but these, only the band runs are made
BAND_FIGURES = {"fmin_ghz", "fmax_ghz", "overlap_min"}
PUSHING_FIGURES = {"pushing_max"}
POINT_KEYS = ("temp", "vdd", "rscale", "cscale", "wire")


def configuration(path=CONFIG):
    """Rows and corners ({name: table}) of a configuration and of every file that it includes."""
    data = tomllib.loads(Path(path).read_text())
    rows, corners = [], {}
    includes = data.get("include", [])
    for name in [includes] if isinstance(includes, str) else includes:
        included_rows, included_corners = configuration(ROOT / name)
        rows += included_rows
        corners.update(included_corners)
    corners.update({corner["name"]: corner for corner in data.get("corner", [])})
    return rows + data.get("spec", []), corners


def held_figures(rows, corners, environment):
    """This bench's figures that the rows hold at the run's point, or None at the corner's own
    settings or at a point that no row names, where every figure is measured."""
    name = environment["SIGNOFF_CORNER"]
    if name not in corners:
        raise SimulationError(f"corner {name} is not in the configuration")
    corner = corners[name]
    own = {"temp": corner["temp"], "vdd": corner["vdd"], **corner.get("params", {})}
    point = {key: float(environment[f"SIGNOFF_{key.upper()}"]) for key in POINT_KEYS}

    def at(settings):
        return all(any(math.isclose(point[key], float(value), abs_tol=1e-9)
                       for value in (values if isinstance(values, list) else [values]))
                   for key, values in settings.items())

    if at(own):
        return None
    held = set()
    for row in rows:
        bench, _, figure = row["figure"].partition(".")
        if bench == "dco" and name in row.get("corners", [name]) and at({**own, **row.get("at", {})}):
            held.add(figure)
    return held or None


# Bench

def main():
    corner = macro.Corner("dco")
    corner.run_dir.mkdir(parents=True, exist_ok=True)
    # signoff sim --at holds every row at its point, and ATARIN_DCO_EVERY_FIGURE says so; the range
    # sweep asks for the band runs alone with ATARIN_DCO_BANDS_ONLY
    held = None if os.environ.get("ATARIN_DCO_EVERY_FIGURE") == "1" else held_figures(*configuration(), os.environ)
    bands_only = os.environ.get("ATARIN_DCO_BANDS_ONLY") == "1" or (held is not None and held <= BAND_FIGURES)
    if bands_only:
        why = "ATARIN_DCO_BANDS_ONLY is set" if held is None or not held <= BAND_FIGURES else \
            f"{', '.join(sorted(held))} alone held at this point"
        print(f"dco: {why}, so the band runs alone are made", file=sys.stderr)
    slice_ = oscillator_slice()
    coarse_bits, fine_bits, therm_cells = code_widths(slice_[1])
    top_coarse, top_fine, middle = (1 << coarse_bits) - 1, (1 << fine_bits) - 1, therm_cells // 2

    # band ends for the plan, ring started from park
    probe_codes = [(0, 0, middle), (0, top_fine, middle), (top_coarse, 0, middle)]
    windows = [PROBE_WINDOW_NS["fastest band"]] * 2 + [PROBE_WINDOW_NS["slowest band"]]
    probe = [Segment(code, 1e9, hold_ns=SETTLE_NS + window, cycles=PROBE_CYCLES)
             for code, window in zip(probe_codes, windows)]
    probe_results, start_park = park_runs(corner, slice_, "probe", probe, step_ps=PROBE_STEP_PS)
    print(f"start_park = {int(start_park)}")
    if not start_park:
        raise SimulationError("the ring did not start from park")
    periods = {(result["coarse"], result["fine"]): 1 / result["f_hz"] for result in probe_results}
    vring = float(np.mean([result["vring"] for result in probe_results]))

    def estimate(coarse, fine):
        base = periods[(0, 0)]
        return 1 / (base + coarse / top_coarse * (periods[(top_coarse, 0)] - base)
                    + fine / top_fine * (periods[(0, top_fine)] - base))

    # every band's ends, fine 0 and the top fine code, with pushing at both range ends
    fastest, slowest = (0, 0, middle), (top_coarse, top_fine, middle)
    band_segments = []
    for coarse in range(top_coarse + 1):
        for fine in ((0, top_fine) if coarse % 2 == 0 else (top_fine, 0)):
            code = (coarse, fine, middle)
            band_segments.append(Segment(code, estimate(coarse, fine)))
            if code in (fastest, slowest) and not bands_only:
                band_segments += pushed(code, estimate(coarse, fine))
    band_results, started = run_groups(corner, slice_, "bands", with_settles(band_segments), vring)
    if not started:
        print("start_park = 0")
        raise SimulationError("the ring did not start from park in a band run")
    bands = {coarse: (find(band_results, (coarse, 0, middle))["f_hz"],
                      find(band_results, (coarse, top_fine, middle))["f_hz"]) for coarse in range(top_coarse + 1)}
    overlap, pair, shares = tuning.band_overlap(bands)
    if bands_only:
        figures = {"fmax_ghz": bands[0][0] / 1e9, "fmin_ghz": bands[top_coarse][1] / 1e9,
                   "overlap_min": overlap, "overlap_min_coarse": pair[0]}
        summary = {"corner": corner.name, "vdd": corner.vdd, "temp": corner.temp, "bands": bands,
                   "figures": figures, "results": band_results, "cpu_seconds": CPU_SECONDS}
        print_summary(corner, summary, figures)
        return

    # lock codes of FCW 12 to 16: the fine steps beside each and its thermometer ends, pushing at
    # the 3 and 4 GHz codes. Off the corner's own settings the middle three run only where
    # therm_reach is held, and where pushing alone is held beside the band figures (the doubled
    # wire loads) only the pushed codes and the static runs are made.
    reach_held = held is None or "therm_reach" in held
    pushing_only = held is not None and held <= BAND_FIGURES | PUSHING_FIGURES
    if pushing_only:
        print(f"dco: {', '.join(sorted(held))} alone held at this point, so the band runs and the "
              f"pushing runs are made", file=sys.stderr)
    lock_fcws = LOCK_FCWS if reach_held else (LOCK_FCWS[0], LOCK_FCWS[-1])
    codes = {fcw: tuning.search_code(bands, fcw * FREF_HZ, top_fine + 1) for fcw in lock_fcws}

    def guess(coarse, fine):
        top, bottom = bands[coarse]
        return 1 / (1 / top + (1 / bottom - 1 / top) * fine / top_fine)

    code_segments, windows = [], {}
    for fcw, (coarse, fine) in codes.items():
        if pushing_only:
            code_segments += [Segment((coarse, fine, middle), guess(coarse, fine))]
        else:
            windows[fcw] = range(max(0, fine - FINE_WINDOW), min(top_fine, fine + FINE_WINDOW) + 1)
            code_segments += [Segment((coarse, step_fine, middle), guess(coarse, step_fine),
                                      joined=step_fine > windows[fcw][0]) for step_fine in windows[fcw]]
            code_segments += [Segment((coarse, fine, 0), guess(coarse, fine), joined=True),
                              Segment((coarse, fine, therm_cells), guess(coarse, fine), joined=True)]
        if fcw in (LOCK_FCWS[0], LOCK_FCWS[-1]):
            code_segments += pushed((coarse, fine, middle), guess(coarse, fine))
    coarse4, fine4 = codes[LOCK_FCWS[-1]]
    code4 = (coarse4, fine4, middle)
    code3 = codes[LOCK_FCWS[0]] + (middle,)
    code_results, started = run_groups(corner, slice_, "codes", with_settles(code_segments), vring)
    if not started:
        print("start_park = 0")
        raise SimulationError("the ring did not start from park at the lock codes")

    # start from every oscillator node at 0
    if not pushing_only:
        zero = [Segment(code4, guess(coarse4, fine4), hold_ns=ZERO_RUN_NS - START_NS, settle_ns=0.0)]
        zero_waves = zero_start_run(corner, slice_, zero[0])
        end = zero_waves["time"][-1]
        start_zero = ring_started(zero_waves, end - ZERO_WINDOW_NS * 1e-9, end)

    # static pushing at the codes of the fast figures
    results = band_results + code_results
    pushed_codes = {"fmax": fastest, "fmin": slowest, "4g": code4, "3g": code3}
    measured_hz = {label: find(results, code)["f_hz"] for label, code in pushed_codes.items()}
    static_results = static_runs(corner, slice_, pushed_codes, measured_hz, vring)

    # figures
    pushing = {}
    for name, code in pushed_codes.items():
        f_nominal = find(results, code)["f_hz"]
        pushing[name] = tuning.pushing(f_nominal, find(results, code, 1 + SUPPLY_STEP)["f_hz"],
                                       find(results, code, 1 - SUPPLY_STEP)["f_hz"], SUPPLY_STEP)
    pushing_static = static_pushing(static_results, pushed_codes, SUPPLY_STEP)
    pushing_fast_max, _ = tuning.worst_pushing(pushing)
    pushing_static_max, _ = tuning.worst_pushing(pushing_static)
    pushing_max, (pushing_kind, pushing_at, pushing_side) = tuning.worst_pushing_of(
        {"fast": pushing, "static": pushing_static})
    fmax_counts = sum(result["count_errors"] for result in results
                      if (result["coarse"], result["fine"], result["therm"]) == fastest)
    figures = {
        "fmax_ghz": bands[0][0] / 1e9,
        "fmin_ghz": bands[top_coarse][1] / 1e9,
        "overlap_min": overlap,
        "overlap_min_coarse": pair[0],
        "pushing_max": pushing_max,
        "pushing_fast_max": pushing_fast_max,
        "pushing_static_max": pushing_static_max,
        **{f"pushing_{name}_up": values[0] for name, values in pushing.items()},
        **{f"pushing_{name}_down": values[1] for name, values in pushing.items()},
        **{f"pushing_static_{name}_up": values[0] for name, values in pushing_static.items()},
        **{f"pushing_static_{name}_down": values[1] for name, values in pushing_static.items()},
    }
    summary = {"corner": corner.name, "vdd": corner.vdd, "temp": corner.temp,
               "wire": float(os.environ.get("SIGNOFF_WIRE", "1")), "bands": bands,
               "overlap_shares": {f"{a}-{b}": share for (a, b), share in shares.items()},
               "pushing": pushing, "pushing_static": pushing_static,
               "pushing_worst": [pushing_kind, pushing_at, pushing_side],
               "figures": figures, "results": results, "static_results": static_results, "cpu_seconds": CPU_SECONDS}
    if pushing_only:
        figures["count_errors_fmax"] = fmax_counts
        figures["count_errors_all"] = sum(result["count_errors"] for result in results + static_results)
        print_summary(corner, summary, figures)
        return

    reach, steps = {}, {}
    for fcw, (coarse, fine) in codes.items():
        sweep = {step_fine: find(code_results, (coarse, step_fine, middle))["f_hz"] for step_fine in windows[fcw]}
        steps[fcw] = tuning.step_extremes(sweep)
        k_fcw = (find(code_results, (coarse, fine, therm_cells))["f_hz"]
                 - find(code_results, (coarse, fine, 0))["f_hz"]) / therm_cells
        reach[fcw] = tuning.therm_reach(k_fcw, steps[fcw][0][0], therm_cells)
    reach_fcw = min(reach, key=reach.get)
    largest_fcw = max(steps, key=lambda fcw: steps[fcw][0][0])
    smallest_fcw = min(steps, key=lambda fcw: steps[fcw][1][0])
    (step_max, step_max_pair), (step_min, step_min_pair) = steps[largest_fcw][0], steps[smallest_fcw][1]
    k_hz = (find(code_results, (coarse4, fine4, therm_cells))["f_hz"]
            - find(code_results, (coarse4, fine4, 0))["f_hz"]) / therm_cells

    figures.update({
        "fine_step_max_mhz": step_max / 1e6,
        "fine_step_max_code": step_max_pair[0],
        "fine_step_max_fcw": largest_fcw,
        "fine_step_min_mhz": step_min / 1e6,
        "fine_step_min_code": step_min_pair[0],
        "therm_step_mhz": k_hz / 1e6,
        **({"therm_reach": reach[reach_fcw], "therm_reach_fcw": reach_fcw} if reach_held else {}),
        **{f"therm_reach_fcw{fcw}": value for fcw, value in reach.items()},
        "duty_3g_pct": find(code_results, code3)["duty_pct"],
        "duty_4g_pct": find(code_results, code4)["duty_pct"],
        "count_errors_fmax": fmax_counts,
        "count_errors_all": sum(result["count_errors"] for result in results + static_results),
        "start_zero": int(start_zero),
        "code_4g_coarse": coarse4, "code_4g_fine": fine4,
        "code_3g_coarse": code3[0], "code_3g_fine": code3[1],
        "f_4g_ghz": find(code_results, code4)["f_hz"] / 1e9,
        "f_3g_ghz": find(code_results, code3)["f_hz"] / 1e9,
        "vring_4g_v": find(code_results, code4)["vring"],
    })
    summary["fine_sweeps"] = {fcw: {step_fine: find(code_results, (coarse, step_fine, middle))["f_hz"]
                                    for step_fine in windows[fcw]} for fcw, (coarse, fine) in codes.items()}
    print_summary(corner, summary, figures)


def print_summary(corner, summary, figures):
    (corner.run_dir / "dco_summary.json").write_text(json.dumps(summary, indent=1, default=float))
    for name, value in figures.items():
        print(f"{name} = {value:.5g}" if isinstance(value, float) else f"{name} = {value}")
    print(f"cpu_ngspice_s = {sum(CPU_SECONDS.values()):.1f}")
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_total_s = {own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, ValueError, OSError) as failure:
        print(f"dco: {failure}", file=sys.stderr)
        sys.exit(1)
