"""Register writes into the d_cosim logic and its per-cycle trace."""

import csv
from pathlib import Path

ADDRESS = {"control": 0, "coarse": 1, "fine": 2, "integral_low": 3, "integral_high": 4,
           "alpha": 5, "rho": 6, "fcw": 7}
MODE_TRACK = 1
INTEGRAL_ONE = 1 << 10
TRACE_COLUMNS = ["cycle", "dco_phase", "ref_phase", "error_half", "integral_q10",
                 "therm_code", "fine", "coarse", "state"]
STATE_TRACK = 2


def track_presets(coarse, fine, integral, fcw, alpha=36, rho=14, step_lsb=0):
    """Register values that start the loop in track mode from the given codes and integral."""
    if not 0 <= coarse <= 15 or not 0 <= fine <= 31:
        raise ValueError(f"codes out of range: coarse {coarse}, fine {fine}")
    if not 0 <= integral <= 15:
        raise ValueError(f"integral {integral} is outside the thermometer range 0 to 15")
    if not -16 <= step_lsb <= 15:
        raise ValueError(f"phase step {step_lsb} does not fit the 5-bit field")
    q10 = int(round(integral * INTEGRAL_ONE))
    q10 = min(q10, 15 * INTEGRAL_ONE)
    return {
        "fcw": fcw,
        "coarse": coarse,
        "fine": fine,
        "integral_low": q10 & 0xFF,
        "integral_high": q10 >> 8,
        "alpha": alpha,
        "rho": rho,
        "control": MODE_TRACK | ((step_lsb & 0x1F) << 3),
    }


def write_presets(folder, presets):
    """d_source vector file: reset pulse, then one write strobe per register, done by 1.5 ns."""
    order = ["fcw", "coarse", "fine", "integral_low", "integral_high", "alpha", "rho", "control"]
    lines = ["* rst_n write a2 a1 a0 d7 d6 d5 d4 d3 d2 d1 d0",
             vector(0.0, 1, 0, 0, 0), vector(0.20, 0, 0, 0, 0)]
    time = 0.30
    for name in order:
        address, data = ADDRESS[name], int(presets[name])
        if not 0 <= data <= 255:
            raise ValueError(f"register {name} value {data} does not fit 8 bits")
        lines.append(vector(time, 1, 0, address, data))
        lines.append(vector(time + 0.05, 1, 1, address, data))
        time += 0.10
    lines.append(vector(time, 1, 0, 0, int(presets["control"])))
    if time > 1.5:
        raise ValueError("register writes run past 1.5 ns")
    (Path(folder) / "logic_regs.vec").write_text("\n".join(lines) + "\n")


def vector(time_ns, rst_n, write, address, data):
    bits = [rst_n, write] + [(address >> i) & 1 for i in (2, 1, 0)] \
        + [(data >> i) & 1 for i in range(7, -1, -1)]
    return f"{time_ns:.2f}n " + " ".join(f"{b}s" for b in bits)


def read_trace(path):
    """Per-cycle columns as lists of ints; the error is also given in TDC LSB."""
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
    columns["error_lsb"] = [half / 2 for half in columns["error_half"]]
    columns["integral"] = [q / INTEGRAL_ONE for q in columns["integral_q10"]]
    columns["therm"] = columns["therm_code"]
    return columns
