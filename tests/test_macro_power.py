"""Known-answer tests for the power by block of the analog macro."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import macro_power as bench  # noqa: E402
from atarin.macro import SimulationError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def test_waves_are_read_by_their_names():
    waves = bench.read_waves(CASES / "power_waves.txt")
    assert set(waves) == {"time", "vring", "a1", "vdd#branch", "xbias:vdd#branch", "xring:vring#branch",
                          "xsa0:vdd#branch"}
    assert waves["a1"][2] == pytest.approx(0.2)
    assert waves["xring:vring#branch"][1] == pytest.approx(5e-4)


@pytest.mark.parametrize("name", ["power_waves_two_scales.txt", "power_waves_garbled.txt", "no_such_file.txt"])
def test_garbled_or_missing_waves_fail(name):
    with pytest.raises((SimulationError, OSError)):
        bench.read_waves(CASES / name)


def constant_waves(currents, vring=0.4, total=None):
    time = np.linspace(0.0, 4e-9, 41)
    waves = {"time": time, "vring": np.full(time.size, vring)}
    for vector, amps in currents.items():
        waves[vector] = np.full(time.size, amps)
    waves["vdd#branch"] = np.full(time.size, -(sum(amps for vector, amps in currents.items()
                                                    if not vector.endswith(":vring#branch")) if total is None else total))
    return waves


PROBED = [("xbias", "bias", "vdd", "xbias:vdd#branch"), ("xheader", "header", "vdd", "xheader:vdd#branch"),
          ("xring", "ring", "vring", "xring:vring#branch"), ("xsa0", "strongarm", "vdd", "xsa0:vdd#branch"),
          ("xsa1", "strongarm", "vdd", "xsa1:vdd#branch")]


def test_block_power_moves_the_ring_share_out_of_the_header():
    waves = constant_waves({"xbias:vdd#branch": 0.2e-3, "xheader:vdd#branch": 1.0e-3, "xring:vring#branch": 0.9e-3,
                            "xsa0:vdd#branch": 10e-6, "xsa1:vdd#branch": 30e-6})
    blocks, total = bench.block_power(waves, PROBED, 0.7, 0.5e-9, 3.5e-9)
    assert blocks["ring, banks and thermometer"] == pytest.approx(0.4 * 0.9e-3)
    assert blocks["bias and header"] == pytest.approx(0.7 * 1.2e-3 - 0.4 * 0.9e-3)
    assert blocks["TDC flops"] == pytest.approx(0.7 * 40e-6)
    assert total == pytest.approx(0.7 * 1.24e-3)
    assert sum(blocks.values()) == pytest.approx(total)


def test_block_power_without_a_probe_fails():
    waves = constant_waves({"xbias:vdd#branch": 0.2e-3})
    with pytest.raises(SimulationError):
        bench.block_power(waves, PROBED, 0.7, 0.5e-9, 3.5e-9)


def test_the_sum_must_match_the_total():
    assert bench.check_sum({"sum_w": 1.0005e-3, "total_w": 1e-3}) == pytest.approx(5e-4)
    with pytest.raises(SimulationError):
        bench.check_sum({"sum_w": 1.01e-3, "total_w": 1e-3})
    with pytest.raises(SimulationError):
        bench.check_sum({"sum_w": 0.99e-3, "total_w": 1e-3})
    with pytest.raises(SimulationError):
        bench.check_sum({"sum_w": 0.0, "total_w": 0.0})


def test_nearest_fine_code_in_period():
    # period 250 ps at fine 0 and 1 ps more a code
    measured = {fine: 1 / (250e-12 + fine * 1e-12) for fine in (0, 10, 20, 31)}
    fine, step_hz = bench.nearest_fine(measured, 1 / 262.4e-12)
    assert fine == 12
    assert step_hz == pytest.approx(1e-12 / 262.4e-12 ** 2, rel=1e-6)
    assert bench.nearest_fine(measured, 4.1e9) == ("faster", None)
    assert bench.nearest_fine(measured, 3.5e9) == ("slower", None)
    with pytest.raises(SimulationError):
        bench.nearest_fine({0: 4e9, 10: 4.1e9}, 4.05e9)
    with pytest.raises(SimulationError):
        bench.nearest_fine({0: 4e9}, 4e9)


def test_every_supply_pin_of_the_macro_is_probed_once():
    _, instances = bench.lifted_instances()
    probed = bench.probes(instances)
    names = [name for name, _, port, _ in probed if port == "vdd"]
    assert len(names) == len(set(names))
    assert {"xbias", "xheader", "xring", "xrefbuf", "xdither", "xcount", "xretime", "xoutbuf"} <= set(names)
    assert [name for name in names if name.startswith("xsa")] == [f"xsa{k}" for k in range(8)]
    assert len([name for name in names if name.startswith("xtherm")]) == 15
    assert ("xring", "ring", "vring", "xring:vring#branch") in probed
    assert {bench.BLOCKS[cell] for _, cell, _, _ in probed} == set(bench.BLOCKS.values())
