"""Reference phase sweep across one DCO period on the transistor macro, checked for count errors."""

import argparse
import json
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from atarin import measure  # noqa: E402
from atarin.macro import (  # noqa: E402
    CPU_SECONDS, SimulationError, check_length, code_levels, read_bias_point, run_ngspice)

ROOT = Path.cwd()
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT_NETLIST = PDK / "asap7/netlist/asap7sc7p5t_28_L.sp"
DRIVER = "BUFx2_ASAP7_75t_L"

CORNERS = {
    "tt": dict(model="7nm_TT.pm", vdd=0.70, temp=25, rscale=1.0, cscale=1.0),
    "ss": dict(model="7nm_SS.pm", vdd=0.665, temp=105, rscale=1.2, cscale=1.2),
    "ff": dict(model="7nm_FF.pm", vdd=0.735, temp=-10, rscale=0.8, cscale=0.8),
}
CELLS = ("bias", "header", "ring", "coarse_unit", "fine_unit", "coarse_bank", "fine_bank", "therm_cell", "therm_dummy", "refbuf",
         "strongarm", "counter", "retime", "outbuf", "ref_dither", "dco", "atarin_analog")

RING = ["a1", "a2", "a3", "a4", "b1", "b2", "b3", "b4"]
TDC = [f"tdc{k}" for k in range(8)]
CNT2 = [f"cnt2_{k}" for k in range(5)]
CNT6 = [f"cnt6_{k}" for k in range(5)]
VECTORS = RING + ["ref"] + TDC + CNT2 + CNT6

# sweep plan
SETTLE_NS = 2.0
WARMUP_NS = 4.0
WARMUP_END_NS = 5.0
CYCLES_PER_REF = 3
HIGH_PS = 375.0
EDGE_PS = 20.0
OFFSETS_PS = range(-4, 5)
# The TDC samples the ring later than its clock crosses vdd/2, so the ring crossing this much after
# a clock edge is the octant edge the TDC sees, and the sweep is centred there. Measured by this
# sweep on the schematic at fine 0 therm 7, by device corner. tt: coarse 4 on the macro before the
# dither delay (edge 0 decided 7.6 to 9.5 ps ahead of its crossing, edge 4 5.3 to 8.3 ps). ss: 11.0 ps
# on edges 0 and 4 at -10 C, coarse 2 (make crossings), at the edge of a sweep centred on 7.5 ps,
# and 11.05 to 11.13 ps at 105 C. ff: 6.0 ps on edge 0, coarse 4.
APERTURE_PS = {"tt": 7.5, "ss": 11.0, "ff": 6.0}
# coarse code near 4 GHz at fine 0 therm 7, where the quarter period is shortest (ss: 3.47 GHz at coarse 4)
COARSE = {"tt": 4, "ss": 2, "ff": 4}
READ_BEFORE_PS = 30.0
SETTLED_CYCLES = 8


# Decoding, as the logic does it

JOHNSON = {(1, 0, 0, 0): 0, (1, 1, 0, 0): 1, (1, 1, 1, 0): 2, (1, 1, 1, 1): 3,
           (0, 1, 1, 1): 4, (0, 0, 1, 1): 5, (0, 0, 0, 1): 6, (0, 0, 0, 0): 7}


def _bit(value, name):
    if isinstance(value, (bool, np.bool_)) or value in (0, 1):
        return int(value)
    raise ValueError(f"{name} must be 0 or 1, got {value!r}")


def octant_of(tdc):
    """Octant 0..7 from tdc0..tdc3 (a longer list is cut to its first four)."""
    tdc = list(tdc)
    if len(tdc) not in (4, 8):
        raise ValueError(f"expected 4 or 8 TDC bits, got {len(tdc)}")
    bits = [_bit(value, f"tdc{k}") for k, value in enumerate(tdc[:4])]
    code = (bits[0], 1 - bits[1], bits[2], 1 - bits[3])
    if code not in JOHNSON:
        raise ValueError(f"tdc0..3 = {''.join(map(str, bits))} is not a Johnson code")
    return JOHNSON[code]


def decode_phase(tdc, cnt2, cnt6):
    """DCO phase in TDC LSB (0..255) at a reference edge, and its octant."""
    for name, value in (("cnt2", cnt2), ("cnt6", cnt6)):
        if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or not 0 <= value < 32:
            raise ValueError(f"{name} must be an integer 0..31, got {value!r}")
    octant = octant_of(tdc)
    count = cnt6 if octant < 4 else (cnt2 - 1) % 32
    return (8 * int(count) + octant) % 256, octant


