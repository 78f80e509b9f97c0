"""Loop bench: block points on transistors, oscillator fit, behavioural settle, ten cycles on transistors."""

import json
import os
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from atarin import fit, logicio, measure

ROOT = Path.cwd()
FREF = 250e6
FCW = 16
STEP_LSB = 8
MAX_STEP_PS = 2
RESPONSE_CYCLES = 10
LOCK_WEIGHT = 25
FIRST_EDGE_S = 2e-9
POINT_NS = 3.5
POINT_SETTLE_NS = 2.0


CPU_SECONDS = {}


class SimulationError(RuntimeError):
    pass


class Corner:
    def __init__(self):
        env = os.environ
        try:
            self.name = env["SIGNOFF_CORNER"]
            self.vdd = float(env["SIGNOFF_VDD"])
            self.temp = float(env["SIGNOFF_TEMP"])
            self.header = Path(env["SIGNOFF_HEADER"])
            self.netlist = Path(env["SIGNOFF_NETLIST"])
            self.run_dir = Path(env["SIGNOFF_DIR"])
        except KeyError as missing:
            raise SystemExit(f"loop: {missing} is not set; run this bench through signoff")


LEVELS = ("circuits/dco.sp", "circuits/atarin_analog.sp")
LOOP_LEVELS = LEVELS + ("model/atarin_model.inc", "model/logic.inc")


def spice_setup(folder, corner, levels=LEVELS, driver="kit"):
    """Own folder for one ngspice run: OSDI models, one thread, signoff's header and cells, our levels."""
    folder.mkdir(parents=True, exist_ok=True)
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    model_osdi = ROOT / "build" / "model" / "dco.osdi"
    if not model_osdi.exists():
        raise SimulationError(f"{model_osdi} is missing; run 'make model' first")
    (folder / ".spiceinit").write_text(
        f"osdi {pdk / 'asap7/models/osdi/bsimcmg.osdi'}\n"
        f"osdi {model_osdi}\n"
        "set num_threads=1\n")
    for library in sorted((ROOT / "build").glob("*/*.so")):
        link = folder / library.name
        if not link.exists():
            link.symlink_to(library)
    (folder / "kit_cells.inc").write_text(kit_driver(pdk) if driver == "kit" else DRIVER_MODEL)
    (folder / "signoff.inc").write_text(
        f".include {corner.header}\n.include {corner.netlist}\n.include kit_cells.inc\n")
    (folder / "levels.inc").write_text(
        "".join(f".include {ROOT / part}\n" for part in levels))


KIT_DRIVER = "BUFx2_ASAP7_75t_L"

