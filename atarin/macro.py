"""Run folders, decks and fixed-code points of the analog macro, shared by the loop and model benches."""

import os
import re
import shutil
import subprocess
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from atarin import fit, measure, merge

ROOT = Path.cwd()
FREF = 250e6
FIRST_EDGE_S = 2e-9
MAX_STEP_PS = 2

LEVELS = ("circuits/dco.sp", "circuits/atarin_analog.sp")
LOOP_LEVELS = LEVELS + ("model/atarin_model.inc", "model/logic.inc")

CPU_SECONDS = {}

# ATARIN_NGSPICE_JOBS caps the ngspice processes that one bench runs at once, for a shared machine
NGSPICE_SLOTS = threading.BoundedSemaphore(int(os.environ.get("ATARIN_NGSPICE_JOBS", "8")))


class SimulationError(RuntimeError):
    pass


class Corner:
    def __init__(self, bench="macro", merge_units=True):
        env = os.environ
        try:
            self.name = env["SIGNOFF_CORNER"]
            self.vdd = float(env["SIGNOFF_VDD"])
            self.temp = float(env["SIGNOFF_TEMP"])
            self.header = Path(env["SIGNOFF_HEADER"])
            self.netlist = Path(env["SIGNOFF_NETLIST"])
            self.run_dir = Path(env["SIGNOFF_DIR"])
        except KeyError as missing:
            raise SystemExit(f"{bench}: {missing} is not set; run this bench through signoff")
        self.merge_units = merge_units
        self._merged = None
        self._merged_lock = threading.Lock()

    def simulated_netlist(self):
        """signoff's cells with each group of parallel unit cells merged (atarin.merge), written
        once into the run folder; as written where every device draws its own threshold."""
        if not self.merge_units:
            return self.netlist
        with self._merged_lock:
            if self._merged is None:
                self.run_dir.mkdir(parents=True, exist_ok=True)
                path = self.run_dir / "cells_merged.spice"
                try:
                    path.write_text(merge.merge_parallel(self.netlist.read_text()))
                except ValueError as failure:
                    raise SimulationError(f"{self.netlist}: {failure}") from None
                self._merged = path
            return self._merged


def model_osdi():
    """Compiled oscillator model; ATARIN_MODEL_OSDI points a trial run at another build."""
    return Path(os.environ.get("ATARIN_MODEL_OSDI", ROOT / "build" / "model" / "dco.osdi"))


def spice_setup(folder, corner, levels=LEVELS, driver="kit"):
    """Own folder for one ngspice run: OSDI models, one thread, signoff's header and cells, our levels."""
    folder.mkdir(parents=True, exist_ok=True)
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    osdi = model_osdi()
    if not osdi.exists():
        raise SimulationError(f"{osdi} is missing; run 'make model' first")
    (folder / ".spiceinit").write_text(
        f"osdi {pdk / 'asap7/models/osdi/bsimcmg.osdi'}\n"
        f"osdi {osdi}\n"
        "set num_threads=1\n")
    for library in sorted((ROOT / "build").glob("*/*.so")):
        link = folder / library.name
        if not link.exists():
            link.symlink_to(library)
    (folder / "kit_cells.inc").write_text(kit_driver(pdk) if driver == "kit" else DRIVER_MODEL)
    (folder / "signoff.inc").write_text(
        f".include {corner.header}\n.include {corner.simulated_netlist()}\n.include kit_cells.inc\n")
    (folder / "levels.inc").write_text(
        "".join(f".include {ROOT / part}\n" for part in levels))


KIT_DRIVER = "BUFx2_ASAP7_75t_L"

# Line driver of the behavioural runs: the logic's level through the kit cell's output
# resistance, so the model's control inputs see an edge and no transistor is simulated.
DRIVER_MODEL_R = 1e3
DRIVER_MODEL_C = 1e-15
DRIVER_MODEL = f"""* {KIT_DRIVER}, behavioural stand-in for model runs
.subckt {KIT_DRIVER} VSS VDD A Y
Rout A Y {DRIVER_MODEL_R:g}
Cload Y VSS {DRIVER_MODEL_C:g}
.ends {KIT_DRIVER}
"""


def kit_driver(pdk):
    """The kit's schematic netlist of the line driver, in the .sp pin order (VSS VDD A Y).

    The extracted .sp view of this cell stalls ngspice when a d_cosim output switches it: the
    step falls to femtoseconds at the first logic event. The schematic view has the same devices."""
    source = pdk / "asap7/netlist/asap7sc7p5t_28_L.cdl"
    lines = source.read_text().splitlines()
    try:
        start = next(i for i, line in enumerate(lines)
                     if line.split()[:2] == [".SUBCKT", KIT_DRIVER])
    except StopIteration:
        raise SimulationError(f"{KIT_DRIVER} is not in {source}") from None
    pins = lines[start].split()[2:]
    if sorted(pins) != ["A", "VDD", "VSS", "Y"]:
        raise SimulationError(f"{KIT_DRIVER} pins {pins} are not A VDD VSS Y")
    body = []
    for line in lines[start + 1:]:
        if line.upper().startswith(".ENDS"):
            break
        if line.startswith("M"):
            body.append("N" + " ".join(word for word in line.split() if not word.lower().startswith("w=")))
    if len(body) != 4:
        raise SimulationError(f"{KIT_DRIVER} in {source} has {len(body)} devices, not 4")
    return "\n".join([f"* {KIT_DRIVER}, schematic view of the kit", f".subckt {KIT_DRIVER} VSS VDD A Y",
                      *body, f".ends {KIT_DRIVER}", ""])


