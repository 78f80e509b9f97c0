"""Threshold mismatch by fixed seeds, and the thermometer step measurements."""

import math
import re
from typing import NamedTuple

import numpy as np

from atarin import measure, tuning

SIGMA_V = 0.010


# Netlist reading

class Subckt(NamedTuple):
    name: str
    ports: list
    lines: list


def _logical_lines(text):
    """Lines with continuations joined and comments removed."""
    joined = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.split(";", 1)[0].split("$ ", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise ValueError(f"line {number}: continuation with nothing before it")
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + line[1:].strip())
        else:
            joined.append((number, line.strip()))
    return joined


def tokens(line):
    """Words of a netlist line. A brace expression stays one word and 'a = b' becomes 'a=b'."""
    line = re.sub(r"\s*=\s*", "=", line)
    words, depth, word = [], 0, ""
    for char in line:
        if char == "{":
            depth += 1
        elif char == "}":
            depth -= 1
            if depth < 0:
                raise ValueError(f"unbalanced '}}' in {line!r}")
        if char.isspace() and depth == 0:
            if word:
                words.append(word)
            word = ""
        else:
            word += char
    if depth:
        raise ValueError(f"unbalanced '{{' in {line!r}")
    if word:
        words.append(word)
    return words


def _same_subckt(first, second):
    return ([port.lower() for port in first.ports] == [port.lower() for port in second.ports]
            and [words for _, words in first.lines] == [words for _, words in second.lines])


def read_subckts(text):
    """{lower-case name: Subckt} from a netlist. A line outside a subcircuit other than a
    .param, .include or .option line is refused, as is an unclosed subcircuit."""
    found, current = {}, None
    for number, line in _logical_lines(text):
        words = tokens(line)
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise ValueError(f"line {number}: .subckt inside .subckt {current.name}")
            if len(words) < 2:
                raise ValueError(f"line {number}: .subckt without a name")
            if any("=" in word for word in words[2:]):
                raise ValueError(f"line {number}: subcircuit parameters are not supported ({line!r})")
            current = Subckt(words[1], words[2:], [])
        elif keyword == ".ends":
            if current is None:
                raise ValueError(f"line {number}: .ends without .subckt")
            # signoff writes a listed child again inside a listed parent; a copy is harmless
            first = found.get(current.name.lower())
            if first is not None and not _same_subckt(first, current):
                raise ValueError(f"line {number}: subcircuit {current.name} is defined twice, differently")
            found.setdefault(current.name.lower(), current)
            current = None
        elif current is not None:
            current.lines.append((number, words))
        elif keyword not in (".param", ".include", ".option", ".options", ".end", ".temp", ".lib"):
            raise ValueError(f"line {number}: {line!r} is outside every subcircuit")
    if current is not None:
        raise ValueError(f"subcircuit {current.name} has no .ends")
    return found


# Flattening

def _split_device(words, where):
    bare = [word for word in words if "=" not in word]
    params = [word for word in words if "=" in word]
    if len(bare) < 4:
        raise ValueError(f"{where}: {' '.join(words)!r} is too short for a device")
    if words.index(bare[-1]) > min((words.index(param) for param in params), default=len(words)):
        raise ValueError(f"{where}: {' '.join(words)!r} has a parameter before its model")
    return bare[0], bare[1:-1], bare[-1], params


def flatten(subckts, top):
    """Devices and passives of subcircuit top with the hierarchy expanded, as
    (kind, line words) in file order. Inner nets become 'xinst.net', as ngspice names them,
    and names become the path joined by '_'. Every transistor must be a BSIM-CMG instance
    (a name starting with N and four nodes)."""
    if top.lower() not in subckts:
        raise ValueError(f"no .subckt {top} in the netlist")
    out = []
    ports = [port.lower() for port in subckts[top.lower()].ports]
    _expand(subckts, subckts[top.lower()], {port: port for port in ports}, "", "", out, [])
    names = [words[0] for _, words in out]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise ValueError(f"flattened names repeat: {', '.join(repeated[:5])}")
    return out


def _net(net, nets, path):
    net = net.lower()
    if net in ("0", "gnd"):
        return "0"
    if net in nets:
        return nets[net]
    return f"{path}{net}"


