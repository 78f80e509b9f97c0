import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from atarin import logicio  # noqa: E402

CASES = Path(__file__).parent / "cases"


def test_trace_columns_and_units():
    trace = logicio.read_trace(CASES / "trace_good.csv")
    assert trace["dco_phase"] == [227, 100, 228]
    assert trace["error_lsb"] == [28.5, -1.5, 0.5]
    assert trace["dither"] == [31, 45, 12]
    assert trace["step_lsb"] == pytest.approx([0.07396, 0.07396, 0.07416], abs=1e-5)
    assert trace["integral"] == [7.5, 7.5, 7.0]
    assert trace["therm"] == [7, 7, 6]
    assert trace["state"][1] == logicio.STATE_TRACK
    assert trace["lock"] == [0, 0, 1]
    assert trace["boost"] == [0, 1, 1]
    assert trace["k"][0] == pytest.approx(3.125)
    assert trace["f"][0] == pytest.approx(20.996, abs=1e-3)


@pytest.mark.parametrize("name, message", [
    ("trace_garbled.csv", "not an integer"),
    ("trace_short.csv", "15 fields"),
    ("trace_old_header.csv", "header"),
    ("no_such_trace.csv", "missing"),
])
def test_trace_bad_input_fails(name, message):
    with pytest.raises((ValueError, FileNotFoundError), match=message):
        logicio.read_trace(CASES / name)


def fields(line):
    parts = line.split()
    return float(parts[0].rstrip("n")), [part.rstrip("s") for part in parts[1:]]


def writes(lines):
    """(time, address, data) of each rising write strobe."""
    found = []
    previous = "0"
    for line in lines[1:]:
        time, bits = fields(line)
        if bits[1] == "1" and previous == "0":
            found.append((time, int("".join(bits[2:7]), 2), int("".join(bits[7:]), 2)))
        previous = bits[1]
    return found


def test_script_reset_first_and_preset(tmp_path):
    lines = logicio.write_script(tmp_path, [
        (0.3, "fcw", 12),
        (0.3, "preset", {"coarse": 9, "fine": 13, "integral": 7.5, "k": 3.1, "f": 21}),
    ])
    assert (tmp_path / "logic_regs.vec").read_text().splitlines() == lines
    assert fields(lines[1]) == (0.0, ["1"] + ["0"] * 14)
    assert fields(lines[2])[1][0] == "0"
    found = writes(lines)
    alpha, rho = (9892 + 24) // 48, (12742 + 24) // 48
    assert [(a, d) for _, a, d in found] == [
        (31, 12), (1, 9), (2, 13), (3, 7680 & 0xFF), (4, 7680 >> 8), (5, 48), (6, 43),
        (8, alpha & 0xFF), (9, alpha >> 8), (10, rho & 0xFF), (11, rho >> 8), (0, 4)]
    times = [fields(line)[0] for line in lines[1:]]
    assert all(b > a for a, b in zip(times, times[1:]))
    assert times[1] >= 0.2 and times[-1] < logicio.FIRST_EDGE_NS


def test_script_keeps_control_bits(tmp_path):
    lines = logicio.write_script(tmp_path, [
        (100, "dither", 0), (50, "standby", 1), (400, "standby", 0), (600, "fcw", 14)])
    found = writes(lines)
    assert [(a, d) for _, a, d in found] == [(0, 1), (0, 3), (0, 2), (31, 14)]
    assert [t for t, _, _ in found] == [50.05, 100.05, 400.05, 600.05]


@pytest.mark.parametrize("event", [
    (1, "fcw", 32), (1, "standby", 2), (1, "dither", -1), (-1, "fcw", 12), (1, "speed", 3),
    (1, "preset", {"coarse": 16, "fine": 0, "integral": 7, "k": 3}),
    (1, "preset", {"coarse": 0, "fine": 32, "integral": 7, "k": 3}),
    (1, "preset", {"coarse": 0, "fine": 0, "integral": 16, "k": 3}),
    (1, "preset", {"coarse": 0, "fine": 0, "integral": 7, "k": 0.2}),
    (1, "preset", {"coarse": 0, "fine": 0, "integral": 7}),
])
def test_script_bad_event_fails(tmp_path, event):
    with pytest.raises(ValueError):
        logicio.write_script(tmp_path, [event])


def test_script_dither_step_and_preset_estimate(tmp_path):
    lines = logicio.write_script(tmp_path, [
        (0.3, "dither_step_ps", 2.3),
        (0.3, "preset", {"coarse": 9, "fine": 13, "integral": 7, "k": 3.1, "step_ps": 3.6}),
    ])
    found = [(a, d) for _, a, d in writes(lines)]
    assert found[0] == (7, 74)
    assert (7, 115) in found[1:]
    assert found.index((7, 115)) < found.index((0, 4))
    plain = logicio.preset_registers(9, 13, 7, 3.1)
    assert "dither_step" not in plain
    assert logicio.preset_registers(9, 13, 7, 3.1, step_ps=1.4)["dither_step"] == 45


@pytest.mark.parametrize("step_ps", [0, 8.0, -1, "2.3", True])
def test_script_bad_dither_step_fails(tmp_path, step_ps):
    with pytest.raises(ValueError):
        logicio.write_script(tmp_path, [(1, "dither_step_ps", step_ps)])
    with pytest.raises(ValueError):
        logicio.write_script(tmp_path, [
            (1, "preset", {"coarse": 9, "fine": 13, "integral": 7, "k": 3.1, "step_ps": step_ps})])


def test_track_presets_still_write(tmp_path):
    presets = logicio.track_presets(coarse=9, fine=13, integral=7.5, fcw=16)
    lines = logicio.write_presets(tmp_path, presets)
    found = writes(lines)
    assert found[0][1:] == (31, 16) and found[1][1:] == (1, 9) and found[-1][1:] == (0, 4)
    with pytest.raises(ValueError):
        logicio.track_presets(coarse=9, fine=13, integral=7.5, fcw=16, step_lsb=8)


def test_preset_gains_follow_the_sequencer():
    from atarin import budget
    assert (logicio.ALPHA_NUMERATOR, logicio.RHO_NUMERATOR) == budget.read_numerators()


def test_macro_table_from_fit(tmp_path):
    fitted = {key: 1e-12 * index for index, key in enumerate(logicio.TABLE_KEYS)}
    path = tmp_path / "oscillator.json"
    path.write_text(json.dumps({"fit": fitted, "locks": {}}))
    table = logicio.macro_table(path, "a run")
    assert table["unit"] == "s" and table["source"] == "a run"
    assert table["dtc0"] == pytest.approx(1e-12) and table["dtt14"] == pytest.approx(24e-12)
    del fitted["dtf3"]
    path.write_text(json.dumps({"fit": fitted}))
    with pytest.raises(ValueError, match="dtf3"):
        logicio.macro_table(path, "a run")