def run_ngspice(folder, deck, stop_s=None):
    """Runs one deck in its folder; an abort, an error line or a short run is a failure.

    With stop_s the log must show the last time point, because an ASAP7 abort can exit 0."""
    shutil.copy(ROOT / "benches" / deck, folder / deck)
    log = folder / (Path(deck).stem + ".log")
    with NGSPICE_SLOTS, open(log, "w") as out:
        process = subprocess.Popen(["ngspice", "-b", deck], cwd=folder, stdout=out,
                                   stderr=subprocess.STDOUT, env=ngspice_env())
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    CPU_SECONDS[folder.name] = CPU_SECONDS.get(folder.name, 0.0) + usage.ru_utime + usage.ru_stime
    text = log.read_text(errors="replace")
    if process.returncode != 0:
        raise SimulationError(f"ngspice exited {process.returncode} on {folder / deck}")
    for bad in ("Error:", "error:", "simulation(s) aborted", "Timestep too small"):
        if bad in text:
            raise SimulationError(f"'{bad}' in {log}")
    if stop_s is not None:
        reached = last_time_point(text)
        if reached is None or reached < stop_s * (1 - 1e-6):
            shown = "no time point" if reached is None else f"{reached * 1e9:.3f} ns"
            raise SimulationError(f"{log} ends at {shown} of {stop_s * 1e9:.3f} ns")
    return log


def last_time_point(text):
    """Last transient time that ngspice reported in its log, or None."""
    found = re.findall(r"^\s*last_time\s*=\s*([-+0-9.eE]+)", text, flags=re.MULTILINE)
    return float(found[-1]) if found else None


def ngspice_env():
    env = dict(os.environ)
    env["OMP_NUM_THREADS"] = "1"
    return env


def check_length(time, stop_s, source):
    if len(time) == 0 or time[-1] < stop_s * (1 - 1e-6):
        reached = time[-1] if len(time) else 0.0
        raise SimulationError(f"{source} stops at {reached * 1e9:.3f} ns of {stop_s * 1e9:.3f} ns")


def code_levels(coarse, fine, therm, level, dither=0):
    bits = {f"vc{i}": level * ((coarse >> i) & 1) for i in range(4)}
    bits.update({f"vf{i}": level * ((fine >> i) & 1) for i in range(5)})
    bits.update({f"vt{i}": level * (i < therm) for i in range(15)})
    bits.update({f"vd{i}": level * ((dither >> i) & 1) for i in range(fit.DITHER_BITS)})
    return bits


# Ports of the macro and its model, read from their definitions

SUBCKT_FILES = {"atarin_analog": "circuits/atarin_analog.sp", "atarin_model": "model/atarin_model.inc",
                "logic_cosim": "model/logic.inc"}


def subckt_ports(name):
    """Port names of a subcircuit, from its .subckt line and continuations (parameters dropped)."""
    lines = (ROOT / SUBCKT_FILES[name]).read_text().splitlines()
    words = None
    for line in lines:
        fields = line.split()
        if words is None:
            if fields[:2] == [".subckt", name]:
                words = fields[2:]
            continue
        if not line.startswith("+"):
            break
        words += fields[1:]
    if words is None:
        raise SimulationError(f"no .subckt {name} in {SUBCKT_FILES[name]}")
    return [word for word in words if "=" not in word]


def dut_line(dut, presets=None, extra=None):
    """Instance of the macro or its model on the deck's nets of the same names (vss on 0).

    extra maps a model port that has no deck net of its own to a net (for example the
    temperature shift); such ports are tied to 0 unless given."""
    extra = extra or {}
    nets = []
    for port in subckt_ports(dut):
        if port == "vss":
            nets.append("0")
        elif port in MODEL_INPUTS:
            nets.append(extra.get(port, "0"))
        else:
            nets.append(extra.get(port, port))
    line = f"xdut {' '.join(nets)} {dut}"
    if dut == "atarin_analog":
        return line
    return f"{line}\n+ {fit.instance_params(presets['fit'])}"


def logic_line():
    """Instance of the logic on the deck's nets of its port names (vss on 0)."""
    nets = ["0" if port == "vss" else port for port in subckt_ports("logic_cosim")]
    return f"xlogic {' '.join(nets)} logic_cosim"


# Model inputs that only the model has: temperature shift (V read as kelvin) and
# fractional frequency offset of the oscillator
MODEL_INPUTS = ("tshift", "fshift")


# Closed-loop stimulus

def reference_pwl(cycles, steps, first_edge_s=FIRST_EDGE_S, edge_s=20e-12):
    """Reference source with real edges. steps is a list of (edge, seconds): every edge from
    that one on arrives that much later."""
    period = 1 / FREF
    points = [(0.0, 0.0)]
    for k in range(cycles + 1):
        start = first_edge_s + k * period + sum(seconds for edge, seconds in steps if k >= edge)
        points += [(start, 0.0), (start + edge_s, 1.0),
                   (start + period / 2, 1.0), (start + period / 2 + edge_s, 0.0)]
    body = " ".join(f"{t:.6e} {{{v:g}*vdd}}" for t, v in points)
    return f"Vref refsrc 0 PWL({body})"


