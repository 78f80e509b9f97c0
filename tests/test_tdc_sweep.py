"""Known-answer tests for the TDC and count decoding in atarin.tdc_sweep."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import tdc_sweep  # noqa: E402
from atarin.macro import SimulationError  # noqa: E402
from tdc_sweep import (decision_offsets, decode_phase, driver_netlist, octant_of,  # noqa: E402
                              plan_phases, step_miss, true_phase)


# tdc0..3 as the flops give them (tdc1 and tdc3 inverted against the Johnson code)
OCTANT_BITS = [
    (0, (1, 1, 0, 1)),
    (1, (1, 0, 0, 1)),
    (2, (1, 0, 1, 1)),
    (3, (1, 0, 1, 0)),
    (4, (0, 0, 1, 0)),
    (5, (0, 1, 1, 0)),
    (6, (0, 1, 0, 0)),
    (7, (0, 1, 0, 1)),
]


@pytest.mark.parametrize("octant, bits", OCTANT_BITS)
def test_every_octant(octant, bits):
    assert octant_of(bits) == octant
    # cnt6 holds the count for the first half, cnt2 one more for the second
    assert decode_phase(bits, cnt2=11, cnt6=10) == (8 * 10 + octant, octant)


def test_eight_bits_use_the_first_four():
    assert octant_of((1, 0, 1, 0, 0, 1, 0, 1)) == 3


def test_count_choice_between_captures():
    # octant 3 reads cnt6 alone and octant 4 reads cnt2 less one
    assert decode_phase((1, 0, 1, 0), cnt2=20, cnt6=5) == (8 * 5 + 3, 3)
    assert decode_phase((0, 0, 1, 0), cnt2=20, cnt6=5) == (8 * 19 + 4, 4)


def test_wrap_at_32():
    assert decode_phase((0, 1, 0, 1), cnt2=0, cnt6=31) == (8 * 31 + 7, 7)
    assert decode_phase((0, 0, 1, 0), cnt2=0, cnt6=0) == (248 + 4, 4)
    assert decode_phase((1, 0, 1, 0), cnt2=0, cnt6=31) == (251, 3)
    assert decode_phase((1, 1, 0, 1), cnt2=1, cnt6=0) == (0, 0)


def test_step_miss_wraps():
    assert step_miss(251, 4, 9.0) == 0
    assert step_miss(0, 252, -4.0) == 0
    assert step_miss(10, 50, 40.3) == pytest.approx(-0.3)
    assert step_miss(10, 42, 40.0) == -8
    assert step_miss(250, 250 + 40 - 256, 48.0) == -8


@pytest.mark.parametrize("tdc, cnt2, cnt6, message", [
    ((1, 0, 0, 0), 0, 0, "not a Johnson code"),
    ((0, 0, 0, 0), 0, 0, "not a Johnson code"),
    ((1, 1, 1, 1), 0, 0, "not a Johnson code"),
    ((1, 0, 1), 0, 0, "4 or 8"),
    ((1, 0, 2, 0), 0, 0, "0 or 1"),
    ((1, 0, 0.5, 0), 0, 0, "0 or 1"),
    ((1, 0, 1, 0), 32, 0, "0..31"),
    ((1, 0, 1, 0), 0, -1, "0..31"),
    ((1, 0, 1, 0), 0, 3.0, "0..31"),
])
def test_garbled_input_fails(tdc, cnt2, cnt6, message):
    with pytest.raises(ValueError, match=message):
        decode_phase(tdc, cnt2, cnt6)


def uniform_edges(period=250e-12, cycles=6):
    """p0..p7 rising times of an ideal ring, p0 first at 1 ns."""
    start = 1e-9 + period * np.arange(cycles)
    return [start + n * period / 8 for n in range(8)]


def test_true_phase_counts_cycles_and_octants():
    edges = uniform_edges()
    phase, octant, times = true_phase(edges, 1e-9 + 2 * 250e-12 + 1.5 * 31.25e-12)
    assert octant == 1
    assert phase == pytest.approx(8 * 3 + 1.5)
    assert times[0] == pytest.approx(1.5e-9)


def test_true_phase_outside_waveform_fails():
    with pytest.raises(SimulationError, match="outside"):
        true_phase(uniform_edges(), 0.5e-9)


def test_plan_puts_nine_points_around_each_edge():
    octant_edges = [n * 31.25e-12 for n in range(8)]
    targets = plan_phases(octant_edges, 250e-12, swept=[0, 4])
    assert len(targets) == 2 * 10
    assert [offset for edge, offset, _ in targets if edge == 4 and offset is not None] == list(range(-4, 5))
    # every edge at one offset before the next offset, the points inside octants last
    assert [(edge, offset) for edge, offset, _ in targets[:4]] == [(0, -4), (4, -4), (0, -3), (4, -3)]
    assert [offset for _, offset, _ in targets[-2:]] == [None, None]


def test_driver_copy_has_only_n_devices():
    text = driver_netlist()
    devices = [line for line in text.splitlines() if line[:1] in ("M", "N")]
    assert devices and all(line.startswith("N") for line in devices)
    assert " W=" not in text and ".subckt BUFx2_ASAP7_75t_L " in text


def test_decision_offset_between_the_last_low_and_first_high():
    rows = [{}]
    for offset, octant in ((-2.0, 3), (-1.0, 3), (0.0, 4), (1.0, 4)):
        rows.append({"edge": 4, "target_ps": offset, "from_edge_ps": offset + 0.2, "octant": octant})
    rows.append({"edge": 2, "target_ps": 0.0, "from_edge_ps": 0.0, "octant": 2})
    offsets = decision_offsets(rows)
    assert offsets[4] == pytest.approx(-0.3)
    assert np.isnan(offsets[2])


# Warm-up edge from a measured period

def ring_waves(period_s, end_s=5e-9, start_s=0.0):
    time = np.arange(0.0, end_s, 1e-12)
    phase = np.where(time > start_s, (time - start_s) / period_s, 0.0)
    waves = {"time": time}
    for stage in range(4):
        swing = 0.2 * np.sin(2 * np.pi * phase - stage * np.pi / 4)
        waves[f"a{stage + 1}"] = 0.2 + swing
        waves[f"b{stage + 1}"] = 0.2 - swing
    return waves


@pytest.mark.parametrize("period_ps, edge_ns", [(300.0, 4.7), (310.0, 4.8), (240.0, 4.2)])
def test_warmup_edge_leaves_the_fit_its_cycles(period_ps, edge_ns):
    edge = tdc_sweep.warmup_edge_ns(ring_waves(period_ps * 1e-12), 4.0)
    assert edge == pytest.approx(edge_ns)
    p0 = tdc_sweep.phase_edges(ring_waves(period_ps * 1e-12, end_s=edge * 1e-9 + 1e-9))[0]
    assert np.count_nonzero((p0 > tdc_sweep.SETTLE_NS * 1e-9) & (p0 < edge * 1e-9)) >= tdc_sweep.SETTLED_CYCLES


def test_warmup_edge_without_a_running_ring_fails():
    with pytest.raises(SimulationError):
        tdc_sweep.warmup_edge_ns(ring_waves(300e-12, start_s=3.6e-9), 4.0)
