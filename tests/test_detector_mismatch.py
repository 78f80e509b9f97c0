"""Known-answer tests for the detector mismatch run: bisection, offsets and duty statistics."""

import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import detector_mismatch as bench  # noqa: E402
from atarin.macro import SimulationError  # noqa: E402


# Bisection

def test_outcome_of_a_read_at_each_side_of_a_boundary():
    assert bench.outcome(0, 0) is True
    assert bench.outcome(7, 0) is False
    assert bench.outcome(5, 5) is True
    assert bench.outcome(4, 5) is False
    with pytest.raises(SimulationError):
        bench.outcome(3, 5)
    with pytest.raises(SimulationError):
        bench.outcome(1, 0)


def test_a_read_narrows_the_bracket_from_its_own_side():
    assert bench.narrowed((0.0, 16.0), 8.2, True) == (8.2, 16.0)
    assert bench.narrowed((0.0, 16.0), 8.2, False) == (0.0, 8.2)
    assert bench.narrowed((8.2, 16.0), 12.0, False) == (8.2, 12.0)
    # a read landing outside the bracket on its own side leaves it
    assert bench.narrowed((8.2, 12.0), 7.0, True) == (8.2, 12.0)


def test_a_read_that_contradicts_the_bracket_fails():
    with pytest.raises(SimulationError):
        bench.narrowed((8.2, 12.0), 12.5, True)
    with pytest.raises(SimulationError):
        bench.narrowed((8.2, 12.0), 8.0, False)


def test_decision_points_are_midpoints_inside_the_window():
    window = (-0.5, 15.5)
    points = bench.decision_points({1: (7.0, 7.5), 0: (3.25, 3.75)}, window)
    assert points == {0: pytest.approx(3.5), 1: pytest.approx(7.25)}
    with pytest.raises(SimulationError):
        bench.decision_points({0: (-0.5, 0.0)}, window)
    with pytest.raises(SimulationError):
        bench.decision_points({0: (15.0, 15.5)}, window)


def test_plan_places_each_target_three_cycles_on():
    period = 250e-12
    start = {"period": period, "octant_edges": [n * period / 8 for n in range(8)], "warmup_ref": 4.1e-9,
             "last_p0": 4.9e-9, "kick": 0.0, "delay": 0.1e-9}
    sources, stop = bench.plan(start, [(0, 7.5), (4, 7.5), (5, 10.0)])
    assert sources[0] == pytest.approx(bench.WARMUP_NS * 1e-9)
    # the warm-up edge is 3.2 cycles before the last p0 edge, so the first target is on that edge
    assert sources[1] + start["delay"] == pytest.approx(4.9e-9 - 7.5e-12)
    assert sources[2] - sources[1] == pytest.approx(3 * period + 4 * period / 8)
    assert sources[3] - sources[2] == pytest.approx(3 * period + period / 8 - 2.5e-12)
    assert stop == pytest.approx(sources[3] + start["delay"] + 3 * period + 20e-12)


# Figures

def result(points, period_ps=250.0):
    return {"points_ps": points, "period_ps": period_ps}


def test_offsets_in_ps_and_in_lsb_of_each_seed():
    nominal = result({0: 7.0, 1: 8.0})
    table = bench.offsets(nominal, {101: result({0: 8.5, 1: 6.5}, 240.0), 202: result({0: 7.0, 1: 11.0})})
    assert table[101][0] == (pytest.approx(1.5), pytest.approx(0.05))
    assert table[101][1] == (pytest.approx(-1.5), pytest.approx(-0.05))
    assert table[202][1] == (pytest.approx(3.0), pytest.approx(0.096))
    with pytest.raises(SimulationError):
        bench.offsets(nominal, {101: result({0: 8.5})})


def test_worst_offset_by_magnitude_in_both_orders():
    table = {101: {0: (1.5, 0.05), 1: (-2.4, -0.08)}, 202: {0: (2.0, 0.064), 1: (0.5, 0.016)}}
    worst, rms_ps, rms_lsb = bench.offset_statistics(table)
    assert worst == (101, 1, -2.4, -0.08)
    assert rms_ps == pytest.approx(np.sqrt((1.5 ** 2 + 2.4 ** 2 + 2.0 ** 2 + 0.5 ** 2) / 4))
    assert rms_lsb == pytest.approx(np.sqrt((0.05 ** 2 + 0.08 ** 2 + 0.064 ** 2 + 0.016 ** 2) / 4))
    reversed_table = {202: table[202], 101: dict(reversed(list(table[101].items())))}
    assert bench.offset_statistics(reversed_table)[0] == (101, 1, -2.4, -0.08)
    with pytest.raises(SimulationError):
        bench.offset_statistics({})
    with pytest.raises(SimulationError):
        bench.offset_statistics({101: {0: (float("nan"), 0.0)}})


def test_duty_statistics_in_both_orders():
    mean, sigma, worst = bench.duty_statistics([50.6, 49.0, 50.2])
    assert mean == pytest.approx(49.9333, abs=1e-4)
    assert sigma == pytest.approx(np.std([50.6, 49.0, 50.2], ddof=1))
    assert worst == 49.0
    assert bench.duty_statistics([49.0, 50.2, 50.6])[2] == 49.0
    assert bench.duty_statistics([49.5, 51.0])[2] == 51.0
    with pytest.raises(SimulationError):
        bench.duty_statistics([50.0])
    with pytest.raises(SimulationError):
        bench.duty_statistics([50.0, float("nan")])


# Drawn cells of the macro

def test_every_kept_instance_draws_its_own_thresholds():
    subckts = bench.mismatch.read_subckts(bench.cell_text())
    instances, loads = bench.kept_instances(subckts)
    assert [name for name, _, _ in instances if name.startswith("xsa")] == [f"xsa{k}" for k in range(8)]
    assert {words[0] for words in loads} == {"Cw_pbias", "Cw_vring", "Cw_ref_tdc"}
    nominal = bench.drawn_cells(subckts, instances, None)
    drawn = bench.drawn_cells(subckts, instances, 101)
    again = bench.drawn_cells(subckts, instances, 101)

    def values(text):
        return [float(value) for value in re.findall(r"delvtrand=(\S+)", text)]

    assert set(values(nominal["xsa0"][1])) == {0.0}
    assert values(drawn["xsa0"][1]) == values(again["xsa0"][1])
    assert values(drawn["xsa0"][1]) != values(drawn["xsa1"][1])
    assert len(values(drawn["xdco"][1])) == 508
    assert 0.007 < np.std(values(drawn["xdco"][1])) < 0.013


def test_the_next_target_makes_up_for_the_last_miss():
    assert bench.aim((-0.5, 15.5), 0.0) == pytest.approx(7.5)
    assert bench.aim((7.5, 13.5), 2.0) == pytest.approx(8.5)
    assert bench.aim((7.5, 13.5), -0.5) == pytest.approx(11.0)