# Fixed-code runs, the dither delay and the oscillator fit

WORKERS = 3
FCW_HIGH, FCW_LOW = 16, 12
TEMP_STEP = 20.0
MIDDLE_TEMP = 47.5
LOCK_WEIGHT = 25
NEAR_WEIGHT = 5

# Fixed-code runs. The ring starts once per run and the codes are then stepped, so only the
# first code waits for the start-up; later codes wait for the ring supply and the bank plates.
START_NS = 1.6
SETTLE_NS = 0.3
COARSE_SETTLE_NS = 0.5
SUPPLY_SETTLE_NS = 0.6
CYCLES = 3
SPREAD_CYCLES = 2
POINT_MAX_STEP_PS = 4
STEPS_PER_CYCLE = 50
RAMP_PS = 10


class Segment:
    """One code and supply held in a fixed-code run, measured over whole cycles after a settle.
    The window is planned from f_hz, a frequency measured earlier in the bench or predicted by
    a fit of measured points. A segment without f_hz holds for window_ns and is measured over
    every whole cycle in it. A sampled segment runs with the reference on and measures over
    whole reference periods."""

    def __init__(self, code, f_hz=None, supply=None, settle_ns=SETTLE_NS, cycles=CYCLES, weight=None,
                 sampled=False, window_ns=None):
        if (f_hz is None) == (window_ns is None):
            raise ValueError(f"segment {code}: give either a planned frequency or a fixed window")
        if sampled and f_hz is None:
            raise ValueError(f"segment {code}: a sampled segment needs a planned frequency")
        self.code, self.supply, self.settle_ns, self.cycles, self.weight = code, supply, settle_ns, cycles, weight
        self.f_hz, self.window_ns = f_hz, window_ns
        self.sampled = sampled
        self.hold_ns = settle_ns + (window_ns if f_hz is None else (cycles + 1.3) / f_hz * 1e9)


# Sampled segments. The TDC and retime flops kick the ring at each edge of their clock, so a
# window of whole reference periods holds one rising and one falling kick, as every period of
# the loop does. Both ends of a window must lie clear of a kick. The plan allows for a clock
# edge up to 0.55 ns after the reference edge (code 62 of the dither at ss is about 0.4 ns);
# the measurement takes the clock edges from the waveform.
SAMPLED_PERIODS = 1
SAMPLED_DITHER_CODE = 31
TDC_DELAY_MAX_NS = 0.55
KICK_SETTLE_NS = 0.25
KICK_GUARD_NS = 0.05
REFERENCE_LEAD_NS = 0.1


def second_temperature(corner):
    """20 C toward the middle of the temperature range."""
    return corner.temp + (TEMP_STEP if corner.temp < MIDDLE_TEMP else -TEMP_STEP)


def pwl(points):
    return "PWL(" + " ".join(f"{t:.6e} {v:.6g}" for t, v in points) + ")"


def stepped_source(name, values, starts, ramp=RAMP_PS * 1e-12):
    points = [(0.0, values[0])]
    for index in range(1, len(values)):
        if values[index] != values[index - 1]:
            points += [(starts[index], values[index - 1]), (starts[index] + ramp, values[index])]
    return f"{name} {pwl(points) if len(points) > 1 else f'{values[0]:.6g}'}"


# Maximum step of each try, against the one asked for
RETRY_STEPS = (1.0, 0.9, 0.5)


def run_with_retry(folder, deck, include, lines, tran, max_step_ps, stop_s):
    """Runs a deck whose include ends with the .tran line that tran(max_step_ps) gives. A run
    whose time step collapses is run again at 0.9 and then half of the maximum step. The
    collapses come from a time point that lands next to a breakpoint of the start-up or of a
    d_cosim output bridge, and a slightly shorter step moves every later time point, at
    little more cost. Finer stages cost more at ff, where a run that gets past the first
    30 ps at 0.7 or 0.8 of the step still collapses some nanoseconds later. Any other
    failure, or a third collapse, stops the bench."""
    for attempt, factor in enumerate(RETRY_STEPS):
        (folder / include).write_text("\n".join(lines + [tran(max_step_ps * factor)]) + "\n")
        try:
            return run_ngspice(folder, deck, stop_s=stop_s)
        except SimulationError:
            log = folder / (Path(deck).stem + ".log")
            if attempt == len(RETRY_STEPS) - 1 or not log.exists() \
                    or "Timestep too small" not in log.read_text(errors="replace"):
                raise
            (folder / f"{Path(deck).stem}.collapsed{attempt + 1}.log").write_text(log.read_text(errors="replace"))


BIAS_NODES = ("pbias", "xbias.pcore", "xbias.ngate", "xbias.source", "xbias.drive", "xbias.gate_ref",
              "xbias.kick")


def read_bias_point(log):
    """Node voltages of the bias from a bias_op.sp log, {node: volts}; a missing node fails."""
    found = dict(re.findall(r"^v\(([\w.]+)\)\s*=\s*([-+0-9.eE]+)", log.read_text(errors="replace"), flags=re.M))
    missing = [node for node in BIAS_NODES if node not in found]
    if missing:
        raise SimulationError(f"{log}: no operating point for {', '.join(missing)}")
    return {node: float(found[node]) for node in BIAS_NODES}


