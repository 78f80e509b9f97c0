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


