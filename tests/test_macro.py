import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from atarin import fit, macro  # noqa: E402


def test_model_ports_follow_the_macro_and_end_with_the_model_inputs():
    analog = macro.subckt_ports("atarin_analog")
    model = macro.subckt_ports("atarin_model")
    assert model[-2:] == list(macro.MODEL_INPUTS)
    assert [port for port in model if port not in macro.MODEL_INPUTS and port not in ("d0", "d1", "d2")] == \
        [port for port in analog if port not in ("d0", "d1", "d2")]
    assert model.index("d0") == model.index("t14") + 1


def test_dut_line_ties_the_model_inputs_unless_given():
    params = {"fit": {"period0": 2.5e-10}}
    tied = macro.dut_line("atarin_model", params).split("\n")[0].split()
    assert tied[0] == "xdut" and tied[-1] == "atarin_model"
    assert tied[-3:-1] == ["0", "0"]
    driven = macro.dut_line("atarin_model", params, extra={"tshift": "warm"}).split("\n")[0].split()
    assert driven[-3:-1] == ["warm", "0"]
    assert "period0=2.5e-10" in macro.dut_line("atarin_model", params)


def test_dut_line_of_the_macro_has_its_ports_and_no_parameters():
    line = macro.dut_line("atarin_analog")
    assert "\n" not in line
    assert line.split()[1:3] == ["vdd", "0"]
    assert line.split()[-1] == "atarin_analog"


def test_code_levels_cover_every_line():
    levels = macro.code_levels(5, 17, 3, 0.7, dither=6)
    assert [levels[f"vc{i}"] for i in range(4)] == [0.7, 0, 0.7, 0]
    assert [levels[f"vf{i}"] for i in range(5)] == [0.7, 0, 0, 0, 0.7]
    assert sum(levels[f"vt{i}"] > 0 for i in range(15)) == 3
    assert [levels[f"vd{i}"] for i in range(3)] == [0, 0.7, 0.7]


def test_last_time_point_reads_the_printed_line():
    log = "No. of Data Rows : 10\nlast_time = 1.221260e-08\nNote: done\n"
    assert macro.last_time_point(log) == pytest.approx(12.2126e-9)
    assert macro.last_time_point("doAnalyses: TRAN: Timestep too small") is None


def test_check_length_refuses_a_short_run():
    macro.check_length(np.array([0.0, 1e-9, 2e-9]), 2e-9, "run")
    with pytest.raises(macro.SimulationError, match="stops at 1.000 ns"):
        macro.check_length(np.array([0.0, 1e-9]), 2e-9, "run")


def test_reference_pwl_moves_edges_from_the_step_on():
    line = macro.reference_pwl(3, [(2, 10e-12), (3, -4e-12)])
    times = [float(word) for word in line[line.index("(") + 1:-1].split()[::2]]
    assert times[1] == pytest.approx(2e-9)
    assert times[5] == pytest.approx(2e-9 + 1 / macro.FREF)
    assert times[9] == pytest.approx(2e-9 + 2 / macro.FREF + 10e-12)
    assert times[13] == pytest.approx(2e-9 + 3 / macro.FREF + 6e-12)


def test_instance_parameters_accept_dither_delays():
    delays = {code: 50e-12 + 2.5e-12 * code for code in (0, 1, 2, 4, 8, 16, 32, 62)}
    text = fit.instance_params(fit.dither_params(delays), width=None)
    assert text.split()[0] == "dither_base=5e-11"


def test_logic_line_follows_the_logic_ports():
    ports = macro.subckt_ports("logic_cosim")
    words = macro.logic_line().split()
    assert words[0] == "xlogic" and words[-1] == "logic_cosim"
    assert len(words) == len(ports) + 2
    for port, net in zip(ports, words[1:-1]):
        if not port.startswith("d") or port == "dither":
            assert net == ("0" if port == "vss" else port)




# Sampled fixed-code segments

def test_schedule_puts_each_sampled_window_clear_of_the_kicks():
    f = 4e9
    segments = [macro.Segment((3, 18, 7), f), macro.Segment((3, 18, 7), f, supply=0.707, settle_ns=0.6),
                macro.Segment((3, 18, 7), f, settle_ns=0.6, sampled=True),
                macro.Segment((3, 18, 0), f, sampled=True)]
    starts, stop, reference = macro.schedule(segments)
    assert starts[0] == 0 and segments[0].settle_ns == macro.START_NS
    assert reference == pytest.approx(starts[2])
    half = 0.5e9 / macro.FREF
    for index in (2, 3):
        anchor = starts[index] + segments[index].hold_ns - 1e9 / macro.FREF - 1.5e9 / f
        assert anchor >= starts[index] + segments[index].settle_ns
        phase = (anchor - reference) % half
        assert macro.TDC_DELAY_MAX_NS + macro.KICK_SETTLE_NS - 1e-9 <= phase <= half - 0.35
    assert stop == pytest.approx(starts[3] + segments[3].hold_ns, abs=1e-4)


