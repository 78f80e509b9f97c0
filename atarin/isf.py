"""Impulse sensitivity of the ring from small charge kicks in one transient."""

import math

import numpy as np

from atarin import measure

KICK_WIDTH_S = 2e-12
# Share of the settling time before a kick whose crossings are left out
LEAD = 0.05


class IsfError(ValueError):
    """Raised when the kicks or the waveforms cannot give a sensitivity."""


def subckt_ports(text, name):
    """Port names of a subcircuit in a netlist text, parameters dropped."""
    words = None
    for line in text.splitlines():
        fields = line.split()
        if words is None:
            if len(fields) >= 2 and fields[0].lower() == ".subckt" and fields[1].lower() == name.lower():
                words = fields[2:]
            continue
        if not line.startswith("+"):
            break
        words += fields[1:]
    if words is None:
        raise IsfError(f"no .subckt {name} in the netlist")
    return [word.lower() for word in words if "=" not in word]


def instance_line(instance, cell, ports, nets=None, allowed=None):
    """Instance of a cell on nets of the ports' own names, with nets mapping some of them.
    Every port must be in allowed where it is given, so a renamed port stops the run."""
    nets = nets or {}
    if allowed is not None:
        unknown = [port for port in ports if port not in allowed and port not in nets]
        if unknown:
            raise IsfError(f"{cell} has ports {', '.join(unknown)} that the jitter decks do not drive")
    return f"{instance} {' '.join(nets.get(port, port) for port in ports)} {cell}"


def kick_times(start_s, period_s, count, spacing_cycles):
    """Kick times, each spacing_cycles and a fraction after the last. The fraction is a
    multiple of 1/count prime to it, so the kicks visit every phase step of the cycle once."""
    if count < 2 or period_s <= 0 or spacing_cycles < 1:
        raise IsfError(f"bad kick schedule: {count} kicks, period {period_s}, spacing {spacing_cycles}")
    stride = next(m for m in range(int(0.42 * count), count) if math.gcd(m, count) == 1)
    step = (spacing_cycles + stride / count) * period_s
    return [start_s + k * step for k in range(count)]


def kick_source(name, node, times, charges, width=KICK_WIDTH_S):
    """Current source of triangular pulses into node, each carrying its charge."""
    points = [(0.0, 0.0)]
    for time, charge in zip(times, charges):
        peak = 2 * charge / width
        points += [(time - width / 2, 0.0), (time, peak), (time + width / 2, 0.0)]
    return f"{name} 0 {node} PWL(" + " ".join(f"{t:.6e} {v:.6g}" for t, v in points) + ")"


def node_events(time, waves, first_s):
    """Mid-swing crossings of each node from first_s on, as {(node, rising): times}. The swing is
    the node's own, because a ring node swings between ground and the ring supply."""
    events = {}
    inside = time >= first_s
    for node, value in waves.items():
        low, high = float(np.min(value[inside])), float(np.max(value[inside]))
        if high - low <= 0:
            raise IsfError(f"node {node} does not swing after {first_s * 1e9:.3f} ns")
        level = 0.5 * (low + high)
        for rising in (True, False):
            crossings = measure.crossings(time, value, level, rising=rising)
            events[(node, rising)] = regular(crossings[crossings >= first_s], node)
    return events


# Shortest spacing of two crossings of one kind that are both kept, in median periods
SPACING = 0.75
# Largest share of a node's crossings that may be dropped as extra
EXTRA_SHARE = 0.05


def regular(crossings, node):
    """Crossings with extra ones dropped. At the slow-cold corner a kick near the middle of
    the swing has made a node cross the middle level once more half a cycle away from its
    edge, so a crossing that comes too soon after the last one kept is dropped."""
    if crossings.size < 4:
        return crossings
    median = float(np.median(np.diff(crossings)))
    kept = [crossings[0]]
    for time in crossings[1:]:
        if time - kept[-1] >= SPACING * median:
            kept.append(time)
    if crossings.size - len(kept) > EXTRA_SHARE * crossings.size:
        raise IsfError(f"node {node} has {crossings.size - len(kept)} extra crossings of {crossings.size}")
    return np.array(kept)