def bias_point(corner, supply, folder, temp=None):
    """Node voltages of the bias alone at its operating point, {node: volts}. The header's gate
    filter holds its node for microseconds, so a run at another temperature needs its own."""
    spice_setup(folder, corner)
    (folder / "bias_op.inc").write_text(f"Vdd vdd 0 {supply:.6g}\n"
                                        + (f".temp {temp:.6g}\n" if temp is not None else ""))
    log = run_ngspice(folder, "bias_op.sp")
    return read_bias_point(log)


def initial_conditions(corner, supply, folder, temp=None):
    """Ring at a1 low and b1 high, the bias at its operating point (worked out in folder). A
    bias that starts from 0 with the supply already up stalled the solver at its start-up leg."""
    bias = bias_point(corner, supply, folder, temp)
    return (f".ic v(vdd)={supply:.6g} v(xdut.a1)=0 v(xdut.b1)={supply:.4g} "
            + " ".join(f"v(xdut.{node})={volts:.5g}" for node, volts in bias.items()))


def schedule(segments):
    """Start of each segment and the run's stop in ns, and the first reference edge in ns
    (None where no segment is sampled). Sampled segments follow the others, and the reference
    starts with the first of them."""
    sampled = [segment.sampled for segment in segments]
    if any(sampled) and sampled != sorted(sampled):
        raise SimulationError("sampled segments must follow every other segment of a run")
    segments[0].settle_ns = max(segments[0].settle_ns, START_NS)
    segments[0].hold_ns += START_NS - SETTLE_NS
    period_ns, half_ns = 1e9 / FREF, 0.5e9 / FREF
    starts, reference_ns, time = [], None, 0.0
    for segment in segments:
        starts.append(time)
        if not segment.sampled:
            time += segment.hold_ns
            continue
        if reference_ns is None:
            reference_ns = max(time, REFERENCE_LEAD_NS)
        ring_ns = 1e9 / segment.f_hz
        # planned window start: a settled code, clear of the kick at every half period
        anchor = time + segment.settle_ns
        phase = (anchor - reference_ns) % half_ns
        earliest = TDC_DELAY_MAX_NS + KICK_SETTLE_NS
        latest = half_ns - KICK_GUARD_NS - 1.2 * ring_ns
        if phase < earliest:
            anchor += earliest - phase
        elif phase > latest:
            anchor += half_ns - phase + earliest
        segment.hold_ns = anchor - time + SAMPLED_PERIODS * period_ns + 1.5 * ring_ns
        time += segment.hold_ns
    return np.array(starts), round(time, 4), reference_ns


def sampling_reference(first_ns, stop_ns):
    """Reference from first_ns to the end of the run, as in the loop."""
    cycles = int(np.ceil((stop_ns - first_ns) * 1e-9 * FREF))
    return reference_pwl(cycles, [], first_edge_s=first_ns * 1e-9)


def sampled_window(edges, kicks, settle_end, stop):
    """First and last ring edge of a window of whole reference periods that starts at or after
    settle_end, with no kick near either end. None where the window does not fit before stop."""
    span = SAMPLED_PERIODS / FREF
    settle, guard = KICK_SETTLE_NS * 1e-9, KICK_GUARD_NS * 1e-9
    start = settle_end
    for _ in range(4 * SAMPLED_PERIODS + 8):
        first_index = int(np.searchsorted(edges, start))
        last_index = int(np.searchsorted(edges, start + span))
        if last_index >= len(edges) or edges[last_index] > stop:
            return None
        first, last = edges[first_index], edges[last_index]
        moves = [kick + settle for kick in kicks if start - settle < kick <= first + guard]
        moves += [kick - span + settle for kick in kicks if start + span - settle < kick <= last + guard]
        if not moves:
            return first_index, last_index
        # 1 ps past the kick, so that the same kick a period later does not hold the start back
        start = max(moves) + 1e-12
    return None


