"""Known-answer tests for atarin.mismatch."""

import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from atarin import mismatch  # noqa: E402

CASES = Path(__file__).parent / "cases"


def sweeps():
    return json.loads((CASES / "therm_sweeps.json").read_text())["sweeps"]


def cell(name="mismatch_cell.sp"):
    return mismatch.read_subckts((CASES / name).read_text())


# monotonicity

def test_zero_step_counts_as_nonmonotonic():
    assert mismatch.nonmonotonic(sweeps()["A"]) == 1


def test_falling_step_counts_as_nonmonotonic():
    assert mismatch.nonmonotonic(sweeps()["B"]) == 1


def test_rising_sweep_has_no_nonmonotonic_step():
    assert mismatch.nonmonotonic([1.0, 2.0, 3.0, 3.5]) == 0


def test_reversed_sweep_is_all_nonmonotonic():
    assert mismatch.nonmonotonic(sweeps()["A"][::-1]) == 4


def test_steps_keep_their_sign_and_order():
    assert mismatch.steps(sweeps()["B"]) == pytest.approx([2.0e6, -1.0e6, 4.0e6, 4.5e6])


@pytest.mark.parametrize("bad", [[4e9], [], [4e9, float("nan"), 4.1e9], [4e9, float("inf")], [[4e9, 4.1e9]]])
def test_short_or_garbled_sweep_fails(bad):
    with pytest.raises(ValueError):
        mismatch.nonmonotonic(bad)


# step statistics

def test_step_statistics_pool_every_step_of_every_seed():
    result = mismatch.step_statistics(sweeps().values())
    assert result.max == pytest.approx(4.5e6)
    assert result.min == pytest.approx(-1.0e6)
    assert result.mean == pytest.approx(2.4375e6)
    assert result.sigma == pytest.approx(1.9719008e6, rel=1e-6)
    assert result.count == 8
    assert result.nonmonotonic == 2


def test_step_statistics_do_not_depend_on_seed_order():
    forward = mismatch.step_statistics([sweeps()["A"], sweeps()["B"]])
    backward = mismatch.step_statistics([sweeps()["B"], sweeps()["A"]])
    assert forward == pytest.approx(backward)


def test_step_statistics_need_sweeps():
    with pytest.raises(ValueError):
        mismatch.step_statistics([])
    with pytest.raises(ValueError):
        mismatch.step_statistics([[4.0e9, 4.003e9]])


# worst seed

def test_worst_seed_is_the_largest_step_in_both_orders():
    cases = sweeps()
    assert mismatch.worst_seed({101: cases["A"], 202: cases["B"]}) == (202, pytest.approx(4.5e6))
    assert mismatch.worst_seed({202: cases["B"], 101: cases["A"]}) == (202, pytest.approx(4.5e6))


def test_worst_seed_follows_the_larger_step_when_it_moves():
    cases = sweeps()
    larger = [f + (6.0e6 if k >= 2 else 0.0) for k, f in enumerate(cases["A"])]
    assert mismatch.worst_seed({101: larger, 202: cases["B"]})[0] == 101
    assert mismatch.worst_seed({202: cases["B"], 101: larger})[0] == 101


def test_worst_seed_refuses_a_garbled_sweep():
    with pytest.raises(ValueError):
        mismatch.worst_seed({101: sweeps()["A"], 202: [4.0e9, float("nan")]})


# threshold draws and the netlist writer

SEED_101 = [-0.00790152, -0.02034625, 0.00603302, 0.00744295, -0.00309687]


def test_known_seed_gives_known_draws():
    assert mismatch.draws(5, 101) == pytest.approx(SEED_101, abs=1e-8)
    assert mismatch.draws(5, 101, sigma=0.02) == pytest.approx(2 * np.array(SEED_101), abs=2e-8)


