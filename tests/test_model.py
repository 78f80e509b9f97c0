import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import model  # noqa: E402


def test_dco_edges_at_whole_cycles():
    time = np.linspace(0, 10e-9, 4001)
    phase = {"time": time, "phase": 1000.25 + 4e9 * time}
    edges = model.dco_edges(phase, 0, 10e-9)
    assert len(edges) == 40
    assert edges[0] == pytest.approx(0.1875e-9, abs=1e-15)


def test_dco_edges_flatten_solver_noise_and_repeated_points():
    time = np.linspace(0, 10e-9, 4001)
    cycles = 1000.25 + 4e9 * time
    cycles[2000] -= 0.0006
    time = np.insert(time, 1000, time[1000])
    cycles = np.insert(cycles, 1000, cycles[1000])
    edges = model.dco_edges({"time": time, "phase": cycles}, 0, 10e-9)
    assert np.diff(edges) == pytest.approx(np.full(39, 0.25e-9), abs=1e-14)


def test_dco_edges_stop_on_a_phase_that_runs_back():
    time = np.linspace(0, 10e-9, 4001)
    cycles = 1000.25 + 4e9 * time
    cycles[2000:] -= 0.5
    with pytest.raises(model.SimulationError, match="does not advance"):
        model.dco_edges({"time": time, "phase": cycles}, 0, 10e-9)
    with pytest.raises(model.SimulationError, match="does not advance"):
        model.dco_edges({"time": time, "phase": np.full_like(time, 3.0)}, 0, 10e-9)


# Tone windows

def test_window_tones_sit_on_the_grid_and_scale_with_fcw():
    low = model.Window("w", 100, 12)
    high = model.Window("w", 100, 16)
    assert low.tones_hz == pytest.approx(np.array(model.TONE_BINS) * 250e6 / model.TONE_GRID_CYCLES)
    lsb12, lsb16 = 1 / (12 * 250e6 * 8), 1 / (16 * 250e6 * 8)
    assert low.amplitudes_s / lsb12 == pytest.approx(model.TONE_LSB)
    assert high.amplitudes_s / lsb16 == pytest.approx(np.array(model.TONE_LSB) * (16 / 12) ** 0.5)


def test_window_is_quiet_outside_and_ramps_in():
    window = model.Window("w", 1000, 16, seed=8)
    assert window.delay_s(window.lead_start - 1) == 0.0
    assert window.delay_s(window.start + window.cycles) == 0.0
    assert window.delay_s(window.lead_start) == 0.0
    full = window.amplitudes_s.sum()
    assert 0 < max(abs(window.delay_s(k)) for k in range(1000, 1000 + window.cycles)) <= full


def test_window_seeds_differ_and_repeat():
    first, again, other = (model.Window("w", 500, 16, seed=seed) for seed in (7, 7, 8))
    assert first.delay_s(600) == again.delay_s(600)
    assert first.delay_s(600) != other.delay_s(600)


def test_window_length_off_the_grid_fails():
    with pytest.raises(ValueError, match="not a multiple"):
        model.Window("w", 500, 16, cycles=model.TONE_GRID_CYCLES + 1)


# Lock, relock and their failing figures

def trace_of(lock, errors=None, states=None):
    count = len(lock)
    return {"lock": list(lock), "error_lsb": list(errors if errors is not None else [0.0] * count),
            "state": list(states if states is not None else [model.logicio.STATE_TRACK] * count)}


def test_lock_time_from_the_first_flag():
    trace = trace_of([0] * 99 + [1] * 50)
    expected = (model.edge_ns(100) - model.logicio.RESET_FALL_NS) / 1e3
    assert model.lock_time_us(trace) == pytest.approx(expected)


def test_lock_time_of_a_loop_that_never_locks_is_the_whole_run():
    trace = trace_of([0] * 900)
    assert model.lock_time_us(trace) == pytest.approx((model.edge_ns(900) - 0.2) / 1e3)
    assert model.lock_time_us(trace) > 3


def test_relock_counts_to_the_hold():
    errors = [5.0] * 40 + [0.5] * 30
    assert model.relock_after(trace_of([1] * 70, errors), 11) == 30


def test_relock_ignores_cycles_outside_track():
    errors = [0.0] * 70
    states = [model.logicio.STATE["wake_measure"]] * 25 + [model.logicio.STATE_TRACK] * 45
    assert model.relock_after(trace_of([1] * 70, errors, states), 11) == 15


def test_relock_that_never_holds_fails_the_row():
    span = model.RELOCK_SPAN
    trace = trace_of([0] * (span + 20), [9.0] * (span + 20))
    cycles = model.relock_after(trace, 11, stop_cycle=11 + span)
    assert cycles > 128
    assert cycles == span - model.HOLD + 1


def test_relock_that_never_holds_in_a_short_span_is_refused():
    trace = trace_of([0] * 160, [9.0] * 160)
    with pytest.raises(model.SimulationError, match="too few"):
        model.relock_after(trace, 11, stop_cycle=11 + 143)


def test_relock_past_the_trace_fails():
    with pytest.raises(model.SimulationError, match="ends before"):
        model.relock_after(trace_of([1] * 20), 40)


