import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import logic_power  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
LOCKED = 1 << logic_power.LOCK_BIT


def known_report():
    return (CASES / "power_report_known.txt").read_text()


def test_known_report_gives_power_by_component():
    figures = logic_power.parse_report(known_report())
    assert figures["power_mw"] == pytest.approx(0.7717591)
    assert figures["internal_mw"] == pytest.approx(0.5223525)
    assert figures["switching_mw"] == pytest.approx(0.2473507)
    assert figures["leakage_mw"] == pytest.approx(0.00205591)
    assert figures["sequential_mw"] == pytest.approx(0.2649028)
    assert figures["combinational_mw"] == pytest.approx(0.5057793)
    assert figures["clock_mw"] == pytest.approx(0.001079735)
    assert figures["pins"] == 57186
    assert figures["annotated_share"] == 1.0
    assert "unannotated_drivers" not in figures


def test_missing_power_section_fails():
    with pytest.raises(logic_power.PowerError, match="no power section"):
        logic_power.parse_report((CASES / "power_report_no_power.txt").read_text())


def test_report_cut_before_its_end_fails():
    text = known_report()
    with pytest.raises(logic_power.PowerError, match="end marker"):
        logic_power.parse_report(text[:text.index("== end")])


def test_missing_group_fails():
    text = "\n".join(line for line in known_report().splitlines() if not line.startswith("Clock"))
    with pytest.raises(logic_power.PowerError, match="groups Clock not found"):
        logic_power.parse_report(text)


def test_components_must_add_up_to_the_total():
    text = known_report().replace("7.717591e-04", "9.717591e-04")
    with pytest.raises(logic_power.PowerError, match="not the sum"):
        logic_power.parse_report(text)


def test_garbled_figure_fails():
    text = known_report().replace("2.473507e-04", "2.47.3507e-04")
    with pytest.raises(logic_power.PowerError, match="is not a number"):
        logic_power.parse_report(text)


def test_few_annotated_pins_fail():
    text = known_report().replace("unannotated     0", "unannotated  2000")
    with pytest.raises(logic_power.PowerError, match="57186 of 59186 pins"):
        logic_power.parse_report(text)


def test_no_vcd_annotation_fails():
    text = known_report().replace("vcd         57186", "default     57186")
    with pytest.raises(logic_power.PowerError, match="no pins were annotated"):
        logic_power.parse_report(text)


def test_vcd_clock_warning_fails():
    text = known_report().replace(
        "== annotation", "Warning 1452: clock ref_clk vcd period 8.000 differs from SDC clock period 4.000\n"
        "== annotation")
    with pytest.raises(logic_power.PowerError, match="not read cleanly"):
        logic_power.parse_report(text)


def test_parasitics_section_gives_the_unannotated_drivers():
    text = known_report().replace(
        "== annotation", "== parasitics\nFound 2 unannotated drivers.\nFound 0 partially unannotated drivers.\n"
        "== annotation")
    assert logic_power.parse_report(text)["unannotated_drivers"] == 2


def test_replay_counts():
    text = "VCD info: dumpfile x.vcd opened for output.\ncycles = 2642\ndumped_cycles = 2000\nmismatches = 0\n" \
           "unknowns = 0\n"
    assert logic_power.parse_replay(text) == {"cycles": 2642, "dumped_cycles": 2000, "mismatches": 0, "unknowns": 0}


def test_replay_without_a_count_fails():
    with pytest.raises(logic_power.PowerError, match="unknowns not printed"):
        logic_power.parse_replay("cycles = 10\ndumped_cycles = 4\nmismatches = 0\n")


def test_replay_error_line_fails():
    with pytest.raises(logic_power.PowerError, match="record line 3"):
        logic_power.parse_replay("error: record line 3 has 4 fields\ncycles = 3\n")


def write_record(path, words):
    lines = [f"1 10 0f 00 00 0 00 00 {word:012x} {word:012x}" for word in words]
    path.write_text("\n".join(lines) + "\n")


def test_window_is_the_last_locked_cycles(tmp_path, monkeypatch):
    monkeypatch.setattr(logic_power, "WINDOW_CYCLES", 4)
    write_record(tmp_path / "record.txt", [0, 0, 0, LOCKED, LOCKED, LOCKED, LOCKED])
    rows = logic_power.read_record(tmp_path / "record.txt")
    assert len(rows) == 7
    assert logic_power.locked_window(rows) == 3


def test_window_out_of_lock_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(logic_power, "WINDOW_CYCLES", 4)
    write_record(tmp_path / "record.txt", [0, 0, 0, 0, LOCKED, LOCKED, LOCKED])
    with pytest.raises(logic_power.PowerError, match="not wholly in lock"):
        logic_power.locked_window(logic_power.read_record(tmp_path / "record.txt"))


def test_short_record_fails(tmp_path):
    write_record(tmp_path / "record.txt", [0] + [LOCKED] * 10)
    with pytest.raises(logic_power.PowerError, match="fewer than"):
        logic_power.locked_window(logic_power.read_record(tmp_path / "record.txt"))


def test_record_line_with_a_missing_field_fails(tmp_path):
    (tmp_path / "record.txt").write_text("1 10 0f 00 00 0 00 00 000000000000\n")
    with pytest.raises(logic_power.PowerError, match="line 1: 9 fields"):
        logic_power.read_record(tmp_path / "record.txt")
