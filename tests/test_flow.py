import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import flow  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def test_known_report_gives_slack_area_and_antennas():
    result = flow.parse_timing((CASES / "flow_report_known.txt").read_text(), antennas=True)
    assert result["setup"]["slack_ns"] == pytest.approx(0.029)
    assert result["setup"]["end"] == "sequencer.integral_kept[8]$_DFF_PP0_"
    assert result["hold"]["slack_ns"] == pytest.approx(0.064)
    assert result["recovery"]["slack_ns"] == pytest.approx(1.855)
    assert result["removal"]["slack_ns"] == pytest.approx(0.095)
    assert result["antenna_nets"] == 3
    area = result["area"]
    assert area["cells"] == 12631
    assert area["cell_area_um2"] == pytest.approx(1475.554)
    assert area["die_area_um2"] == pytest.approx(3396.792)
    assert area["die_width_um"] == pytest.approx(58.282)


def test_missing_area_section_fails():
    with pytest.raises(flow.TimingError, match="no area section"):
        flow.parse_timing((CASES / "flow_report_no_area.txt").read_text(), antennas=True)


def test_missing_antenna_section_fails_only_where_asked():
    text = (CASES / "flow_report_known.txt").read_text()
    text = text[:text.index("== antennas")] + "== end\n"
    assert flow.parse_timing(text)["setup"]["slack_ns"] == pytest.approx(0.029)
    with pytest.raises(flow.TimingError, match="no antennas section"):
        flow.parse_timing(text, antennas=True)


def test_unparsed_antenna_count_fails():
    text = (CASES / "flow_report_known.txt").read_text().replace("antenna_nets 3", "antenna_nets three")
    with pytest.raises(flow.TimingError, match="antenna_nets"):
        flow.parse_timing(text, antennas=True)


def test_area_that_does_not_nest_fails():
    text = (CASES / "flow_report_known.txt").read_text().replace("core_area_um2 2927.664", "core_area_um2 9927.664")
    with pytest.raises(flow.TimingError, match="nest"):
        flow.parse_timing(text, antennas=True)


def test_known_drc_report_counts_its_violations():
    report = (CASES / "flow_drc_known.rpt").read_text()
    log = (CASES / "flow_route_known.log").read_text()
    assert flow.parse_drc(report, log) == 2


def test_clean_route_has_no_violations():
    assert flow.parse_drc("", "[INFO DRT-0199]   Number of violations = 0.\n") == 0


def test_drc_report_against_its_log_fails():
    report = (CASES / "flow_drc_known.rpt").read_text()
    with pytest.raises(flow.TimingError, match="agree|lists"):
        flow.parse_drc(report, "[INFO DRT-0199]   Number of violations = 0.\n")


def test_route_log_without_a_count_fails():
    with pytest.raises(flow.TimingError, match="no violation count"):
        flow.parse_drc("", "[INFO DRT-0194] Start detail routing.\n")


class FakePower:
    """Stand-in for the gate-level replay, with its interface."""

    class PowerError(Exception):
        pass

    def __init__(self, figures=None, failure=None):
        self.figures = figures
        self.failure = failure
        self.calls = []

    def tt_libraries(self):
        return ["tt.lib"]

    def replay_power(self, folder, netlist, liberty_files, spef=None, odb=None):
        self.calls.append((folder, netlist, liberty_files, spef))
        if self.failure:
            raise self.PowerError(self.failure)
        return self.figures


def routed_results(folder):
    for name in ("6_final.v", "6_final.spef"):
        (folder / name).write_text("")
    return folder


def test_power_figures_come_from_the_replay(tmp_path, monkeypatch):
    fake = FakePower({"power_mw": 0.84, "fcw16_power_mw": 0.83, "cpu_s": 140.0})
    monkeypatch.setattr(flow, "logic_power", fake)
    figures = flow.power(routed_results(tmp_path), tmp_path)
    assert figures == {"power_mw": 0.84, "power_fcw16_power_mw": 0.83}
    assert fake.calls[0][1] == tmp_path / "6_final.v"
    assert fake.calls[0][3] == tmp_path / "6_final.spef"


def test_power_replay_failure_fails_the_bench(tmp_path, monkeypatch):
    monkeypatch.setattr(flow, "logic_power", FakePower(failure="FCW 16: no power section"))
    with pytest.raises(flow.TimingError, match="power: FCW 16"):
        flow.power(routed_results(tmp_path), tmp_path)


def test_antenna_count_against_the_checker_log_fails():
    text = (CASES / "flow_report_known.txt").read_text().replace("Found 3 net violations", "Found 5 net violations")
    with pytest.raises(flow.TimingError, match="checker"):
        flow.parse_timing(text, antennas=True)