def segment_run(corner, tag, segments, temp=None, max_step_ps=None):
    """Fixed-code run through the segments. Returns a point per segment, the waves and the
    segment start times. max_step_ps, where given, replaces the step of 50 a cycle."""
    folder = corner.run_dir / "points" / tag
    spice_setup(folder, corner)
    starts_ns, stop_ns, reference_ns = schedule(segments)
    starts = starts_ns * 1e-9
    holds = np.array([segment.hold_ns for segment in segments])
    supplies = [segment.supply or corner.vdd for segment in segments]

    levels = [code_levels(*segment.code, corner.vdd, SAMPLED_DITHER_CODE if segment.sampled else 0)
              for segment in segments]
    sampled = reference_ns is not None
    deck, names = ("sampled_point.sp", ["a1", "vring", "idd", "ref_tdc"]) if sampled else \
        ("model_point.sp", ["a1", "vring", "idd"])
    lines = ["Vpark park 0 0"] + ([sampling_reference(reference_ns, stop_ns)] if sampled else [])
    for name in levels[0]:
        lines.append(stepped_source(f"V{name[1:]} {name[1:]} 0", [level[name] for level in levels], starts))
    lines.append(stepped_source("Vdd vdd 0", supplies, starts))
    lines.append(dut_line("atarin_analog"))
    if temp is not None:
        lines.append(f".temp {temp:.6g}")
    lines.append(initial_conditions(corner, supplies[0], folder / "bias_op", temp))
    if max_step_ps is None and any(segment.f_hz is None for segment in segments):
        max_step_ps = PROBE_MAX_STEP_PS
    elif max_step_ps is None:
        fastest = 1.2 * max(segment.f_hz for segment in segments)
        max_step_ps = min(POINT_MAX_STEP_PS, 1e12 / (STEPS_PER_CYCLE * fastest))
    run_with_retry(folder, deck, "point.inc", lines,
                   lambda step_ps: f".tran 0.5p {stop_ns:.4f}n 0 {step_ps:.3g}p uic", max_step_ps, stop_ns * 1e-9)
    waves = measure.read_wrdata(folder / "point.txt", names)
    check_length(waves["time"], stop_ns * 1e-9, folder / "point.txt")

    edges = measure.ring_crossings(waves["time"], waves["a1"], rising=True)
    kicks = np.sort(np.concatenate([measure.crossings(waves["time"], waves["ref_tdc"], corner.vdd / 2, rising=edge)
                                    for edge in (True, False)])) if sampled else np.zeros(0)
    points = []
    for index, segment in enumerate(segments):
        first = starts[index] + segment.settle_ns * 1e-9
        end = starts[index] + holds[index] * 1e-9
        if segment.sampled:
            window = sampled_window(edges, kicks, first, end)
            if window is None:
                raise SimulationError(f"{tag}: code {segment.code} has no window of {SAMPLED_PERIODS} reference "
                                      "periods clear of the TDC clock edges")
            inside = edges[window[0]:window[1] + 1]
        else:
            inside = edges[(edges >= first) & (edges <= end)]
            if segment.f_hz is not None:
                inside = inside[:segment.cycles + 1]
            if len(inside) < segment.cycles + 1:
                raise SimulationError(f"{tag}: code {segment.code} has {max(len(inside) - 1, 0)} whole cycles "
                                      f"of {segment.cycles}")
        point = {
            "coarse": segment.code[0], "fine": segment.code[1], "therm": segment.code[2],
            "vdd": supplies[index], "temp": corner.temp if temp is None else temp,
            "f_hz": (len(inside) - 1) / (inside[-1] - inside[0]),
            "v_ring": measure.mean_between(waves["time"], waves["vring"], inside[0], inside[-1]),
        }
        # The supply current of a sampled segment carries the reference path as well
        if not segment.sampled:
            point["i_ring"] = measure.mean_between(waves["time"], -waves["idd"], inside[0], inside[-1])
        if segment.weight:
            point["weight"] = segment.weight
        points.append(point)
    return points, waves, starts


def supply_settling(corner, waves, starts, segments):
    """Time constant of the ring supply after each supply step between segments that are not
    sampled, the median over the steps."""
    edges = measure.ring_crossings(waves["time"], waves["a1"], rising=True)
    supplies = [segment.supply or corner.vdd for segment in segments]
    constants = []
    for index in range(1, len(segments)):
        if supplies[index] != supplies[index - 1] and not segments[index].sampled:
            t_step = starts[index] + RAMP_PS * 1e-12
            t_end = starts[index] + segments[index].hold_ns * 1e-9
            constants.append(fit.settling_time(waves["time"], waves["vring"], edges, t_step, t_end))
    if not constants:
        raise SimulationError("no supply step to take the ring supply's settling from")
    return float(np.median(constants))


def in_parallel(jobs):
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = [pool.submit(*job) for job in jobs]
        return [future.result() for future in futures]


# Ripple transfer on transistors. VDD carries the ripple from the start, so the ring supply and
# the bias follow it in steady state once the window opens. A window opened 0.3 ns after the
# start read a quarter lower at tt than one opened 1.4 ns after it.
RIPPLE_PP_V = 5e-3
RIPPLE_HZ = 20e6
TRANSFER_SETTLE_NS = 1.4
# The ring's period moves from cycle to cycle by about 0.2 MHz rms without the ripple, a pattern
# that rising and falling edges share, so a short window reads it as part of the tone. At tt,
# windows of 32, 64 and 80 cycles read the transfer with a scatter of 35, 8 and 4% (1 sigma).
TRANSFER_CYCLES = 64
# The window is planned from the spread's fit, which put the lock code 1.4% fast at sc
TRANSFER_PLAN_MARGIN = 0.95


