"""Random-jitter budget by source, an estimate from simulated sensitivities and device noise.

ngspice has no periodic noise analysis and its devices are silent in transient, so every figure
here is an estimate. The ring's sensitivity comes from charge kicks in one transient, its device
noise from .noise at instants of the cycle, and the loop's own quantizers from their step sizes.
Each source is shaped by the loop's transfer at the normalized gains and integrated over the band."""

import json
import math
import re
import struct
import time as clock
from pathlib import Path

import numpy as np

from atarin import fit, isf, logicio, macro, measure

ROOT = macro.ROOT
BAND_HZ = (10e3, 100e6)
GRID_POINTS = 801
FREF = macro.FREF
SEQUENCER = Path("rtl/atarin_sequencer.sv")

# Loop model: the error of reference edge n is registered on edge n + 1 and reaches the
# thermometer on edge n + 2, and the ring's phase at edge n + 3 carries it, so three reference
# cycles pass around the loop.
LATENCY_CYCLES = 3
ALPHA_SCALE = 2 ** -8
RHO_SCALE = 2 ** -14
K_REGISTER_PER_HZ = 15.36e-6
TDC_STEPS = 8

# Jitter of the dither delay's edge at code 62 from its jitter deck (ps rms, estimate, README);
# the slow-cold corner takes the slow figure, which is the larger at the same devices.
DITHER_EDGE_JITTER_PS = {"tt": 0.13, "ss": 0.31, "ff": 0.08, "sc": 0.31}

SOURCES = ("ring", "header", "therm", "tdc", "dither", "refpath")


class BudgetError(ValueError):
    """Raised when an input of the budget is missing or can't be read."""


# Loop

def read_numerators(path=None):
    """ALPHA_NUMERATOR and RHO_NUMERATOR of the sequencer, read from its source."""
    path = Path(path) if path is not None else ROOT / SEQUENCER
    if not path.is_file():
        raise BudgetError(f"{path} is missing")
    text = path.read_text()
    values = {}
    for name in ("ALPHA_NUMERATOR", "RHO_NUMERATOR"):
        found = re.findall(rf"localparam\s+(?:int\s+)?{name}\s*=\s*(\d+)\s*;", text)
        if len(found) != 1:
            raise BudgetError(f"{path}: {len(found)} definitions of {name}, expected one")
        values[name] = int(found[0])
        if values[name] <= 0:
            raise BudgetError(f"{path}: {name} is not positive")
    return values["ALPHA_NUMERATOR"], values["RHO_NUMERATOR"]


