import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import loop  # noqa: E402


def test_held_lock_finds_the_first_lasting_hold():
    errors = [9.5, 4.5, -1.5] + [0.5, -0.5] * 8 + [0.5] * 10
    assert loop.held_lock(errors, first=0) == 3


def test_held_lock_starts_after_the_last_break():
    errors = [0.5] * 16 + [3.5] + [0.5] * 20
    assert loop.held_lock(errors, first=0) == 17
    assert loop.held_lock([0.5] * 16 + [3.5] + [0.5] * 10, first=0) is None


def test_held_lock_ignores_lines_before_first():
    errors = [0.5] * 16 + [5.5] * 4 + [0.5] * 16
    assert loop.held_lock(errors, first=16) == 20


def test_held_lock_needs_sixteen_cycles():
    assert loop.held_lock([0.5] * 15, first=0) is None
    assert loop.held_lock([1.5] * 40, first=0) is None


def ring(period, cycles, vdd=0.7, points=40):
    time = np.linspace(0, cycles * period, cycles * points + 1)
    return time, vdd / 2 * (1 + np.sin(2 * np.pi * time / period - 1e-3))


def waves_for(ref_edges, period=250e-12, cycles=200, points=40):
    time, a1 = ring(period, cycles, points=points)
    ref = np.zeros_like(time)
    for edge in ref_edges:
        ref[time >= edge] = 0.7
        ref[time >= edge + 1e-9] = 0.0
    return {"time": time, "a1": a1, "ref": ref, "ref_tdc": ref, "idd": np.zeros_like(time)}


def test_true_phase_counts_edges_and_fraction():
    period = 250e-12
    time, a1 = ring(period, 40)
    phases = loop.true_phase_lsb({"time": time, "a1": a1}, [10.25 * period, 20.75 * period])
    assert phases[1] - phases[0] == pytest.approx(8 * 10.5, abs=0.05)


def test_count_errors_zero_for_a_right_decode_and_caught_when_off_by_one_cycle():
    period = 250e-12
    edges = [1e-9 + 4e-9 * k + 3.3e-12 * k for k in range(11)]
    waves = waves_for(edges, period, cycles=200)
    truth = loop.true_phase_lsb(waves, loop.measure.crossings(waves["time"], waves["ref"], 0.35))
    decoded = [int(np.floor(p)) % 256 for p in truth]
    trace = {"dco_phase": decoded[1:]}
    assert loop.count_errors(waves, trace, 0.7) == 0
    decoded[5] = (decoded[5] + 8) % 256
    trace = {"dco_phase": decoded[1:]}
    assert loop.count_errors(waves, trace, 0.7) == 2


def test_count_errors_fails_when_too_few_cycles_are_checked():
    waves = waves_for([1e-9, 5e-9], cycles=40)
    with pytest.raises(loop.SimulationError, match="could be checked"):
        loop.count_errors(waves, {"dco_phase": [0, 128]}, 0.7)



def test_small_step_moves_the_thermometer_away_from_its_nearer_end():
    assert loop.small_step_lsb(4.8, 1.0) == -4
    assert loop.small_step_lsb(11.0, 3.0) == 3
    assert loop.small_step_lsb(13.5, 6.0) == 2
    assert loop.small_step_lsb(2.2, 4.0) == -2
    assert loop.small_step_lsb(2.2, 8.0) == -2


def test_farthest_shift_lies_half_an_lsb_from_the_step_of_the_read():
    # the read steps between shifts 2 and 3 of 8, so shift 6 lies 3.5/8 LSB away on either side
    assert loop.farthest_shift([97, 97, 97, 98, 98, 98, 98, 98]) == 6
    # no step within the sweep: the threshold lies between the last shift and a whole LSB
    assert loop.farthest_shift([40, 40, 40, 40, 40, 40, 40, 40]) == 3
    # the read wraps at 256
    assert loop.farthest_shift([255, 0, 0, 0, 0, 0, 0, 0]) == 4


def test_farthest_shift_refuses_reads_that_do_not_step_once():
    with pytest.raises(loop.SimulationError):
        loop.farthest_shift([97, 98, 97, 98, 97, 98, 97, 98])
    with pytest.raises(loop.SimulationError):
        loop.farthest_shift([97, 97, 97, 99, 99, 99, 99, 99])


def test_phase_error_steps_with_a_later_reference_edge():
    period, fcw = 250e-12, 16
    edges = [2e-9 + 4e-9 * k + (31.25e-12 if k >= 6 else 0.0) for k in range(12)]
    waves = waves_for(edges, period, cycles=220, points=400)
    error = loop.phase_error_lsb(waves, 0.7, fcw)
    assert error[2:6] == pytest.approx([0, 0, 0, 0], abs=0.05)
    assert error[6:] == pytest.approx([-1.0] * 6, abs=0.05)


def test_agreement_is_zero_for_equal_responses_and_refuses_a_short_trace():
    response = np.array([0.0] * 5 + [-3.5, -2.5, -1.5, -1.0, -0.5, -0.3, -0.2, -0.1, 0.0, 0.0])
    pct, transistor, model = loop.agreement(response, response, 5)
    assert pct == 0 and len(transistor) == loop.RESPONSE_CYCLES
    shifted = response + 0.5
    window = response[5:5 + loop.RESPONSE_CYCLES]
    assert loop.agreement(response, shifted, 5)[0] == pytest.approx(
        100 * np.sqrt(loop.RESPONSE_CYCLES * 0.25) / np.linalg.norm(window))
    with pytest.raises(loop.SimulationError, match="phase response"):
        loop.agreement(response, response, 10)
    gap = response.copy()
    gap[7] = np.nan
    with pytest.raises(loop.SimulationError, match="phase response"):
        loop.agreement(gap, response, 5)


