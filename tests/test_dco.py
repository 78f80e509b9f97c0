"""Known-answer tests for the oscillator bench's runs in parts after a time-step collapse."""

import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import dco  # noqa: E402
from atarin.macro import SimulationError  # noqa: E402

VDD = 0.7
VRING = 0.4
CLOCK = "a1"
CORNER = SimpleNamespace(vdd=VDD)


def plain(fine, supply=1.0, joined=False):
    return dco.Segment((8, fine, 7), 4e9, supply=supply, hold_ns=2.0, joined=joined)


def true_hz(segment):
    return 4e9 - 20e6 * segment.code[1] + 1e9 * (segment.supply - 1)


def synthetic_waves(segments, starts, end_s, started=True):
    """Ring nodes, clock and count of an ideal ring at each segment's own frequency, 1 ps a point."""
    time = np.arange(0.0, end_s + 0.5e-12, 1e-12)
    index = np.searchsorted(starts, time, side="right") - 1
    f_hz = np.array([true_hz(segment) for segment in segments])[index]
    supply = VDD * np.array([segment.supply for segment in segments])[index]
    phase = np.concatenate([[0.0], np.cumsum(f_hz[:-1] * np.diff(time))])
    waves = {"time": time, "vring": np.full(time.size, VRING), "idd": np.zeros(time.size)}
    for stage in range(4):
        swing = np.sin(2 * np.pi * phase - stage * np.pi / 4)
        waves[f"a{stage + 1}"] = VRING / 2 * (1 + swing)
        waves[f"b{stage + 1}"] = VRING / 2 * (1 - swing if started else 1 + swing)
    waves["clk_out"] = supply * (0.5 + 0.5 * np.tanh(10 * np.sin(2 * np.pi * phase)))
    count = np.floor(phase - 0.05).astype(int) % 32
    for bit in range(5):
        waves[f"q{bit}"] = supply * ((count >> bit) & 1)
    return waves


class FakeRuns:
    """Stands in for ngspice: each try collapses at the time given for it, or runs to its end."""

    def __init__(self, collapses, unstarted=()):
        self.collapses, self.unstarted, self.calls = collapses, unstarted, []

    def run(self, attempt, part, step_ps):
        self.calls.append((attempt, [(segment.code, segment.supply, segment.settle_ns) for segment in part], step_ps))
        starts, holds = dco.timeline(part)
        stop_s = dco.stop_ns(holds) * 1e-9
        end_s = self.collapses.get(attempt, stop_s)
        waves = synthetic_waves(part, starts, end_s, started=attempt not in self.unstarted)
        return waves, starts, holds, attempt in self.collapses

    @staticmethod
    def read(waves, starts, holds, part):
        return dco.measure_segments(waves, starts, holds, part, CORNER, CLOCK)


def codes_of(results):
    return [(result["fine"], result["supply"]) for result in results]


# Segments a partial run completed

def test_whole_segments_up_to_the_collapse():
    segments = [plain(fine) for fine in range(4)]
    starts, holds = dco.timeline(segments)
    assert list(holds) == pytest.approx([3.5, 2.0, 2.0, 2.0])
    assert dco.whole_segments(np.array([0.0, 8.0e-9]), starts, holds, segments) == 3
    assert dco.whole_segments(np.array([0.0, 7.49e-9]), starts, holds, segments) == 2
    assert dco.whole_segments(np.array([0.0, 5.6e-9]), starts, holds, segments) == 2


def test_a_collapse_on_a_segment_end_keeps_that_segment():
    segments = [plain(fine) for fine in range(4)]
    starts, holds = dco.timeline(segments)
    # ngspice writes the breakpoint at 7 significant digits
    assert dco.whole_segments(np.array([0.0, 7.499999e-9]), starts, holds, segments) == 3


def test_a_collapse_before_the_first_segment_ends_keeps_nothing():
    segments = [plain(fine) for fine in range(4)]
    starts, holds = dco.timeline(segments)
    assert dco.whole_segments(np.array([0.0, 3.4e-9]), starts, holds, segments) == 0
    assert dco.whole_segments(np.array([]), starts, holds, segments) == 0


def test_joined_segments_are_kept_together_or_not_at_all():
    segments = [plain(1), plain(1, 1.01, joined=True), plain(1, 0.99, joined=True), plain(2)]
    starts, holds = dco.timeline(segments)
    assert dco.whole_segments(np.array([0.0, 5.6e-9]), starts, holds, segments) == 0
    assert dco.whole_segments(np.array([0.0, 7.6e-9]), starts, holds, segments) == 3


# Runs in parts