def step_miss(decoded_before, decoded_after, true_step):
    """Decoded phase step less the true one, in LSB, wrapped to [-128, 128)."""
    step = (decoded_after - decoded_before) % 256
    return (step - true_step + 128) % 256 - 128


def word(bits):
    return sum(bit << k for k, bit in enumerate(bits))


# Set-up of a run folder

def driver_netlist():
    """Private copy of the kit buffer with N device names and no W, which the OSDI model rejects."""
    lines = []
    keep = False
    for line in KIT_NETLIST.read_text().splitlines():
        opening = re.match(r"\.subckt\s+(\S+)", line, re.IGNORECASE)
        if opening:
            name = opening.group(1)
            keep = name == DRIVER or name.startswith(f"PM_{DRIVER}%")
        if keep:
            if line.startswith("M"):
                line = re.sub(r"\s[Ww]=\S+", "", "N" + line[1:])
            lines.append(line)
            if re.match(r"\.ends", line, re.IGNORECASE):
                keep = False
    if not any(re.match(rf"\.subckt\s+{DRIVER}\s", line, re.IGNORECASE) for line in lines):
        raise SimulationError(f"{DRIVER} not found in {KIT_NETLIST}")
    return "\n".join(lines) + "\n"


def corner_lines(setting):
    lines = [f".include {PDK / 'asap7/models/ngspice' / setting['model']}",
             f".param vdd={setting['vdd']} rscale={setting['rscale']} cscale={setting['cscale']} wire=1",
             f".temp {setting['temp']}"]
    return lines + [f".include {ROOT / 'circuits' / cell}.sp" for cell in CELLS]


def bias_point(folder, setting):
    """Bias nodes at their operating point. The header's gate filter (100 pF) holds pbias for
    microseconds, so a run from 0 would keep the header fully on and the ring near VDD."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(
        f"osdi {PDK / 'asap7/models/osdi/bsimcmg.osdi'}\nset num_threads=1\n")
    (folder / "signoff.inc").write_text("\n".join(corner_lines(setting)) + "\n")
    (folder / "bias_op.inc").write_text(f"Vdd vdd 0 {setting['vdd']}\n")
    log = run_ngspice(folder, "bias_op.sp")
    return read_bias_point(log)


def write_run(folder, setting, codes, source_edges, high_s, stop_s, bias):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(
        f"osdi {PDK / 'asap7/models/osdi/bsimcmg.osdi'}\nset num_threads=1\n")
    (folder / "driver.sp").write_text(driver_netlist())
    lines = corner_lines(setting)
    lines.append(".include driver.sp")
    levels = code_levels(*codes, level=1)
    lines += [f".param {name}={{{value}*vdd}}" for name, value in levels.items()]
    lines.append(reference_source(source_edges, high_s))
    lines.append(".ic v(vdd)={vdd} v(xdut.a1)=0 v(xdut.b1)={vdd} " + " ".join(f"v(xdut.{node})={volts:.5g}" for node, volts in bias.items()))
    lines.append(f".tran 1p {stop_s * 1e9:.4f}n 0 1p uic")
    (folder / "sweep.inc").write_text("\n".join(lines) + "\n")


def reference_source(source_edges, high_s):
    """PWL into the kit buffer, each rising edge given by its midpoint."""
    edge = EDGE_PS * 1e-12
    points = [(0.0, 0)]
    for start in source_edges:
        fall = start + high_s
        points += [(start - edge / 2, 0), (start + edge / 2, 1), (fall - edge / 2, 1), (fall + edge / 2, 0)]
    body = "\n+ ".join(f"{t:.6e} {{{v}*vdd}}" for t, v in points)
    return f"Vref refsource 0 PWL(\n+ {body})"


def simulate(folder, setting, codes, source_edges, high_s, stop_s, bias):
    # The deck gives the stop time to 0.1 ps, so round it up there, or the length check fails.
    stop_s = math.ceil(stop_s * 1e13 - 1e-6) / 1e13
    write_run(folder, setting, codes, source_edges, high_s, stop_s, bias)
    run_ngspice(folder, "tdc_sweep.sp", stop_s)
    waves = measure.read_wrdata(folder / "sweep.txt", VECTORS, single_scale=True)
    check_length(waves["time"], stop_s, folder / "sweep.txt")
    return waves


# Ring phases from the waveform

def phase_edges(waves):
    """Rising times of p0..p7, each from the zero crossing of its node pair."""
    time = waves["time"]
    pair = [waves[f"a{k}"] - waves[f"b{k}"] for k in range(1, 5)]
    rise = [measure.crossings(time, d, 0.0, rising=True) for d in pair]
    fall = [measure.crossings(time, d, 0.0, rising=False) for d in pair]
    # p0=a1 p1=b2 p2=a3 p3=b4 p4=b1 p5=a2 p6=b3 p7=a4
    return [rise[0], fall[1], rise[2], fall[3], fall[0], rise[1], fall[2], rise[3]]


def true_phase(edges, t_ref):
    """Phase at t_ref in LSB (count of p0 edges times 8 plus octant and fraction), and the true octant."""
    p0 = edges[0]
    count = int(np.searchsorted(p0, t_ref, side="right"))
    if count < 1 or count >= len(p0):
        raise SimulationError(f"reference edge at {t_ref * 1e9:.4f} ns is outside the ring waveform")
    start, end = p0[count - 1], p0[count]
    times = [start]
    for n in range(1, 8):
        inside = edges[n][(edges[n] > start) & (edges[n] < end)]
        if len(inside) != 1:
            raise SimulationError(f"ring phase p{n} is not seen once in the cycle at {start * 1e9:.4f} ns")
        times.append(inside[0])
    times.append(end)
    octant = int(np.searchsorted(times, t_ref, side="right")) - 1
    fraction = (t_ref - times[octant]) / (times[octant + 1] - times[octant])
    return 8 * count + octant + fraction, octant, times


def reference_edges(waves, vdd):
    """Rising edges of the TDC clock, past the start-up glitch that uic leaves on it. The wave is
    the dither delay's output (ref_tdc), because the flops decide 48 to 120 ps after ref at code 0."""
    edges = measure.crossings(waves["time"], waves["ref"], vdd / 2, rising=True)
    return edges[edges > SETTLE_NS * 1e-9 / 2]