def test_writer_flattens_and_draws_in_file_order():
    text, values = mismatch.mismatch_subckt(cell(), "pair", "pair_drawn", 101)
    assert values == pytest.approx(SEED_101, abs=1e-8)
    lines = text.splitlines()
    assert lines[0] == ".subckt pair_drawn vdd vss a y"
    assert lines[-1] == ".ends pair_drawn"
    devices = [line.split() for line in lines if line.startswith("N")]
    assert [words[0] for words in devices] == ["Nxfirst_n1", "Nxfirst_p1", "Nxsecond_n1", "Nxsecond_p1", "Nkeep"]
    for words, value in zip(devices, SEED_101):
        assert words[-1].startswith("delvtrand=")
        assert float(words[-1].split("=")[1]) == pytest.approx(value, abs=1e-8)
    assert devices[0][1:5] == ["mid", "a", "vss", "vss"]
    assert devices[3][1:5] == ["y", "mid", "vdd", "vdd"]
    assert devices[4][1:6] == ["mid", "y", "vss", "vss", "nmos_lvt"]
    assert "nfin=3" in devices[1]


def test_writer_keeps_passives_and_names_inner_nets_by_path():
    text, _ = mismatch.mismatch_subckt(cell(), "pair", "pair_drawn", 101)
    lines = text.splitlines()
    assert "Rxfirst_s mid xfirst.inner {10*rscale}" in lines
    assert "Cxsecond_w_inner xsecond.inner vss {0.15f*wire}" in lines
    assert "Rload y 0 {1k*rscale}" in lines


def test_writer_draws_nothing_for_passives():
    text, values = mismatch.mismatch_subckt(cell(), "leaf", "leaf_drawn", 101)
    assert len(values) == 2
    assert text.count("delvtrand=") == 2


def test_writer_refuses_a_second_delvtrand():
    subckts = mismatch.read_subckts(".subckt one d g\nN1 d g 0 0 nmos_lvt delvtrand=0.01\n.ends one\n")
    with pytest.raises(ValueError, match="already carries"):
        mismatch.mismatch_subckt(subckts, "one", "one_drawn", 1)


@pytest.mark.parametrize("case, message", [
    ("mismatch_mosfet.sp", "BSIM-CMG"),
    ("mismatch_garbled.sp", "too short"),
    ("mismatch_three_nodes.sp", "has 3 nodes"),
])
def test_writer_refuses_a_device_that_is_not_an_n_instance(case, message):
    with pytest.raises(ValueError, match=message):
        mismatch.flatten(cell(case), "leaf")


def test_unclosed_subcircuit_fails():
    with pytest.raises(ValueError, match="no .ends"):
        cell("mismatch_unclosed.sp")


def test_missing_child_fails():
    with pytest.raises(ValueError, match="not in the netlist"):
        mismatch.flatten(cell("mismatch_missing_child.sp"), "pair")


def test_missing_top_fails():
    with pytest.raises(ValueError, match="no .subckt"):
        mismatch.flatten(cell(), "dco")


def test_line_outside_a_subcircuit_fails():
    with pytest.raises(ValueError, match="outside"):
        mismatch.read_subckts("N1 d g 0 0 nmos_lvt\n")


def test_second_definition_fails():
    with pytest.raises(ValueError, match="defined twice"):
        mismatch.read_subckts(".subckt one a\nC1 a 0 1f\n.ends one\n.subckt ONE a\nC1 a 0 2f\n.ends ONE\n")


def test_unbalanced_brace_fails():
    with pytest.raises(ValueError, match="unbalanced"):
        mismatch.read_subckts(".subckt one a\nC1 a 0 {0.15f*wire\n.ends one\n")


# frequency of a held code

def ring_wave(f_hz, low, high, stop=4e-9, step=1e-12):
    time = np.arange(0.0, stop, step)
    return time, low + (high - low) * (0.5 + 0.5 * np.sin(2 * math.pi * f_hz * time))


def test_window_frequency_known_answer():
    time, v = ring_wave(4.0e9, 0.0, 0.41)
    assert mismatch.window_frequency(time, v, 0.5e-9, 3.5e-9) == pytest.approx(4.0e9, rel=1e-5)


def test_window_frequency_uses_the_swing_not_half_the_supply():
    # a node that never reaches 0.35 V, half of a 0.7 V supply
    time, v = ring_wave(3.2e9, 0.02, 0.34)
    assert mismatch.window_frequency(time, v, 0.5e-9, 3.5e-9) == pytest.approx(3.2e9, rel=1e-5)


def test_window_frequency_of_a_stopped_ring_fails():
    time = np.arange(0.0, 4e-9, 1e-12)
    with pytest.raises(ValueError, match="not running"):
        mismatch.window_frequency(time, np.full_like(time, 0.2), 0.5e-9, 3.5e-9)