def ripple_transfer(corner, code, f_hz):
    """Frequency change per volt of VDD at a fixed code under the ripple, a phasor against the
    ripple's sine (fit.supply_transfer gives the same from the model). Returns the phasor and
    the tone fit."""
    folder = corner.run_dir / "points" / "ripple_transfer"
    spice_setup(folder, corner)
    first_ns = START_NS + TRANSFER_SETTLE_NS
    stop_ns = round(first_ns + (TRANSFER_CYCLES + 1.3) / (TRANSFER_PLAN_MARGIN * f_hz) * 1e9, 4)
    lines = ["Vpark park 0 0"]
    lines += [f"V{name[1:]} {name[1:]} 0 {level:.6g}" for name, level in code_levels(*code, corner.vdd).items()]
    lines.append(f"Vdd vdd 0 SIN({corner.vdd:.6g} {RIPPLE_PP_V / 2:.6g} {RIPPLE_HZ:.6g} 0 0)")
    lines.append(dut_line("atarin_analog"))
    lines.append(initial_conditions(corner, corner.vdd, folder / "bias_op"))
    max_step_ps = min(POINT_MAX_STEP_PS, 1e12 / (STEPS_PER_CYCLE * 1.2 * f_hz))
    run_with_retry(folder, "model_point.sp", "point.inc", lines,
                   lambda step_ps: f".tran 0.5p {stop_ns:.4f}n 0 {step_ps:.3g}p uic", max_step_ps, stop_ns * 1e-9)
    waves = measure.read_wrdata(folder / "point.txt", ["a1", "vring", "idd"])
    check_length(waves["time"], stop_ns * 1e-9, folder / "point.txt")
    edges = measure.ring_crossings(waves["time"], waves["a1"], rising=True)
    edges = edges[edges >= first_ns * 1e-9][:TRANSFER_CYCLES + 1]
    if len(edges) < TRANSFER_CYCLES + 1:
        raise SimulationError(f"ripple transfer at code {code}: {len(edges) - 1} whole cycles of {TRANSFER_CYCLES}")
    try:
        tone = measure.frequency_tone(edges, RIPPLE_HZ)
    except ValueError as failure:
        raise SimulationError(f"ripple transfer at code {code}: {failure}") from None
    return tone.deviation_hz / (RIPPLE_PP_V / 2), tone


# Dither delay on transistors

DITHER_CODES = (0, 1, 2, 4, 8, 16, 32, 62, 31)
DITHER_FIRST_EDGE_NS = 1.0
DITHER_MAX_STEP_PS = 2
DITHER_HIGH_NS = 0.7
DITHER_LOW_NS = 2.0
DITHER_WRITE_NS = 0.05


DITHER_VECTORS = ["ref", "ref_tdc", "refsrc"]


def measure_dither(corner):
    """Delay from the buffered reference to the TDC's copy at the codes that separate the bits,
    as {code: seconds}. Each code is written just after a rising edge as the logic writes it,
    so the next edge is delayed by it, and a first edge latches the middle code. The reference
    stays low for 2 ns as in the loop, because the ramp recovers in the low phase and a 1 ns
    low phase cut the delay of code 62 by 33 ps at ss. Its high phase is shortened to 0.7 ns,
    which still outlasts the longest delay."""
    folder = corner.run_dir / "dither"
    spice_setup(folder, corner)
    high, period = DITHER_HIGH_NS * 1e-9, (DITHER_HIGH_NS + DITHER_LOW_NS) * 1e-9
    first = DITHER_FIRST_EDGE_NS * 1e-9
    codes = [31] + list(DITHER_CODES)
    edge = 20e-12
    reference = [(0.0, 0.0)]
    for k in range(len(codes)):
        start = first + k * period
        reference += [(start, 0.0), (start + edge, corner.vdd), (start + high, corner.vdd),
                      (start + high + edge, 0.0)]
    lines = [f"Vref refsrc 0 {pwl(reference)}"]
    code_starts = [0.0] + [first + (k - 1) * period + DITHER_WRITE_NS * 1e-9 for k in range(1, len(codes))]
    for bit in range(fit.DITHER_BITS):
        values = [corner.vdd * ((code >> bit) & 1) for code in codes]
        lines.append(stepped_source(f"Vcode{bit} code{bit} 0", values, code_starts))
    stop = round((first + (len(codes) - 1) * period + high + 0.3e-9) * 1e9, 4) * 1e-9
    lines.append(f".tran 0.5p {stop * 1e9:.4f}n 0 {DITHER_MAX_STEP_PS}p")
    (folder / "dither.inc").write_text("\n".join(lines) + "\n")
    run_ngspice(folder, "model_dither.sp", stop_s=stop)
    waves = measure.read_wrdata(folder / "dither.txt", DITHER_VECTORS)
    check_length(waves["time"], stop, folder / "dither.txt")

    rising_in = measure.crossings(waves["time"], waves["ref"], corner.vdd / 2, rising=True)
    rising_out = measure.crossings(waves["time"], waves["ref_tdc"], corner.vdd / 2, rising=True)
    if len(rising_in) != len(codes):
        raise SimulationError(f"{len(rising_in)} reference edges in the dither run, expected {len(codes)}")
    delays = []
    for k, code in enumerate(codes):
        after = rising_out[(rising_out > rising_in[k]) & (rising_out < rising_in[k] + high)]
        if len(after) != 1:
            raise SimulationError(f"dither code {code}: {len(after)} output edges in the high phase of ref")
        delays.append(after[0] - rising_in[k])
    measured = {}
    for code, delay in zip(codes[1:], delays[1:]):
        measured.setdefault(code, []).append(delay)
    return {code: float(np.mean(values)) for code, values in measured.items()}


def reference_delay(corner):
    """Delay parameter of the model's reference buffer, from the transistor path's rising edges
    in the dither run that measure_dither has made at this corner.

    The delay is taken from the reference source through the driver stand-in of the model runs,
    because the model's buffer draws no input current. On transistors the kit driver and the
    buffer's input load behind the 200 ohm add about 10 ps at ff (8 ps from ref_in to ref against
    17 ps from the source), and the fitted pole must carry that part too."""
    path = corner.run_dir / "dither" / "dither.txt"
    waves = measure.read_wrdata(path, DITHER_VECTORS)
    drive = fit.single_pole(waves["time"], waves["refsrc"], DRIVER_MODEL_R * DRIVER_MODEL_C)
    return fit.edge_delay(waves["time"], drive, waves["ref"], corner.vdd / 2)