def loop_gains(k_hz, numerators, fref=FREF):
    """Gains of the PI as the logic sets them from a measured K (Hz a thermometer code):
    alpha and rho in code per LSB, and the ring's gain kd in LSB a cycle per code."""
    if not k_hz > 0:
        raise BudgetError(f"K must be positive, got {k_hz}")
    k_register = int(round(k_hz * K_REGISTER_PER_HZ))
    if not 1 <= k_register <= 255:
        raise BudgetError(f"K of {k_hz / 1e6:.3g} MHz is outside the logic's register")
    alpha_numerator, rho_numerator = numerators
    alpha = (alpha_numerator + k_register // 2) // k_register * ALPHA_SCALE
    rho = (rho_numerator + k_register // 2) // k_register * RHO_SCALE
    return {"alpha": alpha, "rho": rho, "kd": TDC_STEPS * k_hz / fref, "k_register": k_register}


def loop_transfer(f_hz, gains, fref=FREF, latency=LATENCY_CYCLES):
    """Open loop, error (1/(1+L)) and tracking (L/(1+L)) transfers at the reference rate."""
    z = np.exp(2j * np.pi * np.asarray(f_hz, dtype=float) / fref)
    inverse = 1 / z
    controller = gains["alpha"] + gains["rho"] * inverse / (1 - inverse)
    open_loop = gains["kd"] * controller * inverse ** (latency - 1) * inverse / (1 - inverse)
    return open_loop, 1 / (1 + open_loop), open_loop / (1 + open_loop)


def bandwidth_hz(gains, fref=FREF):
    """-3 dB frequency of the tracking transfer, from above the peaking."""
    f = np.geomspace(1e4, fref / 2, 4000)
    _, _, tracking = loop_transfer(f, gains, fref)
    below = np.nonzero(np.abs(tracking) >= 1 / math.sqrt(2))[0]
    if below.size == 0 or below[-1] == f.size - 1:
        raise BudgetError("the tracking transfer has no -3 dB point below half the reference rate")
    return float(f[below[-1]])


# Integration

def grid(band=BAND_HZ, points=GRID_POINTS):
    return np.geomspace(band[0], band[1], points)


def rms_seconds(f_hz, timing_psd, band=BAND_HZ):
    """Rms jitter over the band from a one-sided timing PSD (s^2/Hz)."""
    timing_psd = np.asarray(timing_psd, dtype=float)
    if not np.all(np.isfinite(timing_psd)) or np.any(timing_psd < 0):
        raise BudgetError("a timing PSD is negative or not finite")
    floor = np.maximum(timing_psd, 1e-300)
    # measure.rms_jitter integrates both sidebands of L(f); at a carrier of 1 Hz a timing PSD
    # S_x gives L = (2 pi)^2 S_x / 2 and a result in seconds.
    level = 10 * np.log10((2 * np.pi) ** 2 * floor / 2)
    return measure.rms_jitter(f_hz, level, 1.0, band[0], band[1])


PHASE_NOISE_OFFSETS_HZ = (1e6, 10e6)


def white_sampled(sigma_s, fref=FREF):
    """One-sided PSD of a white timing sequence of rms sigma at the reference rate."""
    return 2 * sigma_s ** 2 / fref


def free_running(f_hz, frequency_psd, f0):
    """Timing PSD of an oscillator whose frequency has the one-sided PSD given (Hz^2/Hz)."""
    f_hz = np.asarray(f_hz, dtype=float)
    return np.asarray(frequency_psd, dtype=float) / (f0 * 2 * np.pi * f_hz) ** 2


# Sources

def tdc_sigma(fcw, fref=FREF):
    """Quantization of a T/8 detector, uniform and white with the dither."""
    return 1 / (fcw * fref * TDC_STEPS) / math.sqrt(12)


def therm_sigma(k_hz, f0, fref=FREF):
    """First-order sigma-delta on the thermometer: the ring's phase at the reference edges
    carries the modulator's error (uniform, one code) times K over a reference cycle."""
    return k_hz / (fref * f0) / math.sqrt(12)


DITHER_CODE_MIDDLE = 31
DITHER_LEVELS = 32


def dither_residual_sigma(dither):
    """Rms of the dither delay less the best straight line over the codes the logic uses. The
    code is 31 plus the difference of two uniform 5-bit draws, so its distribution is a
    triangle on 0 to 62, and the logic's step estimate settles on the regression slope."""
    codes = np.arange(2 * DITHER_LEVELS - 1)
    weights = (DITHER_LEVELS - np.abs(codes - DITHER_CODE_MIDDLE)) / DITHER_LEVELS ** 2
    delays = np.array([dither["dither_base"] + sum(dither[f"dither_bit{bit}"] for bit in range(fit.DITHER_BITS)
                                                     if (code >> bit) & 1) for code in codes])
    design = np.column_stack([np.ones_like(codes, dtype=float), codes - DITHER_CODE_MIDDLE])
    root = np.sqrt(weights)
    line = np.linalg.lstsq(design * root[:, None], delays * root, rcond=None)[0]
    residual = delays - design @ line
    return float(math.sqrt(np.sum(weights * residual ** 2)))


def shaped(f_hz, gains, sources, fref=FREF):
    """Output timing PSD of each source. sources maps a name to (input PSD, where): where is
    "dco" for a noise of the ring, shaped by 1/(1+L), or "detector" for one at the sampling
    edge or the detector, shaped by L/(1+L)."""
    _, error, tracking = loop_transfer(f_hz, gains, fref)
    result = {}
    for name, (psd, where) in sources.items():
        if where == "dco":
            result[name] = np.asarray(psd) * np.abs(error) ** 2
        elif where == "detector":
            result[name] = np.asarray(psd) * np.abs(tracking) ** 2
        else:
            raise BudgetError(f"source {name}: unknown place {where!r}")
    return result


def worst_pick(by_fcw):
    """Worst figure over the FCWs, {fcw: ps} -> (fcw, ps)."""
    return measure.worst({fcw: value for fcw, value in by_fcw.items()}, "max")


# Ring device noise through the impulse sensitivity

def ring_noise(f_hz, phases, devices, sensitivity, supply_sensitivity, nodes, white_hz):
    """Rate of phase change PSD (rad^2/s^2 per Hz) from device noise at the instants of a cycle.

    devices maps a device to (PSD array [instant, frequency] of its noise current into the kicked
    node, on the frequency grid of f_hz plus its last point white_hz, and whether it also draws
    from the ring supply). sensitivity(phase) is the node's phase advance per charge (rad/C),
    supply_sensitivity that of the ring supply. The white part of each device acts through the
    rms of its effective sensitivity over the cycle, its excess (flicker) through the mean, so
    flicker counts only as far as the effective sensitivity has a mean. nodes is the number of
    ring nodes that see the same noise shifted in phase."""
    f_hz = np.asarray(f_hz, dtype=float)
    phases = np.asarray(phases, dtype=float)
    node_gain = sensitivity(phases)
    total = np.zeros_like(f_hz)
    parts = {}
    for name, (spectra, supplied) in devices.items():
        spectra = np.asarray(spectra, dtype=float)
        if spectra.shape != (phases.size, f_hz.size + 1):
            raise BudgetError(f"device {name}: noise array {spectra.shape} does not match "
                              f"{phases.size} instants and {f_hz.size + 1} frequencies")
        gain = node_gain - (supply_sensitivity if supplied else 0.0)
        white = spectra[:, -1]
        excess = np.clip(spectra[:, :-1] - white[:, None], 0, None)
        white_part = np.mean(gain ** 2 * white)
        flicker_part = np.mean(gain[:, None] * np.sqrt(excess), axis=0) ** 2
        parts[name] = nodes * (white_part + flicker_part)
        total += parts[name]
    return total, parts


# Transistor runs

RING_NODES = ("a1", "a2", "a3", "a4", "b1", "b2", "b3", "b4")
KICK_NODE = "a2"
DCO_LEVEL = "circuits/dco.sp"
START_NS = 1.6
STEADY_CYCLES = 3
KICKS = 24
KICK_SPACING_CYCLES = 2
KICK_FRACTION = 0.02
HARMONICS = 5
STEP_FRACTION = 0.02
STEP_LEAD_CYCLES = 4
STEP_SETTLE_TAU = 4
STEP_CYCLES = 4
STEPS_PER_CYCLE = 50
INSTANTS = 24
NOISE_DECADES = (3, 9)
NOISE_POINTS_PER_DECADE = 4


def ports_of(corner, cell):
    """Ports of a leaf cell in the corner's netlist, or of one of our levels."""
    if cell == "dco":
        return isf.subckt_ports((ROOT / DCO_LEVEL).read_text(), cell)
    return isf.subckt_ports(Path(corner.netlist).read_text(), cell)


def dco_allowed():
    return set(RING_NODES) | {"vdd", "vss", "pbias", "park", "vring"} | {f"c{i}" for i in range(fit.COARSE_BITS)} \
        | {f"f{i}" for i in range(fit.FINE_BITS)} | {f"t{i}" for i in range(fit.THERM_BITS)}


def oscillator_lines(corner, code, held=None):
    """Bias and oscillator at a code, the ring nodes on nets of their own names. held maps a
    node to a voltage, and such a node is held there by a source of its own for .noise."""
    lines = [isf.instance_line("xbias", "bias", ports_of(corner, "bias"), {"vss": "0"}, {"vdd", "vss", "pbias"}),
             "Cw_pbias pbias 0 {0.15f*wire}",
             isf.instance_line("xdco", "dco", ports_of(corner, "dco"), {"vss": "0"}, dco_allowed())]
    for name, level in macro.code_levels(*code, corner.vdd).items():
        if name[1:] in ports_of(corner, "dco"):
            lines.append(f"V{name[1:]} {name[1:]} 0 {level:.6g}")
    for node, volts in (held or {}).items():
        lines.append(f"Vhold_{node} {node} 0 dc {volts:.6g}")
    return lines


def ring_condition(oscillator, code, corner):
    f_hz, v_ring, i_ring = fit.model_frequency(oscillator, *code, corner.vdd, corner.temp)
    load = oscillator["g_switch"] * (1 + oscillator["vnom"] * oscillator["supplyco"]) + oscillator["g_leak"]
    tau = oscillator["c_dec"] / (oscillator["g_head"] + load)
    return f_hz, v_ring, i_ring, tau


def run_isf(corner, folder, code, oscillator):
    """Kicks on one ring node at a code (therm 7), then a current step on the ring supply.
    Returns the sensitivity, the ring supply's frequency sensitivity (Hz/A) and the waves of a
    steady cycle before the kicks."""
    code = (code[0], code[1], 7)
    f_guess, v_ring, i_ring, tau = ring_condition(oscillator, code, corner)
    if not f_guess > 0 or not i_ring > 0:
        raise BudgetError(f"the fit gives no ring at code {code}")
    period = 1 / f_guess
    charge = KICK_FRACTION * i_ring / (len(RING_NODES) * f_guess)
    first = START_NS * 1e-9 + STEADY_CYCLES * period
    kicks = isf.kick_times(first, period, KICKS, KICK_SPACING_CYCLES)
    charges = [charge * (1 if k % 2 == 0 else -1) for k in range(KICKS)]
    step_time = kicks[-1] + STEP_LEAD_CYCLES * period
    step = STEP_FRACTION * i_ring
    stop = math.ceil((step_time + STEP_SETTLE_TAU * tau + (STEP_CYCLES + 1.5) * period) * 1e13) * 1e-13

    macro.spice_setup(folder, corner, (DCO_LEVEL,))
    bias = macro.bias_point(corner, corner.vdd, folder / "bias_op")
    lines = oscillator_lines(corner, code)
    lines.append(isf.kick_source("Ikick", KICK_NODE, kicks, charges))
    lines.append(f"Istep 0 vring PWL(0 0 {step_time:.6e} 0 {step_time + 1e-11:.6e} {step:.6g})")
    lines.append(f".ic v(vdd)={corner.vdd:.6g} v(a1)=0 v(b1)={corner.vdd:.4g} v(vring)={v_ring:.4g} "
                 + " ".join(f"v({node})={volts:.5g}" for node, volts in bias.items()))
    max_step = period / STEPS_PER_CYCLE
    lines.append(f".tran 0.5p {stop * 1e9:.4f}n 0 {max_step * 1e12:.3g}p uic")
    (folder / "isf.inc").write_text("\n".join(lines) + "\n")
    macro.run_ngspice(folder, "jitter_isf.sp", stop_s=stop)
    waves = measure.read_wrdata(folder / "isf.txt", list(RING_NODES) + ["vring"])
    macro.check_length(waves["time"], stop, folder / "isf.txt")
    kept = measure.distinct_times(waves["time"])
    time = waves["time"][kept]
    nodes = {node: waves[node][kept] for node in RING_NODES}

    inside = time <= step_time
    try:
        result = isf.sensitivity(time[inside], {node: value[inside] for node, value in nodes.items()},
                                 kicks, charges, KICK_NODE, START_NS * 1e-9, period, HARMONICS)
    except isf.IsfError as failure:
        raise BudgetError(f"{folder}: {failure}") from None
    result["charge_c"] = charge
    result["qmax_c"] = i_ring * result["period_s"] / len(RING_NODES)

    # ring supply step
    level = 0.5 * (np.min(nodes["a1"][time > first]) + np.max(nodes["a1"][time > first]))
    edges = measure.crossings(time, nodes["a1"], level, rising=True)
    before = edges[(edges > kicks[-1] + 1.5 * period) & (edges < step_time)]
    after = edges[edges > step_time + STEP_SETTLE_TAU * tau]
    if before.size < 2 or after.size < 3:
        raise BudgetError(f"{folder}: {before.size} edges before and {after.size} after the supply step")
    f_before = (before.size - 1) / (before[-1] - before[0])
    f_after = (after.size - 1) / (after[-1] - after[0])
    result["hz_per_amp"] = (f_after - f_before) / step
    result["f_hz"] = 1 / result["period_s"]

    # a steady cycle before the first kick, from a rising crossing of the kicked node
    level = 0.5 * (np.min(nodes[KICK_NODE][time > START_NS * 1e-9]) + np.max(nodes[KICK_NODE][time > START_NS * 1e-9]))
    rising = measure.crossings(time, nodes[KICK_NODE], level, rising=True)
    start = rising[(rising < kicks[0] - result["period_s"]) & (rising > START_NS * 1e-9)]
    if start.size == 0:
        raise BudgetError(f"{folder}: no steady cycle before the kicks")
    instants = start[-1] + np.arange(INSTANTS) / INSTANTS * result["period_s"]
    result["instant_phases"] = np.arange(INSTANTS) / INSTANTS
    result["held"] = [{node: float(np.interp(t, time, waves[node][kept])) for node in list(RING_NODES) + ["vring"]}
                      for t in instants]
    result["bias"] = bias
    result["v_ring"] = float(np.mean([held["vring"] for held in result["held"]]))
    return result


def noise_sweep():
    low, high = NOISE_DECADES
    return f"dec {NOISE_POINTS_PER_DECADE} {10.0 ** low:g} {10.0 ** high:g} 1"


def run_noise(corner, folder, code, held, v_ring, bias):
    """.noise of the ring at each instant (current into the kicked node and into the ring
    supply, the ring nodes held at that instant's voltages), and of a copy of the bias and
    header into the ring supply held at its mean. Returns the raw plots."""
    code = (code[0], code[1], 7)
    macro.spice_setup(folder, corner, (DCO_LEVEL,))
    lines = oscillator_lines(corner, code, held[0])
    lines += [isf.instance_line("xbias_h", "bias", ports_of(corner, "bias"),
                                {"vss": "0", "pbias": "pbias_h"}, {"vdd", "vss", "pbias"}),
              "Cw_pbias_h pbias_h 0 {0.15f*wire}",
              isf.instance_line("xheader_h", "header", ports_of(corner, "header"),
                                {"vss": "0", "pbias": "pbias_h", "vring": "vring_h"}, {"vdd", "vss", "pbias", "vring"}),
              f"Vhold_h vring_h 0 dc {v_ring:.6g}",
              f"Hsense_node sense_node 0 Vhold_{KICK_NODE} 1",
              "Rsense_node sense_node 0 1meg",
              "Hsense_supply sense_supply 0 Vhold_vring 1",
              "Rsense_supply sense_supply 0 1meg",
              "Hsense_header sense_header 0 Vhold_h 1",
              "Rsense_header sense_header 0 1meg",
              "Vnoise_in noise_in 0 dc 0 ac 1",
              "Rnoise_in noise_in 0 1k"]
    nodeset = dict(bias)
    nodeset.update({key.replace("xbias.", "xbias_h.") if key != "pbias" else "pbias_h": value
                    for key, value in bias.items()})
    lines.append(".nodeset " + " ".join(f"v({node})={volts:.5g}" for node, volts in nodeset.items()))
    (folder / "noise.inc").write_text("\n".join(lines) + "\n")

    control = [".control", "set filetype=binary"]
    plots = []

    def noise(output, name):
        control.append(f"noise v({output}) Vnoise_in {noise_sweep()}")
        control.append(f"setplot noise{2 * len(plots) + 1}")
        control.append(f"write {name}.raw")
        plots.append(name)

    noise("sense_header", "header")
    noise("sense_supply", "supply")
    for index, voltages in enumerate(held):
        for node, volts in voltages.items():
            control.append(f"alter Vhold_{node} dc = {volts:.6g}")
        noise("sense_node", f"node{index}")
    control.append(".endc")
    (folder / "noise_control.inc").write_text("\n".join(control) + "\n")
    macro.run_ngspice(folder, "jitter_noise.sp")
    return {name: read_raw(folder / f"{name}.raw") for name in plots}


def read_raw(path):
    """Vectors of an ngspice binary raw file of real data, {name: array}."""
    path = Path(path)
    if not path.is_file():
        raise BudgetError(f"{path} is missing")
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise BudgetError(f"{path} is not a binary raw file")
    header = data[:marker].decode(errors="replace").splitlines()
    try:
        count = int(next(line.split(":")[1] for line in header if line.startswith("No. Variables")))
        points = int(next(line.split(":")[1] for line in header if line.startswith("No. Points")))
        flags = next(line.split(":")[1].strip() for line in header if line.startswith("Flags"))
        start = header.index("Variables:") + 1
    except (StopIteration, ValueError, IndexError):
        raise BudgetError(f"{path}: unreadable raw header") from None
    if "complex" in flags:
        raise BudgetError(f"{path}: complex data")
    names = [line.split()[1] for line in header[start:start + count]]
    body = data[marker + len(b"Binary:\n"):]
    if len(body) < 8 * count * points:
        raise BudgetError(f"{path}: {len(body)} bytes of data, expected {8 * count * points}")
    values = np.frombuffer(body[:8 * count * points], dtype="<f8").reshape(points, count)
    if not np.all(np.isfinite(values)):
        raise BudgetError(f"{path}: data is not finite")
    return {name: values[:, index] for index, name in enumerate(names)}


def device_spectra(plot):
    """Noise density of each device at the output, {device: V/rtHz}, from the per-device
    vectors of a noise plot. A device's own vector is the one that names its generators."""
    names = {name for name in plot if name.startswith("onoise_") and name != "onoise_spectrum"}
    parents = set()
    for name in names:
        cut = name.find("_", len("onoise_"))
        while cut > 0:
            parents.add(name[:cut])
            cut = name.find("_", cut + 1)
    devices = {name[len("onoise_"):]: plot[name] for name in sorted(names & parents)}
    if not devices:
        raise BudgetError("the noise plot has no per-device vectors")
    return devices


# Budget at one FCW

SOURCE_NAMES = {
    "ring": "ring device noise, thermal and flicker, through the impulse sensitivity",
    "header": "header and bias current noise times the ring's sensitivity to it",
    "therm": "thermometer quantization after the first-order sigma-delta",
    "tdc": "TDC quantization, T/8 uniform and white with the dither",
    "dither": "dither delay left after the logic's straight-line subtraction",
    "refpath": "dither delay's own edge jitter (README figure at code 62)",
}
PLACES = {"ring": "dco", "header": "dco", "therm": "dco", "tdc": "detector", "dither": "detector",
          "refpath": "detector"}
# share of a device's white noise in the ring supply output that marks it as drawing from the supply
SUPPLY_MATCH = 0.02


def loglog(f_new, f_old, values):
    values = np.maximum(np.asarray(values, dtype=float), 1e-300)
    return np.exp(np.interp(np.log(f_new), np.log(f_old), np.log(values)))


def k_at(oscillator, code, corner):
    """Mean thermometer step of the fit at a code, Hz."""
    low = fit.model_frequency(oscillator, code[0], code[1], 0, corner.vdd, corner.temp)[0]
    high = fit.model_frequency(oscillator, code[0], code[1], 15, corner.vdd, corner.temp)[0]
    return (high - low) / 15


def ring_devices(plots, instants):
    """Noise PSD of each device into the kicked node at each instant, and whether its noise
    also leaves the ring supply, as ring_noise takes them."""
    per_instant = [device_spectra(plots[f"node{index}"]) for index in range(instants)]
    supply = device_spectra(plots["supply"])
    names = sorted(set().union(*per_instant))
    devices = {}
    for name in names:
        spectra = np.array([instant.get(name, np.zeros_like(plots["node0"]["frequency"])) for instant in per_instant])
        if not np.any(spectra > 0):
            continue
        supplied = name in supply and abs(supply[name][-1] - per_instant[0].get(name, [0])[-1]) \
            <= SUPPLY_MATCH * supply[name][-1]
        devices[name] = (spectra ** 2, bool(supplied))
    if not devices:
        raise BudgetError("no device noise reaches the kicked node")
    return devices


def assemble(fcw, corner_name, k_hz, isf_result, plots, dither, numerators, fref=FREF):
    """Output timing PSD and rms of each source at one FCW. Returns a dict with the grid, the
    PSDs, the figures in ps and the loop's gains."""
    if corner_name not in DITHER_EDGE_JITTER_PS:
        raise BudgetError(f"no dither edge jitter for corner {corner_name}")
    f0 = fcw * fref
    f_ring = isf_result["f_hz"]
    gains = loop_gains(k_hz, numerators, fref)
    f = grid()

    # ring devices through the sensitivity, the same on every node a share of the cycle apart
    noise_f = plots["node0"]["frequency"]
    if noise_f[0] > BAND_HZ[0] or noise_f[-2] < BAND_HZ[1]:
        raise BudgetError(f"the noise sweep {noise_f[0]:g} to {noise_f[-1]:g} Hz does not cover the band")
    coefficients = np.asarray(isf_result["coefficients"], dtype=float)
    devices = ring_devices(plots, len(isf_result["instant_phases"]))
    supply_gain = 2 * np.pi * isf_result["hz_per_amp"]
    rate, parts = ring_noise(noise_f[:-1], isf_result["instant_phases"], devices,
                             lambda phase: isf.fourier_value(coefficients, phase), supply_gain,
                             len(RING_NODES), noise_f[-1])
    ring_free = loglog(f, noise_f[:-1], rate) / ((2 * np.pi * f) ** 2 * (2 * np.pi * f_ring) ** 2)

    header_current = plots["header"]["onoise_spectrum"] ** 2
    header_free = free_running(f, isf_result["hz_per_amp"] ** 2 * loglog(f, noise_f, header_current), f_ring)

    inputs = {
        "ring": ring_free,
        "header": header_free,
        "therm": np.full_like(f, white_sampled(therm_sigma(k_hz, f0, fref), fref)),
        "tdc": np.full_like(f, white_sampled(tdc_sigma(fcw, fref), fref)),
        "dither": np.full_like(f, white_sampled(dither_residual_sigma(dither), fref)),
        "refpath": np.full_like(f, white_sampled(DITHER_EDGE_JITTER_PS[corner_name] * 1e-12, fref)),
    }
    outputs = shaped(f, gains, {name: (psd, PLACES[name]) for name, psd in inputs.items()}, fref)
    figures = {name: rms_seconds(f, psd) * 1e12 for name, psd in outputs.items()}
    figures["total"] = math.sqrt(sum(value ** 2 for value in figures.values()))
    phase_grid = np.linspace(0, 1, 256, endpoint=False)
    sensitivity = isf.fourier_value(coefficients, phase_grid)
    return {"fcw": fcw, "f_hz": f, "inputs": inputs, "outputs": outputs, "figures_ps": figures,
            "gains": gains, "bandwidth_hz": bandwidth_hz(gains, fref), "k_hz": k_hz, "f_ring_hz": f_ring,
            "isf_rms": float(np.sqrt(np.mean(sensitivity ** 2)) * isf_result["qmax_c"]),
            "isf_mean": float(np.mean(sensitivity) * isf_result["qmax_c"]),
            "hz_per_ua": isf_result["hz_per_amp"] * 1e-6,
            "device_parts": {name: float(np.mean(value)) for name, value in parts.items()}}


def write_table(path, corner_name, results):
    """Markdown table of the budget by source at each FCW."""
    fcws = sorted(results)
    lines = [f"Random jitter at {corner_name}, 10 kHz to 100 MHz, ps rms (estimate)", "",
             "| Source | " + " | ".join(f"FCW {fcw}" for fcw in fcws) + " |",
             "|---|" + "---|" * len(fcws)]
    for name in SOURCES:
        lines.append(f"| {SOURCE_NAMES[name]} | " + " | ".join(f"{results[fcw]['figures_ps'][name]:.3f}"
                                                                for fcw in fcws) + " |")
    lines.append("| Total, root sum of squares | " + " | ".join(f"{results[fcw]['figures_ps']['total']:.3f}"
                                                               for fcw in fcws) + " |")
    lines += ["", "| Loop and ring | " + " | ".join(f"FCW {fcw}" for fcw in fcws) + " |", "|---|" + "---|" * len(fcws)]
    rows = [("K (MHz a code, fit)", lambda r: r["k_hz"] / 1e6),
            ("-3 dB bandwidth of the loop model (MHz)", lambda r: r["bandwidth_hz"] / 1e6),
            ("ring frequency in the kick run (GHz)", lambda r: r["f_ring_hz"] / 1e9),
            ("ISF rms, qmax = ring current x period / 8", lambda r: r["isf_rms"]),
            ("ISF mean, same qmax", lambda r: r["isf_mean"]),
            ("ring frequency per header current (MHz/uA)", lambda r: r["hz_per_ua"] / 1e6)]
    for offset in PHASE_NOISE_OFFSETS_HZ:
        for source, label in (("ring", "ring devices"), ("header", "header and bias"), ("free", "both")):
            rows.append((f"free-running phase noise at {offset / 1e6:g} MHz, {label} (dBc/Hz)",
                         lambda r, source=source, offset=offset: phase_noise_dbc(r, source, offset)))
    for label, value in rows:
        lines.append(f"| {label} | " + " | ".join(f"{value(results[fcw]):.4g}" for fcw in fcws) + " |")
    Path(path).write_text("\n".join(lines) + "\n")


def phase_noise_dbc(result, source, offset_hz):
    """Free-running phase noise of the ring at its own frequency, from a timing PSD input
    (ring, header or free for both), single sideband in dBc/Hz."""
    timing = result["inputs"]["ring"] + result["inputs"]["header"] if source == "free" else result["inputs"][source]
    psd = loglog(np.array([offset_hz]), result["f_hz"], timing)[0]
    return 10 * math.log10((2 * np.pi * result["f_ring_hz"]) ** 2 * psd / 2)


def write_spectra(path, results):
    """Output timing PSD of each source at each FCW for the plot, and the free-running ring and
    header input with K for the seeded runs outside the bench."""
    data = {str(fcw): {"f_hz": result["f_hz"].tolist(),
                       "outputs": {name: psd.tolist() for name, psd in result["outputs"].items()},
                       "free": (result["inputs"]["ring"] + result["inputs"]["header"]).tolist(),
                       "k_hz": result["k_hz"], "figures_ps": result["figures_ps"]}
            for fcw, result in results.items()}
    Path(path).write_text(json.dumps(data))


def random_jitter(corner, model, locks):
    """The budget at the corner for each FCW in locks ({fcw: (coarse, fine)}), with the fitted
    oscillator and dither delay (model), and the behavioural loop with seeded noise sized from
    it at the highest FCW. Returns the figures to print and the results by FCW, and writes the
    table and the spectra into the run folder's jitter folder."""
    started = clock.process_time()
    folder = corner.run_dir / "jitter"
    numerators = read_numerators()
    dither = {key: model[key] for key in fit.DITHER_ORDER}
    results, runs = {}, []
    for fcw, code in sorted(locks.items()):
        isf_result = run_isf(corner, folder / f"isf{fcw}", code, model)
        plots = run_noise(corner, folder / f"noise{fcw}", code, isf_result["held"], isf_result["v_ring"],
                          isf_result["bias"])
        results[fcw] = assemble(fcw, corner.name, k_at(model, code, corner), isf_result, plots, dither,
                                numerators)
        runs += [f"isf{fcw}", f"noise{fcw}"]
    write_table(folder / "budget.md", corner.name, results)
    write_spectra(folder / "spectra.json", results)

    worst_fcw, worst = worst_pick({fcw: result["figures_ps"]["total"] for fcw, result in results.items()})
    figures = {"rj_ps": worst}
    for fcw, result in results.items():
        figures[f"rj_fcw{fcw}_ps"] = result["figures_ps"]["total"]
    for name in SOURCES:
        figures[f"rj_{name}_ps"] = results[worst_fcw]["figures_ps"][name]
    lowest = results[min(results)]
    for offset in PHASE_NOISE_OFFSETS_HZ:
        for source in ("ring", "header", "free"):
            figures[f"pn_{source}_{offset / 1e6:g}mhz_dbc"] = phase_noise_dbc(lowest, source, offset)

    # behavioural check at the highest FCW
    fcw = max(locks)
    result = results[fcw]
    free = result["inputs"]["ring"] + result["inputs"]["header"]
    integral = lock_integral(model, locks[fcw], fcw, corner)
    windows = seeded_model_run(corner, folder / f"model{fcw}", model, locks[fcw], fcw, result["k_hz"], free,
                               result["f_hz"], integral)
    measured = window_average(windows)
    predicted = model_prediction(fcw, result["k_hz"], dither, free, result["f_hz"], numerators,
                                 MODEL_WINDOW_CYCLES, supply_feedback(model))
    runs.append(f"model{fcw}")
    figures["rj_model_ps"] = measured * 1e12
    figures["rj_model_budget_ps"] = predicted * 1e12
    figures["rj_model_ratio"] = measured / predicted
    for index, window in enumerate(windows):
        figures[f"rj_model_window{index}_ps"] = window * 1e12
    figures["rj_model_integral"] = integral
    figures["rj_model_feedback"] = supply_feedback(model)
    figures["rj_cpu_s"] = sum(macro.CPU_SECONDS.get(name, 0.0) for name in runs) + clock.process_time() - started
    return figures, results


# Behavioural loop with seeded noise sized from the budget

MODEL_LEVELS = ("model/atarin_model.inc", "model/logic.inc")
MODEL_SETTLE_CYCLES = 48
MODEL_WINDOW_CYCLES = 128
MODEL_WINDOWS = 4
MODEL_MAX_STEP_PS = 5
MODEL_SEED = 41017
# The noise samples sit between the reference's own corners, because corners of two sources
# at one time stalled d_cosim ("XSPICE time is behind vtime").
NOISE_OFFSET_S = 1.3e-9
REFERENCE_EDGE_S = 20e-12


def frequency_noise(f_hz, timing_psd, count, fref=FREF, seed=MODEL_SEED):
    """Seeded fractional frequency samples, one a reference cycle, whose spectrum follows the
    free-running timing PSD given (s^2/Hz on f_hz), flat beyond its ends."""
    rng = np.random.default_rng(seed)
    white = rng.normal(0.0, 1.0, count)
    bins = np.fft.rfftfreq(count, 1 / fref)
    wanted = np.zeros_like(bins)
    inside = bins > 0
    clipped = np.clip(bins[inside], f_hz[0], f_hz[-1])
    wanted[inside] = loglog(clipped, f_hz, np.asarray(timing_psd) * (2 * np.pi * f_hz) ** 2)
    # a white sequence of unit variance has a one-sided PSD of 2 / fref
    return np.fft.irfft(np.fft.rfft(white) * np.sqrt(wanted * fref / 2), count)


def supply_feedback(model):
    """Share of a frequency offset on the model's noise input that stays once its ring supply
    has settled. The model's ring draws a current in step with its frequency, so a faster ring
    pulls its own supply down through the header, and the supply coefficient slows it again."""
    load = model["g_switch"] * (1 + model["vnom"] * model["supplyco"]) + model["g_leak"]
    return 1 - model["supplyco"] * model["vnom"] * model["g_switch"] / (model["g_head"] + load)


def model_prediction(fcw, k_hz, dither, free_timing_psd, f_hz, numerators, window_cycles, feedback=1.0,
                     fref=FREF):
    """Budget of the behavioural run: its injected noise, less the model's supply feedback, and
    the loop's own quantizers, over the band that a window of that many reference cycles
    resolves."""
    band = (fref / window_cycles, 0.49 * fref)
    f = grid(band)
    injected = feedback ** 2 * loglog(np.clip(f, f_hz[0], f_hz[-1]), f_hz, free_timing_psd * (2 * np.pi * f_hz) ** 2) \
        / (2 * np.pi * f) ** 2
    sources = {"injected": (injected, "dco"),
               "therm": (np.full_like(f, white_sampled(therm_sigma(k_hz, fcw * fref, fref), fref)), "dco"),
               "tdc": (np.full_like(f, white_sampled(tdc_sigma(fcw, fref), fref)), "detector"),
               "dither": (np.full_like(f, white_sampled(dither_residual_sigma(dither), fref)), "detector")}
    outputs = shaped(f, loop_gains(k_hz, numerators, fref), sources, fref)
    return math.sqrt(sum(rms_seconds(f, psd, band) ** 2 for psd in outputs.values()))


def lock_integral(model, code, fcw, corner, fref=FREF):
    """Fractional thermometer code that puts the fitted oscillator at FCW times the reference at
    the coarse and fine code given. The sigma-delta's mean frequency lies on the straight line
    between the two thermometer codes about it."""
    target = fcw * fref
    therm = np.arange(fit.THERM_BITS + 1)
    f = np.array([fit.model_frequency(model, code[0], code[1], int(t), corner.vdd, corner.temp)[0] for t in therm])
    if np.any(np.diff(f) <= 0):
        raise BudgetError(f"the fit's frequency does not rise with the thermometer at code {code}")
    if not f[0] <= target <= f[-1]:
        raise BudgetError(f"{target / 1e9:.4f} GHz lies outside the thermometer's {f[0] / 1e9:.4f} to "
                          f"{f[-1] / 1e9:.4f} GHz at code {code}")
    return float(np.interp(target, f, therm))


def window_average(windows):
    """Rms over the windows of their rms figures."""
    windows = np.asarray(windows, dtype=float)
    if windows.size < MODEL_WINDOWS or not np.all(np.isfinite(windows)) or np.any(windows <= 0):
        raise BudgetError(f"{windows.size} window figures, {MODEL_WINDOWS} finite positive ones needed")
    return float(np.sqrt(np.mean(windows ** 2)))


def window_jitter(time_s, phase_cycles, edges_s, f0_hz):
    """Rms of the ring's timing at the reference edges, less its mean and slope, from the model
    oscillator's own phase in cycles."""
    kept = measure.distinct_times(time_s)
    cycles_at = np.interp(edges_s, time_s[kept], phase_cycles[kept])
    timing = (cycles_at - f0_hz * edges_s) / f0_hz
    trend = np.polyval(np.polyfit(edges_s, timing, 1), edges_s)
    return float(np.sqrt(np.mean((timing - trend) ** 2)))


def seeded_deck(corner, folder, model, code, fcw, k_hz, free_timing_psd, f_hz, integral, cycles, fref=FREF,
                seed=MODEL_SEED, saved=("v(clk_out)", "v(n.xdut.ndco#phase)")):
    """Writes a behavioural loop from the lock state (the code and the integral at lock), with
    seeded frequency noise, into its folder. Returns the stop time."""
    first_edge = macro.FIRST_EDGE_S
    period = 1 / fref
    f_mid = fit.model_frequency(model, code[0], code[1], 7, corner.vdd, corner.temp)[0]
    f_next = fit.model_frequency(model, code[0], macro.fine_neighbour(code[1]), 7, corner.vdd, corner.temp)[0]
    events = [(0.3, "fcw", fcw), (0.3, "preset", {"coarse": code[0], "fine": code[1], "integral": integral,
                                                  "k": k_hz / 1e6, "f": abs(f_mid - f_next) / 1e6,
                                                  "step_ps": fit.dither_step_s(model) * 1e12})]
    samples = frequency_noise(f_hz, free_timing_psd, cycles + 1, fref, seed)

    macro.spice_setup(folder, corner, MODEL_LEVELS, driver="model")
    reference = [(0.0, 0.0)]
    for k in range(cycles + 1):
        start = first_edge + k * period
        reference += [(start, 0.0), (start + REFERENCE_EDGE_S, corner.vdd), (start + period / 2, corner.vdd),
                      (start + period / 2 + REFERENCE_EDGE_S, 0.0)]
    noise = [(0.0, 0.0)] + [(first_edge + k * period + NOISE_OFFSET_S, float(value))
                            for k, value in enumerate(samples)]
    stop = round((first_edge + (cycles + 0.5) * period) * 1e11) * 1e-11
    lines = [macro.dut_line("atarin_model", {"fit": model}, extra={"fshift": "fshift"}),
             macro.logic_line(),
             f"Vdd vdd 0 {corner.vdd:.6g}",
             f"Vfshift fshift 0 {macro.pwl(noise)}",
             f"Vref refsrc 0 {macro.pwl(reference)}",
             ".save " + " ".join(saved),
             f".tran 10p {stop * 1e9:.3f}n 0 {MODEL_MAX_STEP_PS}p uic"]
    (folder / "run.inc").write_text("\n".join(lines) + "\n")
    logicio.write_script(folder, events)
    return stop


def seeded_model_run(corner, folder, model, code, fcw, k_hz, free_timing_psd, f_hz, integral, fref=FREF,
                     seed=MODEL_SEED, windows=MODEL_WINDOWS):
    """Behavioural loop from the lock state with seeded frequency noise. Returns the timing
    jitter of each window after the settle."""
    cycles = MODEL_SETTLE_CYCLES + windows * MODEL_WINDOW_CYCLES + 2
    stop = seeded_deck(corner, folder, model, code, fcw, k_hz, free_timing_psd, f_hz, integral, cycles, fref, seed)
    macro.run_ngspice(folder, "jitter_model.sp", stop_s=stop)
    phase = measure.read_wrdata(folder / "phase.txt", ["phase"])
    macro.check_length(phase["time"], stop, folder / "phase.txt")

    figures = []
    for window in range(windows):
        start = MODEL_SETTLE_CYCLES + window * MODEL_WINDOW_CYCLES
        edges = macro.FIRST_EDGE_S + np.arange(start, start + MODEL_WINDOW_CYCLES) / fref
        figures.append(window_jitter(phase["time"], phase["phase"], edges, fcw * fref))
    return figures


# Seeded runs outside the benches, on a model bench run's fit and budget

class RecordedCorner:
    """The corner of a model bench run folder, for runs of our own in another folder."""

    def __init__(self, run_dir, out_dir):
        run_dir = Path(run_dir).resolve()
        self.header = run_dir / "header.spice"
        self.netlist = run_dir / "cells.spice"
        self.run_dir = Path(out_dir)
        if not self.header.is_file() or not (run_dir / "cells_merged.spice").is_file():
            raise BudgetError(f"{run_dir} holds no model bench run")
        text = self.header.read_text()
        name = re.match(r"\*\s*(\w+)", text)
        vdd = re.search(r"^\.param\s+vdd\s*=\s*([0-9.eE+-]+)", text, flags=re.MULTILINE)
        temp = re.search(r"^\.temp\s+([0-9.eE+-]+)", text, flags=re.MULTILINE)
        if not (name and vdd and temp):
            raise BudgetError(f"{self.header}: no corner name, vdd or temperature")
        self.name, self.vdd, self.temp = name.group(1), float(vdd.group(1)), float(temp.group(1))
        self._merged = run_dir / "cells_merged.spice"

    def simulated_netlist(self):
        return self._merged


def recorded_jitter_inputs(run_dir, fcw=16):
    """Fit with the dither delay, lock code, K, free-running timing PSD and its grid at an FCW,
    from a model bench run folder."""
    run_dir = Path(run_dir)
    try:
        recorded = json.loads((run_dir / "oscillator.json").read_text())
        spectra = json.loads((run_dir / "jitter" / "spectra.json").read_text())[str(fcw)]
        delays = {int(code): value for code, value in recorded["dither_delays_s"].items()}
        model = dict(recorded["fit"])
        model.update(fit.dither_params(delays))
        lock = tuple(recorded["locks"][str(fcw)])
        return model, lock, float(spectra["k_hz"]), np.array(spectra["free"]), np.array(spectra["f_hz"])
    except (OSError, KeyError, ValueError, TypeError) as failure:
        raise BudgetError(f"{run_dir}: no fit or budget to run from ({failure})") from None