def test_window_outside_the_wave_fails():
    time, v = ring_wave(4.0e9, 0.0, 0.41)
    with pytest.raises(ValueError, match="outside"):
        mismatch.window_frequency(time, v, 3.0e-9, 5.0e-9)
    with pytest.raises(ValueError, match="empty"):
        mismatch.window_frequency(time, v, 2.0e-9, 1.0e-9)


def pulse_wave(rises, falls, low=0.0, high=0.4, stop=4e-9, step=1e-12):
    """Square wave that rises and falls at the given times (each edge 10 ps long)."""
    time = np.arange(0.0, stop, step)
    v = np.full_like(time, low if rises[0] < falls[0] else high)
    for edge in sorted([(t, high) for t in rises] + [(t, low) for t in falls]):
        start, level = edge
        before = v[np.searchsorted(time, start) - 1]
        ramp = np.clip((time - start) / 10e-12, 0.0, 1.0)
        after = time >= start
        v[after] = before + (level - before) * ramp[after]
    return time, v


def test_window_frequency_reads_the_falling_edges_apart_from_the_rising():
    # rising edges every 0.25 ns, falling edges that spread to 3 cycles in 0.8 ns
    rises = [0.6e-9, 0.85e-9, 1.1e-9, 1.35e-9]
    falls = [0.7e-9, 0.95e-9, 1.2e-9, 1.5e-9]
    time, v = pulse_wave(rises, falls)
    assert mismatch.window_frequency(time, v, 0.5e-9, 1.6e-9) == pytest.approx(4.0e9, rel=1e-4)
    assert mismatch.window_frequency(time, v, 0.5e-9, 1.6e-9, rising=False) == pytest.approx(3 / 0.8e-9, rel=1e-4)


def test_ring_frequency_averages_both_edges_of_every_node():
    ring = {name: ring_wave(4.0e9, 0.0, 0.41)[1] for name in ("a1", "b1")}
    time, _ = ring_wave(4.0e9, 0.0, 0.41)
    ring["a1"] = np.roll(ring["a1"], 31)
    assert mismatch.ring_window_frequency(time, ring, 0.5e-9, 3.5e-9) == pytest.approx(4.0e9, rel=1e-5)


def test_ring_frequency_is_the_mean_of_the_nodes_in_both_orders():
    time, fast = ring_wave(4.0e9, 0.0, 0.41)
    _, slow = ring_wave(3.0e9, 0.0, 0.41)
    for nodes in ({"a1": fast, "a2": slow}, {"a2": slow, "a1": fast}):
        assert mismatch.ring_window_frequency(time, nodes, 0.5e-9, 3.5e-9) == pytest.approx(3.5e9, rel=1e-4)


def test_ring_frequency_spreads_the_time_grid_error():
    # 50 steps a cycle: the eight phases' sixteen edge sets read closer than a1's rising edges
    step = 5e-12
    time = np.arange(0.0, 6e-9, step)
    f_hz = 3.9e9
    nodes = {f"n{index}": 0.2 + 0.2 * np.tanh(4 * np.sin(2 * math.pi * f_hz * time - index * math.pi / 8))
             for index in range(8)}
    errors_a1, errors_ring = [], []
    for start in np.arange(0.5e-9, 4.5e-9, 0.1e-9):
        stop = start + 4.5 / f_hz
        errors_a1.append(mismatch.window_frequency(time, nodes["n0"], start, stop) / f_hz - 1)
        errors_ring.append(mismatch.ring_window_frequency(time, nodes, start, stop) / f_hz - 1)
    assert np.sqrt(np.mean(np.square(errors_ring))) < 0.5 * np.sqrt(np.mean(np.square(errors_a1)))


def test_ring_frequency_names_the_node_that_stopped():
    time, v = ring_wave(4.0e9, 0.0, 0.41)
    with pytest.raises(ValueError, match="b2: .*not running"):
        mismatch.ring_window_frequency(time, {"a1": v, "b2": np.full_like(v, 0.2)}, 0.5e-9, 3.5e-9)