def sample(waves, names, t, vdd):
    """Logic levels of names at t, and how many sat between 20 and 80 percent of the supply."""
    levels = [float(np.interp(t, waves["time"], waves[name])) for name in names]
    undecided = sum(0.2 * vdd < level < 0.8 * vdd for level in levels)
    return [int(level > vdd / 2) for level in levels], undecided


# Plan

def plan_phases(octant_edges_s, period_s, swept=range(8), aperture_ps=APERTURE_PS["tt"]):
    """Target phases of ref after p0: 1 ps steps around each swept octant edge as the TDC sees it,
    and one point inside its octant. One offset is taken at every edge before the next offset, so
    that a slow drift of the prediction shifts every edge alike."""
    targets = []
    for n in swept:
        edge = octant_edges_s[n] - aperture_ps * 1e-12
        targets += [(n, offset, edge + offset * 1e-12) for offset in OFFSETS_PS]
        targets.append((n, None, edge + period_s / 16))
    return sorted(targets, key=lambda item: (99 if item[1] is None else item[1], item[2]))


def ring_start(waves, vdd, warmup_ns=WARMUP_NS):
    """Ring period, octant edges after p0, reference delay and last p0 edge of the warm-up run,
    whose reference edge is at warmup_ns."""
    edges = phase_edges(waves)
    p0 = edges[0]
    settled = p0[(p0 > SETTLE_NS * 1e-9) & (p0 < warmup_ns * 1e-9)]
    if len(settled) < SETTLED_CYCLES:
        raise SimulationError(f"only {len(settled)} settled ring cycles before the warm-up edge")
    first_index = int(np.flatnonzero(p0 == settled[0])[0])
    fit = np.polyfit(np.arange(len(settled)), settled, 1)
    period = float(fit[0])
    # each reference cycle delays the ring a little (flop kickback), so the sweep adds it per edge
    kick = float(p0[-1] - np.polyval(fit, len(p0) - 1 - first_index))
    octant_edges = [0.0]
    for n in range(1, 8):
        octant_edges.append(float(np.mean([true_phase(edges, t + period / 16)[2][n] - t for t in settled[:-1]])))
    ref_edges = reference_edges(waves, vdd)
    if len(ref_edges) != 1:
        raise SimulationError(f"warm-up run has {len(ref_edges)} reference edges, expected one")
    return {"period": period, "octant_edges": octant_edges, "delay": float(ref_edges[0] - warmup_ns * 1e-9),
            "warmup_ref": float(ref_edges[0]), "last_p0": float(p0[-1]), "kick": kick}