def edge_shifts(events, kicks, settle_s):
    """Advance of the ring's edges caused by each kick, by least squares over every crossing.

    Each crossing sequence is an offset plus whole periods, less the sum of the advances of the
    kicks before it. Crossings within settle_s after a kick are left out, because the swing is
    still disturbed there. Returns (period, advances in seconds, offsets by label, residual rms)."""
    kicks = np.asarray(kicks, dtype=float)
    labels = sorted(events)
    rows, targets = [], []
    for index, label in enumerate(labels):
        times = np.asarray(events[label], dtype=float)
        if times.size < 4:
            raise IsfError(f"only {times.size} crossings of {label[0]}")
        periods = np.diff(times)
        if np.max(periods) > 1.5 * np.median(periods):
            raise IsfError(f"crossings of {label[0]} miss an edge")
        for count, time in enumerate(times):
            since = time - kicks
            if np.any((since >= -LEAD * settle_s) & (since < settle_s)):
                continue
            row = np.zeros(len(labels) + 1 + kicks.size)
            row[index] = 1.0
            row[len(labels)] = count
            row[len(labels) + 1:] = -(since >= settle_s).astype(float)
            rows.append(row)
            targets.append(time)
    design, targets = np.array(rows), np.array(targets)
    kicked = design[:, len(labels) + 1:]
    if kicked.size and (np.min(np.sum(kicked != 0, axis=0)) == 0 or np.min(np.sum(kicked == 0, axis=0)) == 0):
        raise IsfError("a kick has no settled crossings on one side of it")
    if np.linalg.matrix_rank(design) < design.shape[1]:
        raise IsfError("the crossings do not separate the kicks")
    # centred so that the solve is well conditioned at nanosecond times
    origin = float(np.min(targets))
    solution, *_ = np.linalg.lstsq(design, targets - origin, rcond=None)
    residual = float(np.sqrt(np.mean((design @ solution - (targets - origin)) ** 2)))
    offsets = {label: float(solution[index]) + origin for index, label in enumerate(labels)}
    return float(solution[len(labels)]), solution[len(labels) + 1:], offsets, residual


def kick_phases(kicks, advances, period, reference_offset):
    """Phase of each kick in cycles after the reference crossing, with the earlier advances."""
    kicks = np.asarray(kicks, dtype=float)
    before = np.concatenate([[0.0], np.cumsum(advances)[:-1]])
    return np.mod((kicks - reference_offset + before) / period, 1.0)


def fourier_fit(phases, values, harmonics, charges=None):
    """Coefficients [a0, a1, b1, a2, b2, ...] of a periodic fit over phases in cycles. With
    charges, values are the phase advances of kicks of those charges, and the fit takes an
    offset common to every kick as well, returned last: the solver's own step pattern around a
    kick moves the edges by a little whatever the charge, and kicks of both signs separate it."""
    phases, values = np.asarray(phases, dtype=float), np.asarray(values, dtype=float)
    unknowns = 2 * harmonics + 1 + (charges is not None)
    if phases.size < unknowns + 1:
        raise IsfError(f"{phases.size} kicks can't fit {harmonics} harmonics")
    design = fourier_design(phases, harmonics)
    if charges is not None:
        charges = np.asarray(charges, dtype=float)
        scale = float(np.sqrt(np.mean(charges ** 2)))
        design = np.column_stack([design * (charges / scale)[:, None], np.ones_like(phases)])
        solution = np.linalg.lstsq(design, values, rcond=None)[0]
        solution[:-1] /= scale
        return solution
    return np.linalg.lstsq(design, values, rcond=None)[0]


def fourier_design(phases, harmonics):
    columns = [np.ones_like(phases)]
    for h in range(1, harmonics + 1):
        columns += [np.cos(2 * np.pi * h * phases), np.sin(2 * np.pi * h * phases)]
    return np.column_stack(columns)


def fourier_value(coefficients, phases):
    phases = np.asarray(phases, dtype=float)
    harmonics = (len(coefficients) - 1) // 2
    return fourier_design(np.atleast_1d(phases), harmonics) @ coefficients


def sensitivity(time, waves, kicks, charges, reference, first_s, settle_s, harmonics):
    """Phase advance per injected charge (rad/C) against the phase of the kick node's rising
    crossing, from one transient. Returns a dict with the Fourier coefficients, the kicks'
    phases and values, the period and the residual of the edge fit."""
    charges = np.asarray(charges, dtype=float)
    if np.all(charges > 0) or np.all(charges < 0):
        raise IsfError("the kicks need both signs to separate the solver's offset")
    events = node_events(time, waves, first_s)
    period, advances, offsets, residual = edge_shifts(events, kicks, settle_s)
    phases = kick_phases(kicks, advances, period, offsets[(reference, True)])
    advance_rad = 2 * np.pi * advances / period
    solution = fourier_fit(phases, advance_rad, harmonics, charges)
    coefficients, offset = solution[:-1], float(solution[-1])
    return {"coefficients": coefficients, "phases": phases, "values": (advance_rad - offset) / charges,
            "offset_rad": offset, "period_s": period, "residual_s": residual, "offsets": offsets}
