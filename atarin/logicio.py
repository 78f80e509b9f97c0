"""Register script for the d_cosim logic and its per-cycle trace."""

import csv
import json
import math
from pathlib import Path

ADDRESS = {"control": 0, "coarse": 1, "fine": 2, "integral_low": 3, "integral_high": 4,
           "k": 5, "f": 6, "dither_step": 7, "alpha_low": 8, "alpha_high": 9, "rho_low": 10,
           "rho_high": 11, "fcw": 31}
CONTROL_STANDBY, CONTROL_DITHER_OFF, CONTROL_PRESET = 1, 2, 4
STATE = {"reset": 0, "settle": 1, "coarse": 2, "fine": 3, "norm_k": 4, "norm_f": 5, "gains": 6,
         "align": 7, "track": 8, "standby": 9, "wake_wait": 10, "wake_measure": 11,
         "wake_check": 12, "fail": 13, "preset": 14, "start": 15}
STATE_TRACK = STATE["track"]

# K is the phase gained in 32 cycles at therm 15 against therm 0, F that of one fine code in
# 64 cycles, both in LSB (a DCO period over 8) at a 250 MHz reference: 32 ns x 8 x 15 per MHz
# and 64 x 4 ns x 8 per MHz.
K_PER_MHZ = 15.36
F_PER_MHZ = 2.048
# F over K of the first loop at tt (19 to 27 MHz against 3.1 MHz), used when no F is given
F_OVER_K = 6.8
INTEGRAL_ONE = 1 << 10
# Gains the logic derives from K for a 5 MHz bandwidth, in 2^-8 and 2^-14
# code per LSB: alpha = 9892/K, rho = 12742/K, rounded
ALPHA_NUMERATOR = 9892
RHO_NUMERATOR = 12742

TRACE_COLUMNS = ["cycle", "state", "lock", "lol", "cal_fail", "calibrated", "fcw_error", "fcw",
                 "park", "dco_phase", "ref_phase", "error_q8", "dither", "step_q16",
                 "integral_q16", "therm", "fine", "coarse", "k_sum", "f_sum", "boost"]
# Nominal dither step register, in 1/32 ps
STEP_PER_PS = 32
DITHER_CODE_MIDDLE = 31

RESET_FALL_NS = 0.20
FIRST_WRITE_NS = 0.30
WRITE_NS = 0.10
FIRST_EDGE_NS = 2.0


