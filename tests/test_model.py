import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import model  # noqa: E402


def test_dco_edges_at_whole_cycles():
    time = np.linspace(0, 10e-9, 4001)
    phase = {"time": time, "phase": 1000.25 + 4e9 * time}
    edges = model.dco_edges(phase, 0, 10e-9)
    assert len(edges) == 40
    assert edges[0] == pytest.approx(0.1875e-9, abs=1e-15)


def test_dco_edges_flatten_solver_noise_and_repeated_points():
    time = np.linspace(0, 10e-9, 4001)
    cycles = 1000.25 + 4e9 * time
    cycles[2000] -= 0.0006
    time = np.insert(time, 1000, time[1000])
    cycles = np.insert(cycles, 1000, cycles[1000])
    edges = model.dco_edges({"time": time, "phase": cycles}, 0, 10e-9)
    assert np.diff(edges) == pytest.approx(np.full(39, 0.25e-9), abs=1e-14)


def test_dco_edges_stop_on_a_phase_that_runs_back():
    time = np.linspace(0, 10e-9, 4001)
    cycles = 1000.25 + 4e9 * time
    cycles[2000:] -= 0.5
    with pytest.raises(model.SimulationError, match="does not advance"):
        model.dco_edges({"time": time, "phase": cycles}, 0, 10e-9)
    with pytest.raises(model.SimulationError, match="does not advance"):
        model.dco_edges({"time": time, "phase": np.full_like(time, 3.0)}, 0, 10e-9)
