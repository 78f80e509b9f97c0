import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import synth_timing  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def test_known_report_gives_the_worst_paths():
    paths = synth_timing.parse_report((CASES / "sta_report_known.txt").read_text())
    setup = paths["setup"]
    assert setup["slack_ns"] == pytest.approx(-1.213)
    assert setup["arrival_ns"] == pytest.approx(5.201)
    assert setup["start"] == "detector.tdc_sample[3]$_DFF_NP0_"
    assert setup["end"] == "sequencer.bit_index[0]$_DFFE_PP0P_"
    assert paths["hold"]["slack_ns"] == pytest.approx(0.063)
    assert paths["hold"]["end"] == "dither_source.lfsr[10]$_DFF_PP1_"
    assert paths["recovery"]["slack_ns"] == pytest.approx(-1.424)
    assert paths["removal"]["slack_ns"] == pytest.approx(1.892)


def test_missing_hold_section_fails():
    with pytest.raises(synth_timing.TimingError, match="no hold section"):
        synth_timing.parse_report((CASES / "sta_report_no_hold.txt").read_text())


def test_garbled_slack_fails():
    with pytest.raises(synth_timing.TimingError, match="slack .* is not a number"):
        synth_timing.parse_report((CASES / "sta_report_garbled.txt").read_text())


def test_report_cut_before_its_end_fails():
    text = (CASES / "sta_report_known.txt").read_text()
    with pytest.raises(synth_timing.TimingError, match="end marker"):
        synth_timing.parse_report(text[:text.index("== end")])


def test_section_without_a_path_fails():
    text = "== setup\nNo paths found.\n== hold\n== recovery\n== removal\n== end\n"
    with pytest.raises(synth_timing.TimingError, match="section setup"):
        synth_timing.parse_report(text)


def test_slack_sign_must_match_its_verdict():
    text = (CASES / "sta_report_known.txt").read_text().replace("-1.213   slack (VIOLATED)", "-1.213   slack (MET)")
    with pytest.raises(synth_timing.TimingError, match="disagrees"):
        synth_timing.parse_report(text)