# Codes to measure. The probe and the spread together separate every bit; the lock runs sit at
# and around the lock codes that their fit predicts, and carry the supply steps.

# The probe holds the band's fastest code and coarse 8 for fixed windows, which give two whole
# cycles down to 3.0 and 1.7 GHz, well below either code at any corner. Every later window is
# planned from the probe's frequencies or from a fit of measured points.
PROBE_CODES = ((0, 0, 7), (8, 0, 7))
PROBE_WINDOWS_NS = (1.0, 1.8)
# 50 steps a cycle up to 8 GHz, above any band top
PROBE_MAX_STEP_PS = 2.5
SPREAD_CODES = [(1, 0, 7), (2, 0, 7), (4, 0, 7), (5, 0, 7), (5, 0, 15), (5, 1, 7), (5, 2, 7), (5, 4, 7),
                (5, 8, 7), (5, 16, 7)]
# A fine unit against a coarse unit in period at tt. The fine varactor does not follow cscale and
# the coarse capacitor does, so the ratio moves by up to 40% over the corners, which moves the
# planned frequency of the spread's largest fine code by under 3%.
FINE_PER_COARSE = 0.07


def probe_segments():
    settles = (SETTLE_NS, COARSE_SETTLE_NS)
    return [Segment(code, settle_ns=settle, cycles=SPREAD_CYCLES, window_ns=window)
            for code, settle, window in zip(PROBE_CODES, settles, PROBE_WINDOWS_NS)]


def planned_frequency(probe, code):
    """Frequency of a code from the probe's two points, with the period linear in the bank units
    between them (coarse units and fine units at FINE_PER_COARSE)."""
    fast, slow = (next(point for point in probe if (point["coarse"], point["fine"], point["therm"]) == code)
                  for code in PROBE_CODES)
    unit_s = (1 / slow["f_hz"] - 1 / fast["f_hz"]) / (PROBE_CODES[1][0] - PROBE_CODES[0][0])
    if unit_s <= 0:
        raise SimulationError(f"the probe's coarse {PROBE_CODES[1][0]} is not slower than coarse {PROBE_CODES[0][0]}")
    return 1 / (1 / fast["f_hz"] + unit_s * (code[0] + FINE_PER_COARSE * code[1]))


def spread_segments(probe):
    segments = []
    for index, code in enumerate(SPREAD_CODES):
        settle = COARSE_SETTLE_NS if index and code[0] != SPREAD_CODES[index - 1][0] else SETTLE_NS
        segments.append(Segment(code, planned_frequency(probe, code), settle_ns=settle, cycles=SPREAD_CYCLES))
    return segments


def measure_codes(corner):
    """The probe and the spread planned from it, every point of both."""
    probe, _, _ = segment_run(corner, "probe", probe_segments())
    spread, _, _ = segment_run(corner, "spread", spread_segments(probe))
    return probe + spread


def lock_code(params, target_hz, vdd, temp):
    """Band search as the logic runs it: the slowest band whose top (fine 0) reaches the target,
    then the fine code nearest the target at therm 7."""
    def frequency(coarse, fine):
        return fit.model_frequency(params, coarse, fine, 7, vdd, temp)[0]

    reaching = [coarse for coarse in range(16) if frequency(coarse, 0) >= target_hz]
    coarse = max(reaching) if reaching else 0
    fine = min(range(32), key=lambda code: abs(frequency(coarse, code) - target_hz))
    return coarse, fine


def fine_neighbour(fine):
    """Fine code across which the logic measures F: the next one up, or 30 from the top code."""
    return 30 if fine == 31 else fine + 1


# Codes measured around each lock code besides the lock code itself
LOCK_POINTS = ("therm_ends", "fine_neighbours", "band_top")


def lock_segments(corner, params, target_hz, supply_steps, lock_points=LOCK_POINTS, sampled=False):
    """Lock code, supply steps at it and the codes named in lock_points: its thermometer ends,
    the fine neighbours across the target and the band top nearest the target on either side
    of the coarse decision. Sampled, every code runs with the reference on, after the supply
    steps, which keep the reference off and serve only the supply fit."""
    unknown = set(lock_points) - set(LOCK_POINTS)
    if unknown:
        raise ValueError(f"unknown lock points {sorted(unknown)}")
    coarse, fine = lock_code(params, target_hz, corner.vdd, corner.temp)
    guess = fit.model_frequency(params, coarse, fine, 7, corner.vdd, corner.temp)[0]
    segments = []
    if supply_steps or not sampled:
        segments.append(Segment((coarse, fine, 7), guess, weight=None if sampled else LOCK_WEIGHT))
    if supply_steps:
        segments += [Segment((coarse, fine, 7), guess, supply=corner.vdd * 1.01, settle_ns=SUPPLY_SETTLE_NS),
                     Segment((coarse, fine, 7), guess, supply=corner.vdd * 0.99, settle_ns=SUPPLY_SETTLE_NS)]
    held = [7] if sampled else []
    if "therm_ends" in lock_points:
        held += [0, 15]
    for index, therm in enumerate(held):
        settle = SUPPLY_SETTLE_NS if supply_steps and index == 0 else SETTLE_NS
        segments.append(Segment((coarse, fine, therm), guess, supply=corner.vdd if supply_steps else None,
                                settle_ns=settle, weight=LOCK_WEIGHT, sampled=sampled))
    if "fine_neighbours" in lock_points:
        for neighbour in (fine - 1, fine + 1):
            if 0 <= neighbour <= 31:
                segments.append(Segment((coarse, neighbour, 7), guess, cycles=SPREAD_CYCLES, weight=NEAR_WEIGHT,
                                        sampled=sampled))

    # the band top nearest the target decides the coarse search
    tops = {band: fit.model_frequency(params, band, 0, 7, corner.vdd, corner.temp)[0]
            for band in (coarse, coarse + 1) if band <= 15 and (band, 0) != (coarse, fine)}
    if tops and "band_top" in lock_points:
        band = min(tops, key=lambda code: abs(tops[code] - target_hz))
        segments.append(Segment((band, 0, 7), min(tops[band], guess), settle_ns=COARSE_SETTLE_NS,
                                cycles=SPREAD_CYCLES, weight=NEAR_WEIGHT, sampled=sampled))
    return (coarse, fine), segments