def warmup_edge_ns(waves, warmup_ns):
    """Warm-up edge that leaves the fit its settled cycles at the ring's own period, in ns rounded
    up to 0.1 ns, from a warm-up run whose edge at warmup_ns came too early. The period is the
    mean of the settled p0 cycles before that edge."""
    p0 = phase_edges(waves)[0]
    settled = p0[(p0 > SETTLE_NS * 1e-9) & (p0 < warmup_ns * 1e-9)]
    if len(settled) < 2:
        raise SimulationError(f"{len(settled)} settled p0 edges before {warmup_ns:g} ns, no period to plan from")
    period = float(np.mean(np.diff(settled)))
    return math.ceil((SETTLE_NS * 1e-9 + (SETTLED_CYCLES + 1) * period) * 1e10 - 1e-6) / 10


def plan_sources(start, swept, aperture_ps, warmup_ns=WARMUP_NS):
    """Source edges of the sweep run on the p0 edges predicted from the end of the warm-up run."""
    period = start["period"]
    targets = plan_phases(start["octant_edges"], period, swept, aperture_ps)
    first_cycle = int(np.ceil((start["warmup_ref"] - start["last_p0"]) / period)) + CYCLES_PER_REF
    sources = [warmup_ns * 1e-9]
    cycle = first_cycle
    for k, (_, _, phase) in enumerate(targets):
        # one more ring cycle where the phase goes back, to keep ref low long enough for the retime flops
        if k:
            cycle += CYCLES_PER_REF + int(phase < targets[k - 1][2])
        sources.append(start["last_p0"] + cycle * period + k * start["kick"] + phase - start["delay"])
    stop = sources[-1] + start["delay"] + CYCLES_PER_REF * period + 20e-12
    return targets, sources, stop


def analyse(waves, targets, stop, vdd, aperture_ps):
    """Decodes every reference edge and compares each decoded step with the waveform's."""
    edges = phase_edges(waves)
    ref_edges = reference_edges(waves, vdd)
    if len(ref_edges) != len(targets) + 1:
        raise SimulationError(f"{len(ref_edges)} reference edges in the sweep, expected {len(targets) + 1}")
    reads = list(ref_edges[1:] - READ_BEFORE_PS * 1e-12) + [stop - 1e-12]
    figures = dict.fromkeys(["points", "count_errors", "octant_errors", "octant_errors_at_aperture",
                             "octant_error_max_lsb", "illegal_codes", "undecided_bits", "complement_errors"], 0)
    rows = []
    for k, (t_ref, t_read) in enumerate(zip(ref_edges, reads)):
        truth, octant_true, _ = true_phase(edges, t_ref)
        tdc, undecided = sample(waves, TDC, t_read, vdd)
        cnt2, undecided2 = sample(waves, CNT2, t_read, vdd)
        cnt6, undecided6 = sample(waves, CNT6, t_read, vdd)
        figures["undecided_bits"] += undecided + undecided2 + undecided6
        figures["complement_errors"] += sum(tdc[j] == tdc[j + 4] for j in range(4))
        row = {"t_ref_ns": t_ref * 1e9, "true_lsb": truth, "true_octant": octant_true,
               "tdc": tdc, "cnt2": word(cnt2), "cnt6": word(cnt6), "decoded": None, "octant": None}
        try:
            row["decoded"], row["octant"] = decode_phase(tdc, row["cnt2"], row["cnt6"])
        except ValueError:
            figures["illegal_codes"] += 1
        if k > 0:
            n, offset, _ = targets[k - 1]
            row["edge"], row["target_ps"] = n, offset
            crossing = edges[n][np.argmin(np.abs(edges[n] - t_ref))]
            row["from_edge_ps"] = (t_ref - crossing) * 1e12 + aperture_ps
            if row["octant"] is not None and row["octant"] != octant_true:
                figures["octant_errors"] += 1
                wrong = (row["octant"] - octant_true + 4) % 8 - 4
                figures["octant_error_max_lsb"] = max(figures["octant_error_max_lsb"], abs(wrong))
            # the same against the ring where the TDC samples it
            octant_late = true_phase(edges, t_ref + aperture_ps * 1e-12)[1]
            if row["octant"] is not None and row["octant"] != octant_late:
                figures["octant_errors_at_aperture"] += 1
        rows.append(row)

    # a step next to an illegal code can't be checked and shows in illegal_codes
    for before, after in zip(rows[:-1], rows[1:]):
        if before["decoded"] is None or after["decoded"] is None:
            continue
        after["miss_lsb"] = step_miss(before["decoded"], after["decoded"], after["true_lsb"] - before["true_lsb"])
        figures["points"] += 1
        figures["count_errors"] += int(abs(after["miss_lsb"]) >= 4)
    placed = [row["from_edge_ps"] - row["target_ps"] for row in rows[1:] if row["target_ps"] is not None]
    figures["placement_error_max_ps"] = max(abs(value) for value in placed)
    # nan when a sweep did not straddle its edge
    apertures = aperture_ps - np.array(list(decision_offsets(rows).values()))
    figures["aperture_min_ps"] = float(np.min(apertures))
    figures["aperture_max_ps"] = float(np.max(apertures))
    figures["aperture_mean_ps"] = float(np.mean(apertures))
    return figures, rows