def _expand(subckts, subckt, nets, path, prefix, out, stack):
    if subckt.name.lower() in stack:
        raise ValueError(f"subcircuit {subckt.name} instantiates itself")
    stack = stack + [subckt.name.lower()]
    for number, words in subckt.lines:
        letter = words[0][0].upper()
        name = words[0]
        where = f"{subckt.name}, line {number}"
        if letter == "N":
            device, nodes, model, params = _split_device(words, where)
            if len(nodes) != 4:
                raise ValueError(f"{where}: {device} has {len(nodes)} nodes, a BSIM-CMG device has 4")
            nodes = [_net(node, nets, path) for node in nodes]
            out.append(("N", [f"N{prefix}{device[1:]}" if prefix else device, *nodes, model, *params]))
        elif letter in "CR":
            if len(words) < 4 or any("=" in word for word in words[:4]):
                raise ValueError(f"{where}: {' '.join(words)!r} is not 'NAME NODE NODE VALUE'")
            nodes = [_net(node, nets, path) for node in words[1:3]]
            out.append((letter, [f"{letter}{prefix}{name[1:]}" if prefix else name, *nodes, *words[3:]]))
        elif letter == "X":
            bare = [word for word in words if "=" not in word]
            if len(bare) != len(words):
                raise ValueError(f"{where}: instance parameters on {name} are not supported")
            child_name = bare[-1]
            child = subckts.get(child_name.lower())
            if child is None:
                raise ValueError(f"{where}: {name} instantiates {child_name}, which is not in the netlist")
            if len(bare) - 2 != len(child.ports):
                raise ValueError(f"{where}: {name} has {len(bare) - 2} nodes, {child_name} has {len(child.ports)} ports")
            mapped = {port.lower(): _net(node, nets, path) for port, node in zip(child.ports, bare[1:-1])}
            _expand(subckts, child, mapped, f"{path}{name.lower()}.", f"{prefix}{name.lower()}_", out, stack)
        elif letter == "M":
            raise ValueError(f"{where}: {name} is a MOSFET card; ASAP7 devices are BSIM-CMG instances named N...")
        else:
            raise ValueError(f"{where}: element {name} of kind '{letter}' is not supported")


# Threshold draws

def draws(count, seed, sigma=SIGMA_V):
    """count threshold shifts in volts from numpy's default_rng(seed)."""
    if count < 0:
        raise ValueError(f"negative device count {count}")
    return np.random.default_rng(seed).normal(0.0, sigma, count)


def mismatch_subckt(subckts, top, name, seed, sigma=SIGMA_V):
    """Flattened copy of subcircuit top, named name, with delvtrand drawn for every transistor
    in file order. Returns the text and the drawn values."""
    elements = flatten(subckts, top)
    count = sum(1 for kind, _ in elements if kind == "N")
    values = draws(count, seed, sigma)
    lines = [f".subckt {name} {' '.join(port.lower() for port in subckts[top.lower()].ports)}"]
    index = 0
    for kind, words in elements:
        if kind == "N":
            if any(word.lower().startswith("delvtrand=") for word in words):
                raise ValueError(f"{words[0]} already carries delvtrand")
            words = words + [f"delvtrand={values[index]:.6e}"]
            index += 1
        lines.append(" ".join(words))
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n", values


# Frequency of a code held over a window

MIN_SWING_V = 0.1


def window_frequency(time, v, t_start, t_stop, rising=True):
    """Frequency over the whole cycles of rising (or falling) edges inside t_start..t_stop.
    Edges are taken at half of the node's swing inside the window, because a ring node swings
    to the ring supply and not to VDD."""
    time, v = measure._waveform(time, v)
    if not t_start < t_stop:
        raise ValueError(f"empty window {t_start:.6g} s to {t_stop:.6g} s")
    if len(time) == 0 or t_start < time[0] or t_stop > time[-1]:
        raise ValueError(f"window {t_start:.6g} s to {t_stop:.6g} s is outside the waveform")
    inside = (time >= t_start) & (time <= t_stop)
    low, high = float(v[inside].min()), float(v[inside].max())
    if high - low < MIN_SWING_V:
        raise ValueError(f"swing of {(high - low) * 1e3:.1f} mV from {t_start:.6g} s, the ring is not running")
    edges = measure.crossings(time, v, (low + high) / 2, rising=rising)
    edges = edges[(edges >= t_start) & (edges <= t_stop)]
    if len(edges) < 2:
        kind = "rising" if rising else "falling"
        raise ValueError(f"{len(edges)} {kind} edges from {t_start:.6g} s to {t_stop:.6g} s, no whole cycle")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def ring_window_frequency(time, nodes, t_start, t_stop):
    """Mean frequency over the rising and the falling edges of every ring node, as the
    oscillator bench reads it (tuning.ring_frequency), once every node is seen to swing.
    nodes maps a node name to its waveform. The nodes' edges are spread over the cycle, so
    their interpolation errors on the time grid partly average out."""
    if not nodes:
        raise ValueError("no ring nodes to measure")
    for name, v in nodes.items():
        try:
            window_frequency(time, v, t_start, t_stop)
        except ValueError as failure:
            raise ValueError(f"{name}: {failure}") from None
    return tuning.ring_frequency(time, nodes, t_start, t_stop, cycles=1)