# Line driver of the behavioural runs: the logic's level through the kit cell's output
# resistance, so the model's control inputs see an edge and no transistor is simulated.
DRIVER_MODEL = f"""* {KIT_DRIVER}, behavioural stand-in for model runs
.subckt {KIT_DRIVER} VSS VDD A Y
Rout A Y 1k
Cload Y VSS 1f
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


def run_ngspice(folder, deck):
    """Runs one deck in its folder; an abort, an error line or a short waveform is a failure."""
    shutil.copy(ROOT / "benches" / deck, folder / deck)
    log = folder / (Path(deck).stem + ".log")
    with open(log, "w") as out:
        process = subprocess.Popen(["ngspice", "-b", deck], cwd=folder, stdout=out,
                                   stderr=subprocess.STDOUT, env=ngspice_env())
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    CPU_SECONDS[folder.name] = usage.ru_utime + usage.ru_stime
    text = log.read_text(errors="replace")
    if process.returncode != 0:
        raise SimulationError(f"ngspice exited {process.returncode} on {folder / deck}")
    for bad in ("Error:", "error:", "simulation(s) aborted", "Timestep too small"):
        if bad in text:
            raise SimulationError(f"'{bad}' in {log}")
    return log


def ngspice_env():
    env = dict(os.environ)
    env["OMP_NUM_THREADS"] = "1"
    return env


def check_length(time, stop_s, source):
    if len(time) == 0 or time[-1] < stop_s * (1 - 1e-6):
        reached = time[-1] if len(time) else 0.0
        raise SimulationError(f"{source} stops at {reached * 1e9:.3f} ns of {stop_s * 1e9:.3f} ns")


def code_levels(coarse, fine, therm, level):
    bits = {f"vc{i}": level * ((coarse >> i) & 1) for i in range(4)}
    bits.update({f"vf{i}": level * ((fine >> i) & 1) for i in range(5)})
    bits.update({f"vt{i}": level * (i < therm) for i in range(15)})
    return bits


# Block points on transistors

def measure_point(corner, tag, coarse, fine, therm, supply):
    folder = corner.run_dir / "points" / tag
    spice_setup(folder, corner)
    stop = POINT_NS * 1e-9
    params = code_levels(coarse, fine, therm, corner.vdd)
    params["vpoint"] = supply
    lines = [f".param {name}={value:.6g}" for name, value in params.items()]
    lines.append(f".ic v(xdut.a1)=0 v(xdut.b1)={supply:.4g}")
    lines.append(f".tran 0.5p {POINT_NS}n 0 {MAX_STEP_PS}p uic")
    (folder / "point.inc").write_text("\n".join(lines) + "\n")
    run_ngspice(folder, "loop_point.sp")
    waves = measure.read_wrdata(folder / "point.txt", ["a1", "b1", "vring", "idd"])
    time = waves["time"]
    check_length(time, stop, folder / "point.txt")
    f_hz = measure.frequency(time, waves["a1"], supply / 2, t_start=POINT_SETTLE_NS * 1e-9)

    # supply figures over whole ring cycles, so a part cycle does not bias a 1% supply step
    edges = measure.crossings(time, waves["a1"], supply / 2, rising=True)
    edges = edges[edges >= POINT_SETTLE_NS * 1e-9]
    return {
        "coarse": coarse, "fine": fine, "therm": therm, "vdd": supply, "temp": corner.temp,
        "f_hz": f_hz,
        "v_ring": measure.mean_between(time, waves["vring"], edges[0], edges[-1]),
        "i_ring": measure.mean_between(time, -waves["idd"], edges[0], edges[-1]),
    }


def measure_points(corner, codes, supply=None, workers=4):
    supply = corner.vdd if supply is None else supply
    with ThreadPoolExecutor(max_workers=workers) as pool:
        jobs = [pool.submit(measure_point, corner,
                            f"c{c}_f{f}_t{t}_v{supply * 1e3:.0f}", c, f, t, supply)
                for c, f, t in codes]
        return [job.result() for job in jobs]


def search_codes(corner, target_hz):
    """Band search as the logic will do it: coarse by SAR at fine 0, then fine by SAR at mid therm."""
    coarse = 0
    table = []
    for bit in (3, 2, 1, 0):
        trial = coarse | (1 << bit)
        point = measure_points(corner, [(trial, 0, 7)])[0]
        table.append(point)
        if point["f_hz"] >= target_hz:
            coarse = trial
    fine = 0
    for bit in (4, 3, 2, 1, 0):
        trial = fine | (1 << bit)
        point = measure_points(corner, [(coarse, trial, 7)])[0]
        table.append(point)
        if point["f_hz"] >= target_hz:
            fine = trial

    # the SAR ends on the last code above the target; the nearer neighbour centres the thermometer
    measured = {(p["coarse"], p["fine"]): p["f_hz"] for p in table}
    for code in (fine, fine + 1):
        if (coarse, code) not in measured and code <= 31:
            point = measure_points(corner, [(coarse, code, 7)])[0]
            table.append(point)
            measured[(coarse, code)] = point["f_hz"]
    candidates = [code for code in (fine, fine + 1) if (coarse, code) in measured]
    fine = min(candidates, key=lambda code: abs(measured[(coarse, code)] - target_hz))
    return coarse, fine, table


def fit_points(corner, coarse, fine):
    """Points around the lock codes. The lock codes and the thermometer ends are weighted,
    because the loop runs there and a period-sum model cannot fit every code exactly."""
    lock = [(coarse, fine, 7), (coarse, fine, 0), (coarse, fine, 15)]
    codes = [(coarse ^ (1 << bit), fine, 7) for bit in range(4)]
    codes += [(coarse, fine ^ (1 << bit), 7) for bit in range(5)]
    points = measure_points(corner, lock + codes)
    points += measure_points(corner, [(coarse, fine, 7)], supply=corner.vdd * 1.01)
    for point in points[:len(lock)]:
        point["weight"] = LOCK_WEIGHT
    return points


# Closed-loop runs

def reference_pwl(cycles, step_cycle, step_s, first_edge_s=FIRST_EDGE_S, edge_s=20e-12):
    """Reference source with real edges; edges from step_cycle on arrive step_s late."""
    period = 1 / FREF
    points = [(0.0, 0.0)]
    for k in range(cycles + 1):
        start = first_edge_s + k * period + (step_s if k >= step_cycle else 0.0)
        points += [(start, 0.0), (start + edge_s, 1.0),
                   (start + period / 2, 1.0), (start + period / 2 + edge_s, 0.0)]
    body = " ".join(f"{t:.6e} {{{v:g}*vdd}}" for t, v in points)
    return f"Vref refsrc 0 PWL({body})"


def loop_run(corner, tag, dut, presets, cycles, step_cycle, step_lsb, max_step_ps):
    folder = corner.run_dir / tag
    spice_setup(folder, corner, LOOP_LEVELS, driver="kit" if dut == "atarin_analog" else "model")
    period = 1 / FREF
    stop = FIRST_EDGE_S + (cycles + 0.5) * period
    lsb_s = 1 / (FCW * FREF * 8)
    lines = [
        dut_line(dut, presets),
        reference_pwl(cycles, step_cycle, step_lsb * lsb_s),
        f".ic v(xdut.a1)=0 v(xdut.b1)={corner.vdd:.4g}",
        f".tran 1p {stop * 1e9:.4f}n 0 {max_step_ps}p uic",
    ]
    (folder / "run.inc").write_text("\n".join(lines) + "\n")
    logicio.write_presets(folder, presets)
    run_ngspice(folder, "loop.sp")
    waves = measure.read_wrdata(folder / "waves.txt", ["ref", "a1", "idd"])
    check_length(waves["time"], stop, folder / "waves.txt")
    trace = logicio.read_trace(folder / "logic_trace.csv")
    return waves, trace


def dut_line(dut, presets):
    ports = ("vdd 0 ref_in ref clk_out park c0 c1 c2 c3 f0 f1 f2 f3 f4 "
             + " ".join(f"t{i}" for i in range(15)) + " "
             + " ".join(f"tdc{i}" for i in range(8)) + " "
             + " ".join(f"cnt2_{i}" for i in range(5)) + " "
             + " ".join(f"cnt6_{i}" for i in range(5)))
    if dut == "atarin_analog":
        return f"xdut {ports} atarin_analog"
    return f"xdut {ports} atarin_model {fit.instance_params(presets['fit'])}"


def held_lock(errors, first, hold=16):
    """First trace line, from `first` on, of a hold of `hold` cycles within one LSB that
    lasts to the end of the run with no error beyond 2 LSB, else None."""
    errors = np.abs(np.asarray(errors[first:], dtype=float))
    run = 0
    for index, error in enumerate(errors):
        run = run + 1 if error <= 1 else 0
        if run == hold:
            start = index - hold + 1
            if np.all(errors[start:] <= 2):
                return first + start
            return None
    return None


def true_phase_lsb(waves, vdd, ref_edges):
    """DCO phase at each reference edge from the ring waveform, in TDC LSB (T/8)."""
    edges = measure.crossings(waves["time"], waves["a1"], vdd / 2, rising=True)
    phases = []
    for t_ref in ref_edges:
        count = np.searchsorted(edges, t_ref)
        if count < 2 or count >= len(edges):
            phases.append(np.nan)
            continue
        last, nxt = edges[count - 1], edges[count]
        phases.append(8 * (count + (t_ref - last) / (nxt - last)))
    return np.asarray(phases)


def count_errors(waves, trace, vdd):
    """Cycles whose decoded phase step differs from the waveform's by half a DCO cycle or more."""
    ref_edges = measure.crossings(waves["time"], waves["ref"], vdd / 2, rising=True)
    truth = true_phase_lsb(waves, vdd, ref_edges)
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