def test_schedule_refuses_a_plain_segment_after_a_sampled_one():
    f = 4e9
    with pytest.raises(macro.SimulationError, match="must follow"):
        macro.schedule([macro.Segment((3, 18, 7), f, sampled=True), macro.Segment((3, 18, 0), f)])


def ring_and_kicks(period=250e-12, count=80, delay=0.3e-9):
    edges = np.arange(count) * period + 10e-12
    reference = np.arange(0, count * period, 1 / macro.FREF)
    kicks = np.sort(np.concatenate([reference + delay, reference + 0.5 / macro.FREF + delay]))
    return edges, kicks


def test_sampled_window_spans_one_reference_period_between_kicks():
    edges, kicks = ring_and_kicks()
    first, last = macro.sampled_window(edges, kicks, 1.0e-9, edges[-1])
    assert edges[first] == pytest.approx(1.01e-9)
    assert last - first == 16
    inside = kicks[(kicks > edges[first]) & (kicks < edges[last])]
    assert len(inside) == 2


def test_sampled_window_moves_past_a_kick_at_either_end():
    edges, kicks = ring_and_kicks()
    # a start just before the rising kick at 4.3 ns moves to 0.25 ns after it
    first, last = macro.sampled_window(edges, kicks, 4.2e-9, edges[-1])
    assert edges[first] >= 4.3e-9 + macro.KICK_SETTLE_NS * 1e-9
    assert last - first == 16
    # no room for a whole period before the stop
    assert macro.sampled_window(edges, kicks, 4.2e-9, 8.0e-9) is None


def test_sampled_window_clears_a_kick_that_repeats_a_period_later():
    # the kick a period on sits exactly at the end of the window the first move gives
    edges, kicks = ring_and_kicks(delay=0.22e-9)
    kicks[kicks > 8e-9] += 1e-17
    first, last = macro.sampled_window(edges, kicks, 2.2e-9, edges[-1])
    assert last - first == 16
    assert edges[first] > 2.22e-9 + macro.KICK_SETTLE_NS * 1e-9


def fake_lock(monkeypatch):
    monkeypatch.setattr(macro, "lock_code", lambda params, target, vdd, temp: (3, 18))
    monkeypatch.setattr(macro.fit, "model_frequency", lambda params, c, f, t, vdd, temp: (4e9 * (1 + 0.01 * c), 0.4, 1e-3))

    class Corner:
        vdd, temp = 0.7, 25.0
    return Corner


def test_lock_segments_by_default_as_the_model_bench_runs_them(monkeypatch):
    corner = fake_lock(monkeypatch)
    _, segments = macro.lock_segments(corner, {}, 4e9, supply_steps=True)
    assert [s.code for s in segments] == [(3, 18, 7)] * 3 + [(3, 18, 0), (3, 18, 15), (3, 17, 7), (3, 19, 7),
                                                             (3, 0, 7)]
    assert [s.weight for s in segments] == [25, None, None, 25, 25, 5, 5, 5]
    assert [s.supply for s in segments[:4]] == [None, pytest.approx(0.707), pytest.approx(0.693), 0.7]
    assert not any(s.sampled for s in segments)


def test_lock_segments_sampled_keep_the_supply_steps_first(monkeypatch):
    corner = fake_lock(monkeypatch)
    code, segments = macro.lock_segments(corner, {}, 4e9, supply_steps=True, lock_points=("therm_ends",),
                                         sampled=True)
    assert code == (3, 18)
    assert [s.code for s in segments] == [(3, 18, 7)] * 4 + [(3, 18, 0), (3, 18, 15)]
    assert [s.sampled for s in segments] == [False] * 3 + [True] * 3
    assert [s.weight for s in segments] == [None, None, None, 25, 25, 25]
    assert segments[3].settle_ns == macro.SUPPLY_SETTLE_NS
    with pytest.raises(ValueError, match="unknown lock points"):
        macro.lock_segments(corner, {}, 4e9, supply_steps=True, lock_points=("therm_middle",))


def test_fine_neighbour_steps_down_from_the_top_code_as_the_logic_does():
    assert [macro.fine_neighbour(fine) for fine in (0, 17, 30, 31)] == [1, 18, 31, 30]


# Windows planned from measured frequencies

