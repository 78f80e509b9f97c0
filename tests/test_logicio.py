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
    assert trace["integral"] == [7.5, 7.5, 7.0]
    assert trace["state"][1] == logicio.STATE_TRACK


@pytest.mark.parametrize("name, message", [
    ("trace_garbled.csv", "not an integer"),
    ("trace_short.csv", "7 fields"),
    ("no_such_trace.csv", "missing"),
])
def test_trace_bad_input_fails(name, message):
    with pytest.raises((ValueError, FileNotFoundError), match=message):
        logicio.read_trace(CASES / name)


def test_presets_vector_file(tmp_path):
    presets = logicio.track_presets(coarse=9, fine=13, integral=7.5, fcw=16, step_lsb=-8)
    assert presets["integral_low"] + 256 * presets["integral_high"] == 7680
    assert presets["control"] == 1 | ((-8 & 0x1F) << 3)
    logicio.write_presets(tmp_path, presets)
    lines = (tmp_path / "logic_regs.vec").read_text().splitlines()
    assert lines[1].split()[1:3] == ["1s", "0s"]
    assert lines[2].split()[1] == "0s"
    # coarse write: address 1, data 9, strobe high on the second line of the pair
    strobe = [line.split() for line in lines if line.split()[2] == "1s"]
    coarse = strobe[1]
    assert coarse[3:6] == ["0s", "0s", "1s"]
    assert coarse[6:] == ["0s", "0s", "0s", "0s", "1s", "0s", "0s", "1s"]
    times = [float(line.split()[0].rstrip("n")) for line in lines[1:]]
    assert times == sorted(times) and times[-1] <= 1.5


@pytest.mark.parametrize("kwargs", [
    {"coarse": 16, "fine": 0, "integral": 7, "fcw": 16},
    {"coarse": 0, "fine": 32, "integral": 7, "fcw": 16},
    {"coarse": 0, "fine": 0, "integral": 16, "fcw": 16},
    {"coarse": 0, "fine": 0, "integral": 7, "fcw": 16, "step_lsb": 16},
])
def test_presets_out_of_range_fail(kwargs):
    with pytest.raises(ValueError):
        logicio.track_presets(**kwargs)