def decision_offsets(rows):
    """Where each swept octant edge is decided, against the planned one: the midpoint between the
    latest ref edge decoded below it and the earliest decoded at or above it (nan if the sweep missed it)."""
    offsets = {}
    for n in sorted({row["edge"] for row in rows[1:]}):
        swept = [row for row in rows[1:] if row["edge"] == n and row["target_ps"] is not None
                 and row["octant"] is not None]
        below = [row["from_edge_ps"] for row in swept if row["octant"] == (n - 1) % 8]
        above = [row["from_edge_ps"] for row in swept if row["octant"] == n]
        offsets[n] = (max(below) + min(above)) / 2 if below and above else float("nan")
    return offsets


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", choices=sorted(CORNERS), default="tt", help="device corner and its defaults")
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--temp", type=float)
    parser.add_argument("--rscale", type=float)
    parser.add_argument("--cscale", type=float)
    parser.add_argument("--aperture", type=float, help="centre of the sweep in ps (default: the device corner's)")
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("--coarse", type=int, help="default: the device corner's code near 4 GHz")
    parser.add_argument("--fine", type=int, default=0)
    parser.add_argument("--therm", type=int, default=7)
    parser.add_argument("--edges", default="0,1,2,3,4,5,6,7",
                        help="octant edges to sweep (0,2,4,6 is the count-critical half)")
    args = parser.parse_args()
    swept = sorted({int(edge) for edge in args.edges.split(",")})
    if not swept or not set(swept) <= set(range(8)):
        parser.error(f"--edges must list octant edges 0..7, got {args.edges}")
    setting = dict(CORNERS[args.corner])
    for name in ("vdd", "temp", "rscale", "cscale"):
        if getattr(args, name) is not None:
            setting[name] = getattr(args, name)
    vdd = setting["vdd"]
    aperture = APERTURE_PS[args.corner] if args.aperture is None else args.aperture
    codes = (COARSE[args.corner] if args.coarse is None else args.coarse, args.fine, args.therm)
    args.out.mkdir(parents=True, exist_ok=True)

    high = HIGH_PS * 1e-12
    bias = bias_point(args.out / "bias_op", setting)
    # A ring slower than the warm-up was planned for runs it again with the edge placed from the
    # period it measured
    warmup_ns = WARMUP_NS
    first = simulate(args.out / "warmup", setting, codes, [warmup_ns * 1e-9], high, WARMUP_END_NS * 1e-9, bias)
    try:
        start = ring_start(first, vdd)
    except SimulationError as failure:
        warmup_ns = warmup_edge_ns(first, WARMUP_NS)
        if warmup_ns <= WARMUP_NS:
            raise
        print(f"{failure}, warm-up edge moved to {warmup_ns:g} ns")
        first = simulate(args.out / "warmup_later", setting, codes, [warmup_ns * 1e-9], high,
                         (warmup_ns + WARMUP_END_NS - WARMUP_NS) * 1e-9, bias)
        start = ring_start(first, vdd, warmup_ns)
    targets, sources, stop = plan_sources(start, swept, aperture, warmup_ns)
    waves = simulate(args.out / "sweep", setting, codes, sources, high, stop, bias)
    figures, rows = analyse(waves, targets, stop, vdd, aperture)

    summary = {"corner": args.corner, "setting": setting, "aperture_centre_ps": aperture, "codes": codes,
               "warmup_ns": warmup_ns,
               "edges": swept, "start": start, "figures": figures, "apertures_ps": {
                   n: aperture - offset for n, offset in decision_offsets(rows).items()},
               "rows": rows, "cpu_seconds": CPU_SECONDS}
    (args.out / "tdc_sweep.json").write_text(json.dumps(summary, indent=1, default=float))
    print(f"f_ghz = {1e-9 / start['period']:.4f}")
    for name, value in figures.items():
        print(f"{name} = {value:.2f}" if isinstance(value, float) else f"{name} = {value}")
    print(f"cpu_s = {sum(CPU_SECONDS.values()):.1f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, ValueError, OSError) as failure:
        print(f"tdc_sweep: {failure}", file=sys.stderr)
        sys.exit(1)