def main():
    corner = Corner()
    corner.run_dir.mkdir(parents=True, exist_ok=True)
    target = FCW * FREF

    coarse, fine, table = search_codes(corner, target)
    points = table + fit_points(corner, coarse, fine)
    oscillator = fit.fit_oscillator(points)
    base, therm_low, therm_high = points[len(table):len(table) + 3]
    supply_high = points[-1]
    print(f"f_base_ghz = {base['f_hz'] / 1e9:.4f}")
    print(f"therm_step_mean_mhz = {(therm_high['f_hz'] - therm_low['f_hz']) / 15 / 1e6:.3f}")
    print(f"pushing_lock_pct = {(supply_high['f_hz'] / base['f_hz'] - 1) / 0.01:.3f}")
    print(f"coarse_code = {coarse}")
    print(f"fine_code = {fine}")

    # behavioural settle from preset codes with a frequency and a phase error
    settle_cycles, settle_step_edge = 200, 8
    presets = logicio.track_presets(coarse, fine, integral=5.0, fcw=FCW)
    presets["fit"] = oscillator
    _, settle = loop_run(corner, "settle", "atarin_model", presets, settle_cycles,
                         step_cycle=settle_step_edge, step_lsb=16, max_step_ps=5)
    lock_line = held_lock(settle["error_lsb"], edge_line(settle_step_edge))
    print(f"settle_lock_cycle = {lock_line + 1 if lock_line is not None else -1}")

    # ten cycles on transistors from the settled state, and the model on the same response
    integral = float(np.mean(settle["integral"][-16:]))
    start = logicio.track_presets(settle["coarse"][-1], settle["fine"][-1], integral, fcw=FCW)
    start["fit"] = oscillator
    step_edge = 7
    cycles = step_edge + RESPONSE_CYCLES + 1
    waves, transistor = loop_run(corner, "transistor", "atarin_analog", start, cycles,
                                 step_cycle=step_edge, step_lsb=STEP_LSB, max_step_ps=MAX_STEP_PS)
    _, model = loop_run(corner, "model", "atarin_model", start, cycles,
                        step_cycle=step_edge, step_lsb=STEP_LSB, max_step_ps=MAX_STEP_PS)

    errors = count_errors(waves, transistor, corner.vdd)
    line = edge_line(step_edge)
    response_t = np.asarray(transistor["error_lsb"][line:], dtype=float)
    response_m = np.asarray(model["error_lsb"][line:], dtype=float)
    n = min(len(response_t), len(response_m), RESPONSE_CYCLES)
    if n < RESPONSE_CYCLES:
        raise SimulationError(f"only {n} cycles of step response were traced")
    agreement = 100 * np.linalg.norm(response_t[:n] - response_m[:n]) / np.linalg.norm(response_t[:n])
    therm = transistor["therm"]
    sign_ok = int(response_t[0] < 0 and therm[line] < therm[line - 1]
                  and abs(response_t[n - 1]) < abs(response_t[0]))

    step_time = FIRST_EDGE_S + step_edge / FREF
    power_mw = 1e3 * corner.vdd * measure.mean_between(
        waves["time"], -waves["idd"], step_time, step_time + RESPONSE_CYCLES / FREF)
    locked = int(lock_line is not None and errors == 0 and sign_ok == 1)

    summary = {"coarse": coarse, "fine": fine, "points": points, "fit": oscillator,
               "settle_lock_line": lock_line, "step_error_lsb_transistor": response_t[:n].tolist(),
               "step_error_lsb_model": response_m[:n].tolist(), "therm_transistor": therm,
               "therm_model": model["therm"], "cpu_seconds": CPU_SECONDS}
    (corner.run_dir / "loop_summary.json").write_text(json.dumps(summary, indent=1, default=float))
    print(f"count_errors = {errors}")
    print(f"sign_ok = {sign_ok}")
    print(f"agreement_pct = {agreement:.2f}")
    print(f"power_mw = {power_mw:.3f}")
    print(f"locked = {locked}")
    print(f"cpu_points_s = {sum(v for k, v in CPU_SECONDS.items() if k.startswith('c')):.1f}")
    for run in ("settle", "transistor", "model"):
        print(f"cpu_{run}_s = {CPU_SECONDS[run]:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, ValueError, OSError) as failure:
        print(f"loop: {failure}", file=sys.stderr)
        sys.exit(1)
