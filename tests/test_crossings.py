"""Commands and result table of benches/crossings.py on made-up run folders."""

import json
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import crossings  # noqa: E402


def test_signoff_command_moves_the_corner_one_setting_at_a_time():
    line = crossings.command("ff_hot_low", "dco", Path("out"))
    assert line[1:] == ["sim", "-j", "1", "--out", "out", "signoff/atarin.toml", "dco", "--corner", "ff",
                        "--at", "temp=105", "--at", "vdd=0.665", "--at", "wire=1"]


def test_sweep_command_takes_the_crossing_as_options():
    line = crossings.command("ss_rc_low", "tdc", Path("out"))
    assert line[1:] == ["benches/tdc_sweep.py", "--corner", "ss", "--edges", crossings.TDC_EDGES,
                        "--coarse", "9", "--out", "out", "--rscale", "0.8", "--cscale", "0.8"]


def record(root, crossing, bench, status=0):
    (root / crossing).mkdir(parents=True, exist_ok=True)
    (root / crossing / f"{bench}.json").write_text(json.dumps(
        {"crossing": crossing, "bench": bench, "command": "x", "commit": "abc", "status": status, "cpu_s": 10.0}))


def test_table_reads_printed_figures_and_fails_a_missed_row(tmp_path):
    log = tmp_path / "ss_cold" / "ripple" / "spec" / "ripple" / "ss_temp_-10.0" / "command.log"
    log.parent.mkdir(parents=True)
    log.write_text("dj_pp_ps = 40.5\ncpu_total_s = 90\n")
    record(tmp_path, "ss_cold", "ripple")
    text, ok = crossings.table(tmp_path)
    assert "| ripple | ripple_jitter_typical (tt row) | at most 35 ps | 40.5 (missed) |" in text
    assert not ok


def test_table_names_the_failure_of_a_run(tmp_path):
    record(tmp_path, "ff_rc_high", "model", status=1)
    (tmp_path / "ff_rc_high" / "model.log").write_text("fitting\nmodel: code (5,0,7) has 1 whole cycles of 2\n")
    text, ok = crossings.table(tmp_path)
    assert "| ff_rc_high | model | 10 | model: code (5,0,7) has 1 whole cycles of 2 | abc | `x` |" in text
    assert not ok