@pytest.mark.parametrize("garble, message", [
    (lambda v: {}, "no ring nodes"),
    (lambda v: {"a1": v, "a2": v[:-1]}, "a2: .*differ in length"),
    (lambda v: {"a1": v, "a2": np.where(v > 0.3, np.nan, v)}, "a2: .*NaN"),
])
def test_ring_frequency_refuses_missing_or_garbled_nodes(garble, message):
    time, v = ring_wave(4.0e9, 0.0, 0.41)
    with pytest.raises(ValueError, match=message):
        mismatch.ring_window_frequency(time, garble(v), 0.5e-9, 3.5e-9)


def test_ring_frequency_needs_a_whole_cycle_of_every_edge_set():
    time, v = ring_wave(4.0e9, 0.0, 0.41)
    with pytest.raises(ValueError, match="a1 has 0 whole cycles"):
        mismatch.ring_window_frequency(time, {"a1": v}, 0.49e-9, 0.76e-9)


# band of the target

CASE_INCREMENTS = {"constant": 140e-12, "coarse": [8e-12, 16e-12, 32e-12, 64e-12],
                   "fine": [0.6e-12, 1.2e-12, 2.4e-12, 4.8e-12, 9.6e-12]}


def case_frequency(coarse, fine):
    period = CASE_INCREMENTS["constant"]
    period += sum(step for bit, step in enumerate(CASE_INCREMENTS["coarse"]) if coarse >> bit & 1)
    period += sum(step for bit, step in enumerate(CASE_INCREMENTS["fine"]) if fine >> bit & 1)
    return 1 / period


def test_period_fit_recovers_the_increments():
    codes = [(0, 0), (1, 0), (2, 0), (4, 0), (8, 0), (0, 1), (0, 2), (0, 4), (0, 8), (0, 16)]
    coefficients = mismatch.fit_periods([(c, f, case_frequency(c, f)) for c, f in codes], 4, 5)
    expected = [CASE_INCREMENTS["constant"], *CASE_INCREMENTS["coarse"], *CASE_INCREMENTS["fine"]]
    assert coefficients == pytest.approx(expected, rel=1e-9)
    assert mismatch.predicted_frequency(coefficients, 5, 19, 4, 5) == pytest.approx(case_frequency(5, 19), rel=1e-9)


def test_period_fit_needs_every_bit():
    with pytest.raises(ValueError, match="separate"):
        mismatch.fit_periods([(0, 0, 4e9), (1, 0, 3.9e9), (0, 1, 3.99e9)], 4, 5)


def test_band_is_the_slowest_band_that_reaches_then_the_nearest_fine():
    # coarse 13 tops out at 244 ps (4.10 GHz) and coarse 14 at 252 ps, and fine 10 adds the
    # last 6 ps to 250 ps
    assert mismatch.band_code(case_frequency, 4.0e9, 4, 5) == (13, 10)
    assert mismatch.band_code(case_frequency, 1 / 252e-12, 4, 5) == (14, 0)


def test_no_band_reaches_a_target_above_the_top():
    assert mismatch.band_code(case_frequency, 8.0e9, 4, 5) is None


def test_nearest_code_in_both_orders():
    assert mismatch.nearest_code({18: 4.031e9, 19: 4.012e9, 20: 3.985e9}, 4.0e9) == 19
    assert mismatch.nearest_code({20: 3.985e9, 19: 4.012e9, 18: 4.031e9}, 4.0e9) == 19
    with pytest.raises(ValueError):
        mismatch.nearest_code({}, 4.0e9)


def test_code_out_of_range_fails():
    with pytest.raises(ValueError):
        mismatch.code_bits(16, 4)


def test_writer_matches_nets_without_regard_to_case():
    subckts = mismatch.read_subckts(".subckt inv VDD VSS A Y\nN1 y a vss vss nmos_lvt\nN2 Y A Vdd VDD pmos_lvt\n"
                                    ".ends inv\n.subckt top vdd vss a y\nXinv vdd vss a y INV\n.ends top\n")
    elements = mismatch.flatten(subckts, "top")
    assert [words[1:5] for _, words in elements] == [["y", "a", "vss", "vss"], ["y", "a", "vdd", "vdd"]]


def test_identical_copy_is_taken_once():
    text = ".subckt one a\nC1 a 0 1f\n.ends one\n.subckt ONE a\nC1 a 0 1f\n.ends ONE\n"
    found = mismatch.read_subckts(text)
    assert list(found) == ["one"] and len(found["one"].lines) == 1
