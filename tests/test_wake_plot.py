import pytest

from atarin import logicio, wake_plot

S = logicio.STATE


def wake_trace(check_cycles=11, boost_gap=False, lock=True):
    """Trace lines of a park after edge 10, a wake written after edge 58, and a relock."""
    states = ([S["track"]] * 10 + [S["standby"]] * 48 + [S["wake_wait"]] * 2 + [S["wake_measure"]] * 11
              + [S["wake_check"]] * check_cycles + [S["gains"], S["align"]] + [S["track"]] * 80)
    count = len(states)
    track_from = count - 80
    boost = [0] * count
    for line in range(track_from + (2 if boost_gap else 1), track_from + 32):
        boost[line] = 1
    errors = [0.2] * count
    errors[track_from:track_from + 5] = [3.0] * 5
    locks = [0] * count
    if lock:
        locks[track_from + 5 + 16:] = [1] * (count - track_from - 21)
    fine = [7] * (10 + 48 + 2 + 11) + [6] * (count - 71)
    return {"state": states, "boost": boost, "lock": locks, "error_lsb": errors, "fine": fine,
            "coarse": [4] * count, "park": [int(state == S["standby"]) for state in states]}


def test_phase_lengths_and_relock():
    found = wake_plot.phases(wake_trace(), 10, 59, 300)
    assert found["park"] == (10, 57)
    assert found["supply wait"] == (58, 59)
    assert found["frequency measure"] == (60, 70)
    assert found["check"] == (71, 81)
    assert found["integral preset and realign"] == (82, 83)
    assert found["first tracking edge"] == (84, 84)
    assert found["doubled-gain PI"] == (85, 115)
    assert found["fine"] == (7, 6)
    # hold from line 89, counted from the wake's line 58
    assert found["relock"] == 31
    assert found["lock"] == (105, 105)
    table = wake_plot.phase_table(found, 10)
    assert "| frequency measure | 51 | 11 |" in table
    assert "| fine step | 62 | 0 | fine 7 to 6" in table
    assert "| doubled-gain PI | 76 | 31 |" in table
    assert "relock figure: 31 cycles" in table


def test_a_missing_phase_fails():
    with pytest.raises(wake_plot.WakeError, match="check"):
        wake_plot.phases(wake_trace(check_cycles=0), 10, 59, 300)
    with pytest.raises(wake_plot.WakeError, match="doubled gains"):
        wake_plot.phases(wake_trace(boost_gap=True), 10, 59, 300)
    with pytest.raises(wake_plot.WakeError, match="lock flag"):
        wake_plot.phases(wake_trace(lock=False), 10, 59, 300)


def test_a_run_folder_without_its_plan_fails(tmp_path):
    (tmp_path / "model_summary.json").write_text('{"plans": [{"quiet": 128}]}')
    with pytest.raises(wake_plot.WakeError, match="plan"):
        wake_plot.load(tmp_path)