def test_a_collapsed_run_is_resumed_from_its_first_unfinished_segment():
    segments = [plain(0), plain(1), plain(2, 1.01), plain(3), plain(4)]
    segments[2].settle_ns = dco.SUPPLY_SETTLE_NS
    fake = FakeRuns({0: 6.0e-9})
    results, started = dco.runs_in_parts(segments, fake.run, fake.read, 3.0)

    assert started
    assert [call[0] for call in fake.calls] == [0, 1]
    assert [call[2] for call in fake.calls] == pytest.approx([3.0, 3.0 * dco.RETRY_STEPS[1]])
    resumed = fake.calls[1][1]
    assert [(code[1], supply) for code, supply, _ in resumed] == [(2, 1.01), (3, 1.0), (4, 1.0)]
    assert resumed[0][2] == dco.SETTLE_NS
    assert segments[2].settle_ns == dco.SUPPLY_SETTLE_NS
    assert codes_of(results) == [(0, 1.0), (1, 1.0), (2, 1.01), (3, 1.0), (4, 1.0)]
    assert [result["try"] for result in results] == [1, 1, 2, 2, 2]
    for result, segment in zip(results, segments):
        assert result["f_hz"] == pytest.approx(true_hz(segment), rel=1e-4)
        assert result["count_errors"] == 0
        assert result["duty_pct"] == pytest.approx(50, abs=0.5)


def test_a_run_that_collapses_before_its_first_segment_ends_runs_again_whole():
    segments = [plain(fine) for fine in range(3)]
    fake = FakeRuns({0: 3.0e-9, 1: 2.0e-9})
    results, started = dco.runs_in_parts(segments, fake.run, fake.read, 3.0)

    assert started
    assert [len(call[1]) for call in fake.calls] == [3, 3, 3]
    assert [call[2] for call in fake.calls] == pytest.approx([3.0 * factor for factor in dco.RETRY_STEPS[:3]])
    assert [result["f_hz"] for result in results] == pytest.approx([true_hz(segment) for segment in segments], rel=1e-4)


def test_tries_are_bounded_by_the_list_of_steps():
    segments = [plain(fine) for fine in range(3)]
    fake = FakeRuns({attempt: 1.0e-9 for attempt in range(20)})
    with pytest.raises(SimulationError, match="collapsed"):
        dco.runs_in_parts(segments, fake.run, fake.read, 3.0)
    assert len(fake.calls) == len(dco.RETRY_STEPS)


def test_a_resumed_run_whose_ring_does_not_start_fails_the_start():
    segments = [plain(fine) for fine in range(3)]
    fake = FakeRuns({0: 6.0e-9}, unstarted={1})
    results, started = dco.runs_in_parts(segments, fake.run, fake.read, 3.0)
    assert not started
    assert codes_of(results) == [(0, 1.0), (1, 1.0)]


def test_a_first_run_whose_ring_does_not_start_fails_the_start():
    segments = [plain(fine) for fine in range(3)]
    fake = FakeRuns({}, unstarted={0})
    results, started = dco.runs_in_parts(segments, fake.run, fake.read, 3.0)
    assert not started
    assert results == []


# Partial waves

def write_partial(folder, times, last_time):
    rows = []
    for time in times:
        rows.append(" ".join(f"{time:.8e} {0.1:.8e}" for _ in dco.VECTORS))
    (folder / "waves.txt").write_text("\n".join(rows) + "\n")
    (folder / "dco.log").write_text(f"doAnalyses: TRAN:  Timestep too small\nlast_time = {last_time:.6e}\n")


def test_partial_waves_end_at_the_collapse(tmp_path):
    write_partial(tmp_path, [0.0, 1e-12, 1e-12, 2.661756e-9], 2.661756e-9)
    waves = dco.partial_waves(tmp_path)
    assert waves["time"][-1] == pytest.approx(2.661756e-9)
    assert len(waves["a1"]) == 3


def test_missing_partial_waves_fail(tmp_path):
    (tmp_path / "dco.log").write_text("last_time = 2.661756e-09\n")
    with pytest.raises(SimulationError, match="no readable waves"):
        dco.partial_waves(tmp_path)


def test_garbled_partial_waves_fail(tmp_path):
    write_partial(tmp_path, [0.0, 1e-12, 2e-12], 2e-12)
    text = (tmp_path / "waves.txt").read_text().splitlines()
    (tmp_path / "waves.txt").write_text("\n".join(text[:-1] + [text[-1][:40]]) + "\n")
    with pytest.raises(SimulationError, match="no readable waves"):
        dco.partial_waves(tmp_path)


def test_partial_waves_that_stop_short_of_the_log_fail(tmp_path):
    write_partial(tmp_path, [0.0, 1e-12, 2e-12], 2.661756e-9)
    with pytest.raises(SimulationError, match="log at"):
        dco.partial_waves(tmp_path)


def test_partial_waves_without_a_last_time_fail(tmp_path):
    write_partial(tmp_path, [0.0, 1e-12, 2e-12], 2e-12)
    (tmp_path / "dco.log").write_text("doAnalyses: TRAN:  Timestep too small\n")
    with pytest.raises(SimulationError, match="no last time"):
        dco.partial_waves(tmp_path)


# Static pushing

def static_result(code, supply, f_hz):
    return {"coarse": code[0], "fine": code[1], "therm": code[2], "supply": supply, "f_hz": f_hz}