def test_a_segment_is_planned_from_a_frequency_or_a_fixed_window():
    planned = macro.Segment((3, 18, 7), 4e9, cycles=3)
    assert planned.hold_ns == pytest.approx(macro.SETTLE_NS + 4.3 / 4e9 * 1e9)
    fixed = macro.Segment((0, 0, 7), window_ns=1.0)
    assert fixed.hold_ns == pytest.approx(macro.SETTLE_NS + 1.0)
    with pytest.raises(ValueError, match="either"):
        macro.Segment((3, 18, 7))
    with pytest.raises(ValueError, match="either"):
        macro.Segment((3, 18, 7), 4e9, window_ns=1.0)
    with pytest.raises(ValueError, match="sampled"):
        macro.Segment((3, 18, 7), window_ns=1.0, sampled=True)


def probe_point(code, f_hz):
    return {"coarse": code[0], "fine": code[1], "therm": code[2], "f_hz": f_hz}


def test_spread_is_planned_between_the_probe_codes():
    # 200 ps at coarse 0 and 320 ps at coarse 8, so 15 ps a coarse unit
    probe = [probe_point((8, 0, 7), 1 / 320e-12), probe_point((0, 0, 7), 1 / 200e-12)]
    assert macro.planned_frequency(probe, (4, 0, 7)) == pytest.approx(1 / 260e-12)
    assert macro.planned_frequency(probe, (5, 16, 7)) == \
        pytest.approx(1 / (275e-12 + 15e-12 * 16 * macro.FINE_PER_COARSE))
    segments = macro.spread_segments(probe)
    assert [segment.code for segment in segments] == macro.SPREAD_CODES
    assert segments[0].f_hz == pytest.approx(1 / 215e-12)


def test_a_probe_whose_slow_code_is_not_slower_stops_the_bench():
    probe = [probe_point((0, 0, 7), 4e9), probe_point((8, 0, 7), 4e9)]
    with pytest.raises(macro.SimulationError, match="not slower"):
        macro.planned_frequency(probe, (4, 0, 7))


def test_the_probe_and_spread_separate_every_bit():
    codes = list(macro.PROBE_CODES) + macro.SPREAD_CODES
    for bit in range(4):
        assert len({code[0] >> bit & 1 for code in codes}) == 2
    for bit in range(5):
        assert len({code[1] >> bit & 1 for code in codes}) == 2
    assert len({code[2] for code in codes}) > 1


# No run reads or writes outside its own folder

def test_a_run_leaves_nothing_beside_the_bench_folders(tmp_path, monkeypatch):
    spec = tmp_path / "spec"
    folder = spec / "model" / "tt" / "points" / "spread"
    folder.mkdir(parents=True)
    monkeypatch.setenv("SIGNOFF_DIR", str(spec / "model" / "tt"))
    calls = []

    def fake_ngspice(run_folder, deck, stop_s=None):
        calls.append(run_folder)
        (run_folder / "point.txt").write_text("waves\n")
        return run_folder / "model_point.log"

    monkeypatch.setattr(macro, "run_ngspice", fake_ngspice)
    for _ in range(2):
        macro.run_with_retry(folder, "model_point.sp", "point.inc", ["Vdd vdd 0 0.7"],
                             lambda step_ps: f".tran 0.5p 1n 0 {step_ps}p uic", 4, 1e-9)
    assert calls == [folder, folder]
    assert sorted(path.relative_to(tmp_path) for path in tmp_path.rglob("*") if path.is_file()) == \
        [Path("spec/model/tt/points/spread/point.inc"), Path("spec/model/tt/points/spread/point.txt")]
    assert not hasattr(macro, "shared_run")


def test_a_failed_transfer_run_is_kept_and_other_errors_stop_the_bench():
    def collapsed():
        raise macro.SimulationError("time step collapsed")

    def broken():
        raise OSError("no deck")

    assert isinstance(macro._failure_kept(collapsed), macro.SimulationError)
    assert macro._failure_kept(lambda value: value * 2, 21) == 42
    with pytest.raises(OSError):
        macro._failure_kept(broken)


def test_bias_point_is_read_from_its_log(tmp_path):
    log = tmp_path / "bias_op.log"
    volts = {node: 0.1 * (index + 1) for index, node in enumerate(macro.BIAS_NODES)}
    log.write_text("".join(f"v({node}) = {value:.6e}\n" for node, value in volts.items()))
    assert macro.read_bias_point(log) == pytest.approx(volts)
    log.write_text("".join(f"v({node}) = {value:.6e}\n" for node, value in list(volts.items())[1:]))
    with pytest.raises(macro.SimulationError, match="no operating point"):
        macro.read_bias_point(log)