def preset_registers(coarse, fine, integral, k, f=None, step_ps=None):
    """Register values of a preset start: codes, integral (code), K and F in MHz, and
    optionally the dither step in ps, where the logic's step estimate starts."""
    if not 0 <= coarse <= 15 or not 0 <= fine <= 31:
        raise ValueError(f"codes out of range: coarse {coarse}, fine {fine}")
    if not 0 <= integral <= 15:
        raise ValueError(f"integral {integral} is outside the thermometer range 0 to 15")
    f = F_OVER_K * k if f is None else f
    k_sum, f_sum = int(round(k * K_PER_MHZ)), int(round(f * F_PER_MHZ))
    if not 8 <= k_sum <= 255:
        raise ValueError(f"K of {k} MHz is outside 0.53 to 16.6 MHz")
    if not 2 <= f_sum <= 255:
        raise ValueError(f"F of {f} MHz is outside 1.0 to 124 MHz")
    q10 = min(int(round(integral * INTEGRAL_ONE)), 15 * INTEGRAL_ONE)
    alpha = (ALPHA_NUMERATOR + k_sum // 2) // k_sum
    rho = (RHO_NUMERATOR + k_sum // 2) // k_sum
    registers = {"coarse": coarse, "fine": fine, "integral_low": q10 & 0xFF,
                 "integral_high": q10 >> 8, "k": k_sum, "f": f_sum, "alpha_low": alpha & 0xFF,
                 "alpha_high": alpha >> 8, "rho_low": rho & 0xFF, "rho_high": rho >> 8}
    if step_ps is not None:
        registers["dither_step"] = step_register(step_ps)
    return registers


def step_register(step_ps):
    """Dither step register value, 1/32 ps, for a step in ps."""
    if isinstance(step_ps, bool) or not isinstance(step_ps, (int, float)):
        raise ValueError(f"dither step {step_ps!r} is not a number of ps")
    value = round(step_ps * STEP_PER_PS)
    if not 1 <= value <= 255:
        raise ValueError(f"dither step of {step_ps} ps is outside 1/32 to 7.97 ps")
    return value


def write_script(folder, events):
    """d_source vector file: the reset pulse, then one register write per event.

    events is a list of (time_ns, name, value). Names: "fcw" (0 to 31, the port), "standby"
    (0 or 1), "dither" (1 on, the reset default, or 0), "preset" (a dict with coarse, fine,
    integral, k in MHz and optionally f in MHz and step_ps, the dither step estimate to start
    from; before 2 ns it starts the PI at the first ref edges), "dither_step_ps" (the nominal
    step, 1/32 ps resolution, where the estimate starts at reset), or any register of ADDRESS
    with its byte. Writes take 0.1 ns each and keep the order of the list where times coincide.
    """
    lines = ["* rst_n write a4 a3 a2 a1 a0 d7 d6 d5 d4 d3 d2 d1 d0",
             vector(0.0, 1, 0, 0, 0), vector(RESET_FALL_NS, 0, 0, 0, 0)]
    control = 0
    writes = []
    timed = sorted(enumerate(events), key=lambda item: (float(item[1][0]), item[0]))
    for _, event in timed:
        if len(event) != 3:
            raise ValueError(f"event {event} is not (time_ns, name, value)")
        time_ns, name, value = float(event[0]), event[1], event[2]
        if time_ns < 0:
            raise ValueError(f"event {name} at {time_ns} ns is before time 0")
        if name == "fcw":
            writes.append((time_ns, "fcw", checked_byte(name, value, 31)))
        elif name == "standby":
            control = set_bit(control, CONTROL_STANDBY, checked_flag(name, value))
            writes.append((time_ns, "control", control))
        elif name == "dither":
            control = set_bit(control, CONTROL_DITHER_OFF, not checked_flag(name, value))
            writes.append((time_ns, "control", control))
        elif name == "preset":
            if not isinstance(value, dict) or not {"coarse", "fine", "integral", "k"} <= set(value):
                raise ValueError("a preset needs coarse, fine, integral and k")
            registers = preset_registers(value["coarse"], value["fine"], value["integral"],
                                         value["k"], value.get("f"), value.get("step_ps"))
            for register, data in registers.items():
                writes.append((time_ns, register, data))
            if control & CONTROL_PRESET:
                control &= ~CONTROL_PRESET
                writes.append((time_ns, "control", control))
            control |= CONTROL_PRESET
            writes.append((time_ns, "control", control))
        elif name == "dither_step_ps":
            writes.append((time_ns, "dither_step", step_register(value)))
        elif name in ADDRESS:
            writes.append((time_ns, name, checked_byte(name, value, 255)))
        else:
            raise ValueError(f"unknown event {name}")

    # on a 10 ps grid, so that the printed times keep their order
    time = FIRST_WRITE_NS
    for time_ns, register, data in writes:
        time = max(time, math.ceil(round(time_ns * 100, 6)) / 100)
        lines.append(vector(time, 1, 0, ADDRESS[register], data))
        lines.append(vector(time + WRITE_NS / 2, 1, 1, ADDRESS[register], data))
        time += WRITE_NS
    lines.append(vector(time, 1, 0, 0, control))
    (Path(folder) / "logic_regs.vec").write_text("\n".join(lines) + "\n")
    return lines


def checked_byte(name, value, largest):
    if isinstance(value, bool) or int(value) != value or not 0 <= value <= largest:
        raise ValueError(f"{name} value {value} is not an integer from 0 to {largest}")
    return int(value)


def checked_flag(name, value):
    if value not in (0, 1):
        raise ValueError(f"{name} must be 0 or 1, not {value}")
    return bool(value)


def set_bit(word, mask, on):
    return word | mask if on else word & ~mask


def vector(time_ns, rst_n, write, address, data):
    bits = [rst_n, write] + [(address >> i) & 1 for i in range(4, -1, -1)] \
        + [(data >> i) & 1 for i in range(7, -1, -1)]
    return f"{time_ns:.2f}n " + " ".join(f"{b}s" for b in bits)


def track_presets(coarse, fine, integral, fcw, alpha=36, rho=14, step_lsb=0):
    """Preset start from codes and integral, for write_presets. alpha keeps its old meaning
    (2^-6 code per half LSB) and sets K, since the logic now derives both gains from K with a
    damping of 1, so rho is not used. A phase step at the start is no longer offered."""
    if step_lsb != 0:
        raise ValueError("the logic adds no phase step at the start; step the reference instead")
    if not 1 <= alpha <= 255 or not 0 <= rho <= 255:
        raise ValueError(f"gains out of range: alpha {alpha}, rho {rho}")
    k_mhz = 1544 / alpha / K_PER_MHZ
    preset_registers(coarse, fine, integral, k_mhz)
    return {"fcw": fcw, "preset": {"coarse": coarse, "fine": fine, "integral": integral,
                                   "k": k_mhz}}


def write_presets(folder, presets):
    """Vector file of a preset start at the first reference edge."""
    return write_script(folder, [(FIRST_WRITE_NS, "fcw", presets["fcw"]),
                                 (FIRST_WRITE_NS, "preset", presets["preset"])])


def read_trace(path):
    """Per-cycle columns of logic_trace.csv as lists.

    Integers as written (see TRACE_COLUMNS), plus floats: error_lsb (phase error in TDC LSB,
    a DCO period over 8, after subtracting the estimated dither delay), step_lsb (the dither
    step estimate in LSB per code at the FCW in use), integral (thermometer code), k and f (the
    logic's measured or preset K and F in MHz at the DCO frequency), and therm as the integer
    code 0 to 15. dco_phase and ref_phase are 0 to 255 LSB, dither is the code 0 to 62, and boost
    is 1 where the PI runs at doubled gain.
    """
    path = Path(path)
    if not path.exists():
        raise FileNotFoundError(f"{path} is missing: the logic wrote no trace")
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows or rows[0] != TRACE_COLUMNS:
        raise ValueError(f"{path}: header is not {','.join(TRACE_COLUMNS)}")
    columns = {name: [] for name in TRACE_COLUMNS}
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(TRACE_COLUMNS):
            raise ValueError(f"{path}:{number}: {len(row)} fields, expected {len(TRACE_COLUMNS)}")
        try:
            values = [int(field) for field in row]
        except ValueError:
            raise ValueError(f"{path}:{number}: a field is not an integer: {row}") from None
        for name, value in zip(TRACE_COLUMNS, values):
            columns[name].append(value)
    if not columns["cycle"]:
        raise ValueError(f"{path}: no cycle was traced")
    columns["error_lsb"] = [q / 256 for q in columns["error_q8"]]
    columns["step_lsb"] = [q / 65536 for q in columns["step_q16"]]
    columns["integral"] = [q / 65536 for q in columns["integral_q16"]]
    columns["k"] = [s / K_PER_MHZ for s in columns["k_sum"]]
    columns["f"] = [s / F_PER_MHZ for s in columns["f_sum"]]
    return columns


# Reference-cycle tables of the macro for the logic bench

TABLE_KEYS = (["period0"] + [f"dtc{k}" for k in range(4)] + [f"dtf{k}" for k in range(5)]
              + [f"dtt{k}" for k in range(15)])


def macro_table(oscillator_json, source):
    """The per-bit period increments of a bench's fitted oscillator, as the logic bench reads them."""
    data = json.loads(Path(oscillator_json).read_text())
    fitted = data.get("fit", data)
    missing = [key for key in TABLE_KEYS if key not in fitted]
    if missing:
        raise ValueError(f"{oscillator_json}: no {', '.join(missing)}")
    return {"source": source, "unit": "s", **{key: float(fitted[key]) for key in TABLE_KEYS}}


if __name__ == "__main__":
    import argparse
    parser = argparse.ArgumentParser()
    parser.add_argument("oscillator_json")
    parser.add_argument("--source", required=True)
    parser.add_argument("--out", required=True)
    arguments = parser.parse_args()
    table = macro_table(arguments.oscillator_json, arguments.source)
    Path(arguments.out).write_text(json.dumps(table, indent=1) + "\n")