def test_locked_over_needs_every_flag():
    lock = [0] * 100 + [1] * 200
    assert model.locked_over(trace_of(lock), 120, 250)
    assert not model.locked_over(trace_of(lock), 110, 250)
    broken = list(lock)
    broken[200] = 0
    assert not model.locked_over(trace_of(broken), 120, 250)
    assert not model.locked_over(trace_of(lock), 120, 400)


# Bandwidth figures

def test_bandwidth_figures_pick_the_nearest_limit_and_the_scatter():
    windows = {"bw16": (5.0, 1.2), "bw16_seed8": (5.1, 0.9), "bw16_seed9": (4.9, 1.4),
               "bw_dither_off": (7.9, 0.2), "bw16to12": (4.6, 1.6), "bw12": (5.3, 1.0)}
    figures = model.bandwidth_figures(windows)
    assert figures["bw_fcw16_mhz"] == 5.0
    assert figures["bw_dither_off_mhz"] == 7.9
    assert figures["bw_mhz"] == 4.6
    assert figures["peaking_max_db"] == 1.6
    assert figures["bw_scatter_pct"] == pytest.approx(100 * 0.2 / 5.0)


def test_bandwidth_figures_in_both_orders():
    first = model.bandwidth_figures({"bw16": (3.5, 1.0), "bw12": (7.0, 2.0)})
    second = model.bandwidth_figures({"bw12": (7.0, 2.0), "bw16": (3.5, 1.0)})
    assert first["bw_mhz"] == second["bw_mhz"] == 3.5
    assert first["peaking_max_db"] == second["peaking_max_db"] == 2.0


def test_an_unlocked_window_fails_the_row_and_has_no_scatter():
    windows = {"bw16": (5.0, 1.2), "bw16_seed8": (model.UNLOCKED_BANDWIDTH_MHZ, None),
               "bw16_seed9": (4.9, 1.4), "bw12": (5.3, 1.0)}
    figures = model.bandwidth_figures(windows)
    assert figures["bw_mhz"] < 3
    assert "bw_scatter_pct" not in figures
    assert figures["peaking_max_db"] == 1.4


def test_no_scatter_without_three_seeds():
    assert "bw_scatter_pct" not in model.bandwidth_figures({"bw16": (5.0, 1.0), "bw16_seed8": (5.2, 1.0)})


def test_unlocked_ripple_run_fails_the_row():
    plan = {"quiet": 96, "rippled": 176}
    trace = trace_of([1] * 100 + [0] * 150)
    figures = model.ripple_figures(None, trace, None, plan)
    assert figures["dj_pp_ps"] == figures["dj_noripple_pp_ps"] == model.UNLOCKED_JITTER_PS
    assert figures["dj_pp_ps"] > 35


# Schedules

class FakeCorner:
    vdd = 0.7


def test_high_run_windows_and_spans():
    for scatter, compare, count in ((False, False, 2), (False, True, 3), (True, True, 5)):
        stimulus, plan = model.high_run(FakeCorner(), scatter, compare)
        assert len(stimulus.windows) == count
        assert ("bw_dither_off" in [window.name for window in stimulus.windows]) == compare
        for before, after in zip(stimulus.windows, stimulus.windows[1:]):
            assert after.lead_start >= before.start + before.cycles
        assert plan["wake_down"] - plan["wake_up"] >= model.RELOCK_SPAN
        assert plan["fcw_change"] - plan["wake_down"] >= 128 + model.HOLD
        # the trace ends two lines short of the run
        assert stimulus.cycles - 2 - plan["supply_step"] - model.HOLD + 1 > model.RELOCK_DECIDED
        assert stimulus.cycles - plan["supply_step"] >= 128 + model.HOLD
        assert stimulus.fcw_at(plan["fcw_change"] - 1) == 16 and stimulus.fcw_at(plan["fcw_change"]) == 12
        assert stimulus.windows[-1].fcw == 12 and stimulus.windows[-1].start > plan["fcw_change"]


def test_run_all_keeps_other_results_when_one_fails():
    def good(value):
        return value * 2

    def bad(value):
        raise model.SimulationError(f"run {value} failed")

    results = model.run_all([("a", good, 2), ("b", bad, 3), ("c", good, 4)])
    assert results["a"] == 4 and results["c"] == 8
    assert isinstance(results["b"], model.SimulationError)


def test_noise_phase_integrates_the_source():
    stimulus = model.Stimulus(40, model.fcw_schedule([(0, 16)]))
    points = np.array(model.noise_points(stimulus))
    times = np.linspace(0, points[-1, 0], 200001)
    values = np.interp(times, points[:, 0], points[:, 1])
    running = np.concatenate([[0.0], np.cumsum(np.diff(times) * (values[1:] + values[:-1]) / 2)])
    probe = np.array([model.edge_ns(k) * 1e-9 for k in (3, 17, 38)])
    expected = 4e9 * np.interp(probe, times, running)
    assert model.noise_phase(stimulus, probe, 4e9) == pytest.approx(expected, rel=1e-4, abs=1e-7)