# Steps of a code sweep

def _frequencies(values, what="frequencies"):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or len(values) < 2:
        raise ValueError(f"{what} need at least two codes, got shape {values.shape}")
    if not np.isfinite(values).all():
        raise ValueError(f"{what} contain NaN or an infinite value")
    return values


def steps(frequencies):
    """Frequency change of each code step, in code order."""
    return np.diff(_frequencies(frequencies))


def nonmonotonic(frequencies):
    """Code steps that do not raise the frequency (a zero step counts)."""
    return int(np.count_nonzero(steps(frequencies) <= 0))


class StepStatistics(NamedTuple):
    max: float
    min: float
    mean: float
    sigma: float
    count: int
    nonmonotonic: int


def step_statistics(sweeps):
    """Statistics over every step of every sweep (a list of frequency lists, one per seed).
    sigma is the sample standard deviation of the pooled steps."""
    sweeps = list(sweeps)
    if not sweeps:
        raise ValueError("no sweeps to take step statistics from")
    pooled = np.concatenate([steps(sweep) for sweep in sweeps])
    if len(pooled) < 2:
        raise ValueError("step sigma needs at least two steps")
    return StepStatistics(float(pooled.max()), float(pooled.min()), float(pooled.mean()),
                          float(pooled.std(ddof=1)), len(pooled),
                          sum(nonmonotonic(sweep) for sweep in sweeps))


def worst_seed(sweeps):
    """Seed with the largest step, as (seed, step). sweeps maps a seed to its frequencies;
    on a tie the first seed wins."""
    largest = {seed: float(steps(sweep).max()) for seed, sweep in dict(sweeps).items()}
    return measure.worst(largest, "max")


# Band of a target frequency

def code_bits(code, count):
    if not 0 <= code < 2 ** count:
        raise ValueError(f"code {code} does not fit in {count} bits")
    return [(code >> bit) & 1 for bit in range(count)]


def fit_periods(points, coarse_bits, fine_bits):
    """Period as a constant plus one increment per coarse and fine bit, by least squares from
    [(coarse, fine, Hz)]. Returns the coefficients, constant first."""
    rows, periods = [], []
    for coarse, fine, f_hz in points:
        if not (math.isfinite(f_hz) and f_hz > 0):
            raise ValueError(f"code ({coarse}, {fine}) has frequency {f_hz}")
        rows.append([1] + code_bits(coarse, coarse_bits) + code_bits(fine, fine_bits))
        periods.append(1 / f_hz)
    rows = np.array(rows, dtype=float)
    if np.linalg.matrix_rank(rows) < rows.shape[1]:
        raise ValueError(f"{len(points)} codes do not separate every bit")
    return np.linalg.lstsq(rows, np.array(periods), rcond=None)[0]


def predicted_frequency(coefficients, coarse, fine, coarse_bits, fine_bits):
    row = np.array([1] + code_bits(coarse, coarse_bits) + code_bits(fine, fine_bits), dtype=float)
    return float(1 / (row @ coefficients))


def band_code(frequency, target, coarse_bits, fine_bits):
    """Codes as the calibration picks them: the slowest coarse band whose top (fine 0) is at or
    above the target, then the fine code nearest the target. frequency(coarse, fine) gives Hz.
    None when no band reaches the target."""
    reaching = [coarse for coarse in range(2 ** coarse_bits) if frequency(coarse, 0) >= target]
    if not reaching:
        return None
    coarse = max(reaching)
    fine = min(range(2 ** fine_bits), key=lambda code: abs(frequency(coarse, code) - target))
    return coarse, fine


def nearest_code(frequencies, target):
    """Code whose frequency is nearest the target, from {code: Hz}; on a tie the first."""
    checked = measure.labelled_values(frequencies, "no frequencies to pick a code from")
    return min(checked, key=lambda item: abs(item[1] - target))[0]