def test_detector_agreement_reads_the_trace_from_the_step_edge():
    errors = {"error_lsb": [0.5] * 4 + [-3.5, -2.5, -1.5, -0.5, 0.5, -0.5, 0.5, 0.5, -0.5, 0.5]}
    assert loop.detector_agreement(errors, errors, 5) == 0
    with pytest.raises(loop.SimulationError, match="traced"):
        loop.detector_agreement(errors, errors, 10)


def test_sampling_edges_skip_a_delayed_edge_with_no_reference_edge():
    ref = [4e-9, 8e-9, 12e-9]
    delayed = [0.1e-9, 4.2e-9, 8.25e-9, 12.1e-9]
    samples = loop.sampling_edges(ref, delayed)
    assert samples == pytest.approx([4.2e-9, 8.25e-9, 12.1e-9])
    assert np.isnan(loop.sampling_edges([4e-9, 16e-9], [4.2e-9])[1])


def test_loop_offset_reads_the_open_loop_periods(monkeypatch):
    period = 250e-12 * 1.001
    time, a1 = ring(period, 100, points=200)
    waves = {"time": time, "a1": a1}
    trace = {"coarse": [3] * 8, "fine": [19] * 8, "therm": [7, 5, 5, 5, 9, 9, 9, 9]}
    monkeypatch.setattr(loop.fit, "model_frequency", lambda params, c, f, t, vdd, temp: (4e9, 0.4, 2e-3))

    class Corner:
        vdd, temp = 0.7, 25.0
    assert loop.loop_offset(waves, trace, {}, Corner) == pytest.approx(-0.001, abs=2e-5)
    trace["therm"][3] = 6
    with pytest.raises(loop.SimulationError, match="codes change"):
        loop.loop_offset(waves, trace, {}, Corner)


def test_step_sign_follows_the_step_in_both_directions():
    line = loop.edge_line(loop.SMALL_STEP_EDGE)
    later = np.array([-3.0, -2.2, -1.5, -1.0, -0.6, -0.4, -0.2, -0.1])
    therm = [9] * (line + 1) + [6, 6, 7, 8, 8, 9, 9, 9, 9]
    assert loop.step_sign_ok(later, therm, 3) == 1
    earlier_therm = [4] * (line + 1) + [7, 7, 6, 5, 5, 4, 4, 4, 4]
    assert loop.step_sign_ok(-later, earlier_therm, -3) == 1
    # a thermometer that answers on the step's own line would need a loop of two cycles
    assert loop.step_sign_ok(later, therm[1:], 3) == 0
    # a thermometer that moves the wrong way, a swapped sign, or an error that grows
    assert loop.step_sign_ok(later, earlier_therm, 3) == 0
    assert loop.step_sign_ok(-later, therm, 3) == 0
    assert loop.step_sign_ok(later[::-1], therm, 3) == 0


def test_ring_edges_slice_a_low_ring_supply_at_its_middle():
    # a1 peaks 2.5 mV above VDD/2 of the ff corner; a VDD/2 slice would lose cycles
    period = 250e-12
    time = np.linspace(0, 40 * period, 40 * 100 + 1)
    peaks = np.where(np.floor(time / period) % 2 == 0, 0.366, 0.370)
    a1 = peaks / 2 * (1 - np.cos(2 * np.pi * time / period))
    assert len(loop.ring_edges({"time": time, "a1": a1})) == 40


def test_lock_segments_take_the_ends_and_the_neighbour():
    codes = [segment.code for segment in loop.lock_segments((3, 18), (3, 19), 4e9)]
    assert codes == [(3, 18, 0), (3, 18, 15), (3, 19, 7)]
    assert all(segment.sampled for segment in loop.lock_segments((3, 0), (3, 0), 4e9))
    assert len(loop.lock_segments((3, 0), (3, 0), 4e9)) == 2


def test_start_segments_take_the_ends_and_both_fine_neighbours():
    codes = [segment.code for segment in loop.start_segments((6, 20), 4e9)]
    assert codes == [(6, 20, 0), (6, 20, 15), (6, 19, 7), (6, 21, 7)]
    assert [segment.code for segment in loop.start_segments((6, 0), 4e9)] == [(6, 0, 0), (6, 0, 15), (6, 1, 7)]
    assert [segment.code for segment in loop.start_segments((6, 31), 4e9)][-1] == (6, 30, 7)
    assert all(segment.sampled for segment in loop.start_segments((6, 20), 4e9))


def test_settled_segments_take_the_code_in_use_and_the_far_end():
    high = loop.settled_segments({"coarse": 3, "fine": 19, "integral": 9.4}, 4e9)
    assert [segment.code for segment in high] == [(3, 19, 0), (3, 19, 9)]
    low = loop.settled_segments({"coarse": 3, "fine": 19, "integral": 4.6}, 4e9)
    assert [segment.code for segment in low] == [(3, 19, 5), (3, 19, 15)]


def test_bench_fcw_reads_the_settle_fcw_and_refuses_others():
    assert loop.bench_fcw({}) == 16
    assert loop.bench_fcw({"ATARIN_SETTLE_FCW": "13"}) == 13
    for text in ("11", "17", "", "13.0", "-13", "sc"):
        with pytest.raises(ValueError):
            loop.bench_fcw({"ATARIN_SETTLE_FCW": text})


def test_code_changes_counts_coarse_and_fine_steps_after_first():
    trace = {"coarse": [8, 3, 3, 3, 3, 4, 4], "fine": [0, 16, 16, 17, 16, 16, 16]}
    assert loop.code_changes(trace, 0) == 4
    assert loop.code_changes(trace, 1) == 3
    assert loop.code_changes(trace, 5) == 0