def measure_spread(corner):
    """The probe and spread of codes and the dither delay on transistors, side by side, and a
    first fit of the codes. Returns the fit, the points and the dither delays."""
    with ThreadPoolExecutor(max_workers=1) as dither_pool:
        dither = dither_pool.submit(measure_dither, corner)
        spread = measure_codes(corner)
        return fit.fit_oscillator(spread), spread, dither.result()


def measure_oscillator(corner, fcws=(FCW_HIGH, FCW_LOW), temperature=True, lock_step_ps=None,
                       lock_points=LOCK_POINTS, sampled=False, transfer=False):
    """Fixed-code runs on transistors, the dither delay and the fit. The supply steps sit at
    the first FCW's lock code, and lock_step_ps, where given, is the maximum time step of the
    runs at the lock codes. lock_points names the codes measured around each lock code
    (LOCK_POINTS), and sampled runs them with the reference on. With transfer, the ripple
    transfer is measured at the first FCW's lock code beside the lock runs. Returns the fit,
    the lock codes and a summary, which also holds the fit of the spread and the first FCW's
    lock run alone (first_lock_fit)."""
    # The dither run is needed only after the lock runs, so it runs beside both stages.
    with ThreadPoolExecutor(max_workers=1) as dither_pool:
        dither = dither_pool.submit(measure_dither, corner)
        oscillator, locks, summary = _fixed_code_runs(corner, fcws, temperature, lock_step_ps, lock_points, sampled,
                                                      transfer)
        summary["dither_delays_s"] = dither.result()
    return oscillator, locks, summary


def _fixed_code_runs(corner, fcws, temperature, lock_step_ps, lock_points, sampled, transfer):
    spread = measure_codes(corner)
    first_fit = fit.fit_oscillator(spread)

    locks, runs = {}, []
    for fcw in fcws:
        locks[fcw], segments = lock_segments(corner, first_fit, fcw * FREF, supply_steps=fcw == fcws[0],
                                             lock_points=lock_points, sampled=sampled)
        runs.append(segments)
    jobs = [(segment_run, corner, f"lock{fcw}", segments, None, lock_step_ps) for fcw, segments in zip(fcws, runs)]
    if temperature:
        temperature_run = []
        for fcw in fcws:
            code = locks[fcw] + (7,)
            temperature_run.append(Segment(code, fit.model_frequency(first_fit, *code, corner.vdd, corner.temp)[0],
                                           settle_ns=COARSE_SETTLE_NS))
        jobs.append((segment_run, corner, "temperature", temperature_run, second_temperature(corner)))
    transfer_code = locks[fcws[0]] + (7,)
    if transfer:
        jobs.append((_failure_kept, ripple_transfer, corner, transfer_code,
                     fit.model_frequency(first_fit, *transfer_code, corner.vdd, corner.temp)[0]))
    results = in_parallel(jobs)
    transfer_result = results.pop() if transfer else None
    high, high_waves, high_starts = results[0]
    others = [point for points, _, _ in results[1:] for point in points]

    # Sampled, the first point of the supply steps has no reference running and stays out of the fit.
    supply = {"points": high[:3], "tau_s": supply_settling(corner, high_waves, high_starts, runs[0])}
    first_lock = spread + ([] if sampled else [high[0]]) + high[3:]
    oscillator = fit.fit_oscillator(first_lock + others, supply=supply)
    summary = {"points": first_lock + others, "supply_points": high[:3], "tau_s": supply["tau_s"],
               "first_fit": first_fit, "locks": locks,
               "first_lock_fit": fit.fit_oscillator(first_lock, supply=supply) if others else oscillator}
    if isinstance(transfer_result, SimulationError):
        summary["transfer"] = {"code": transfer_code, "failure": str(transfer_result)}
    elif transfer:
        phasor = transfer_result[0]
        summary["transfer"] = {"code": transfer_code, "phasor_hz_per_v": [phasor.real, phasor.imag],
                               "mean_hz": transfer_result[1].mean_hz, "cycles": transfer_result[1].cycles}
    return oscillator, locks, summary


def _failure_kept(function, *arguments):
    """A run whose failure is returned, for a figure that the rest of the bench does not need."""
    try:
        return function(*arguments)
    except SimulationError as failure:
        return failure