def test_static_pushing_reads_each_supply_at_each_code():
    codes = {"4g": (4, 4, 7), "3g": (9, 10, 7)}
    results = [static_result((4, 4, 7), 1.0, 4.0e9), static_result((4, 4, 7), 1.01, 4.004e9),
               static_result((4, 4, 7), 0.99, 3.992e9), static_result((9, 10, 7), 1.01, 2.997e9),
               static_result((9, 10, 7), 1.0, 3.0e9), static_result((9, 10, 7), 0.99, 2.9985e9)]
    table = dco.static_pushing(results, codes, 0.01)
    assert table["4g"] == (pytest.approx(0.1), pytest.approx(0.2))
    assert table["3g"] == (pytest.approx(-0.1), pytest.approx(0.05))


def test_static_pushing_without_a_supply_fails():
    codes = {"4g": (4, 4, 7)}
    results = [static_result((4, 4, 7), 1.0, 4.0e9), static_result((4, 4, 7), 1.01, 4.004e9)]
    with pytest.raises(SimulationError):
        dco.static_pushing(results, codes, 0.01)


def test_static_segments_hold_one_supply_and_run_whole():
    codes = {"fmax": (0, 0, 7), "4g": (4, 4, 7), "fmin": (15, 31, 7)}
    segments = dco.static_segments(codes, {"fmax": 5.3e9, "4g": 4.0e9, "fmin": 2.2e9}, 1.01)
    assert [segment.code for segment in segments] == list(codes.values())
    assert {segment.supply for segment in segments} == {1.01}
    assert [segment.joined for segment in segments] == [False, True, True]
    assert segments[2].hold_ns > segments[1].hold_ns > segments[0].hold_ns
    with pytest.raises(KeyError):
        dco.static_segments(codes, {"fmax": 5.3e9, "4g": 4.0e9}, 1.0)


# Rows held at a run's point

POINT_CORNERS = {"ss": {"name": "ss", "temp": 105, "vdd": 0.665, "params": {"rscale": 1.2, "cscale": 1.2, "wire": 1}}}
POINT_ROWS = [
    {"name": "range_low", "figure": "dco.fmin_ghz"},
    {"name": "pushing", "figure": "dco.pushing_max"},
    {"name": "range_crossing", "figure": "dco.fmin_ghz", "corners": ["ss"],
     "at": {"temp": -10, "vdd": 0.735, "rscale": 0.8, "cscale": 0.8}},
    {"name": "pushing_wire2", "figure": "dco.pushing_max", "at": {"wire": 2}},
    {"name": "range_wire2", "figure": "dco.fmin_ghz", "at": {"wire": 2}},
    {"name": "bandwidth", "figure": "model.bw_mhz", "at": {"wire": 2}},
]


def point(**settings):
    values = {"temp": 105, "vdd": 0.665, "rscale": 1.2, "cscale": 1.2, "wire": 1, **settings}
    return {"SIGNOFF_CORNER": "ss", **{f"SIGNOFF_{key.upper()}": str(value) for key, value in values.items()}}


def test_every_figure_at_a_corners_own_settings():
    assert dco.held_figures(POINT_ROWS, POINT_CORNERS, point()) is None


def test_figures_held_at_a_point():
    crossing = point(temp=-10, vdd=0.735, rscale=0.8, cscale=0.8)
    assert dco.held_figures(POINT_ROWS, POINT_CORNERS, crossing) == {"fmin_ghz"}
    assert dco.held_figures(POINT_ROWS, POINT_CORNERS, point(wire=2)) == {"fmin_ghz", "pushing_max"}
    # one setting short of the crossing is a point that no row names
    assert dco.held_figures(POINT_ROWS, POINT_CORNERS, point(temp=-10, vdd=0.735, rscale=0.8)) is None


def test_a_row_of_other_corners_is_not_held():
    rows = [dict(POINT_ROWS[2], corners=["tt"])]
    assert dco.held_figures(rows, POINT_CORNERS, point(temp=-10, vdd=0.735, rscale=0.8, cscale=0.8)) is None


def test_an_unknown_corner_or_setting_fails():
    with pytest.raises(SimulationError, match="corner nokit"):
        dco.held_figures(POINT_ROWS, POINT_CORNERS, dict(point(), SIGNOFF_CORNER="nokit"))
    missing = point()
    del missing["SIGNOFF_WIRE"]
    with pytest.raises(KeyError):
        dco.held_figures(POINT_ROWS, POINT_CORNERS, missing)


def test_the_configuration_holds_the_crossing_on_the_bands_alone():
    rows, corners = dco.configuration()
    environment = {"SIGNOFF_CORNER": "ss", "SIGNOFF_TEMP": "-10", "SIGNOFF_VDD": "0.735", "SIGNOFF_RSCALE": "0.8",
                   "SIGNOFF_CSCALE": "0.8", "SIGNOFF_WIRE": "1"}
    assert dco.held_figures(rows, corners, environment) <= dco.BAND_FIGURES
