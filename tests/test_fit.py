"""Known-answer tests for atarin.fit."""

import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

# Repository root, so that a plain pytest run finds the package
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from atarin import fit  # noqa: E402

CASES = Path(__file__).parent / "cases"


def known_case():
    case = json.loads((CASES / "fit_known.json").read_text())
    params = dict(case["parameters"])
    params["i_head"] = params["vnom"] * (params["g_switch"] + params["g_leak"])
    return case, params


def point(params, code, vdd, temp):
    f_hz, v_ring, i_ring = fit.model_frequency(params, *code, vdd, temp)
    return {"coarse": code[0], "fine": code[1], "therm": code[2], "vdd": vdd, "temp": temp,
            "f_hz": f_hz, "i_ring": i_ring, "v_ring": v_ring}


def reference_points(case, params):
    reference = case["reference"]
    return [point(params, code, reference["vdd"], reference["temp"]) for code in case["codes"]]


def assert_close(result, expected, keys, rel):
    for key in keys:
        assert result[key] == pytest.approx(expected[key], rel=rel, abs=1e-18), key


# forward model

def test_reference_frequency_is_the_sum_of_increments():
    case, params = known_case()
    for code in case["codes"][:20]:
        coarse, fine, therm = code
        period = (params["period0"]
                  + sum(params[f"dtc{i}"] for i in range(4) if coarse >> i & 1)
                  + sum(params[f"dtf{i}"] for i in range(5) if fine >> i & 1)
                  + sum(params[f"dtt{k}"] for k in range(therm)))
        f_hz, v_ring, _ = fit.model_frequency(params, coarse, fine, therm, 0.7, 25.0)
        assert v_ring == pytest.approx(params["vnom"], abs=1e-9)
        assert f_hz == pytest.approx(1 / period, rel=1e-9)


# known answers

def test_increments_come_back_at_one_condition():
    case, params = known_case()
    result = fit.fit_oscillator(reference_points(case, params))
    increments = ["period0"] + [f"dtc{i}" for i in range(4)] + [f"dtf{i}" for i in range(5)] \
        + [f"dtt{k}" for k in range(15)]
    assert_close(result, params, increments, rel=1e-7)
    assert_close(result, params, ["vnom", "g_switch", "headroom", "i_head"], rel=1e-9)
    assert result["tempco"] == 0
    assert result["supplyco"] == 0
    assert result["tnom"] == 25.0
    assert result["vlogic"] == 0.7


def test_coefficients_come_back_from_other_conditions():
    case, params = known_case()
    points = reference_points(case, params)
    for vdd, temp in case["conditions"]:
        points += [point(params, code, vdd, temp) for code in case["condition_codes"]]
    result = fit.fit_oscillator(points)
    assert_close(result, params, fit.PARAMETER_ORDER, rel=1e-6)


def test_frequency_alone_gives_increments_and_default_header():
    case, params = known_case()
    points = reference_points(case, params)
    for entry in points:
        del entry["i_ring"], entry["v_ring"]
    result = fit.fit_oscillator(points)
    assert_close(result, params, ["period0", "dtc3", "dtf0", "dtt7"], rel=1e-7)
    assert result["vnom"] == fit.DEFAULTS["vnom"]
    assert result["g_head"] == fit.DEFAULTS["g_head"]


def test_uniform_therm_step_when_cells_cannot_be_told_apart():
    case, params = known_case()
    for k in range(15):
        params[f"dtt{k}"] = -0.2e-12
    codes = [code for code in case["codes"] if code[2] in (0, 15)]
    reference = case["reference"]
    points = [point(params, code, reference["vdd"], reference["temp"]) for code in codes]
    result = fit.fit_oscillator(points)
    for k in range(15):
        assert result[f"dtt{k}"] == pytest.approx(-0.2e-12, rel=1e-6)


def test_noisy_points_stay_close():
    case, params = known_case()
    points = reference_points(case, params)
    for index, entry in enumerate(points):
        entry["f_hz"] *= 1 + 1e-5 * math.sin(7.3 * index)
    result = fit.fit_oscillator(points)
    assert result["dtc3"] == pytest.approx(params["dtc3"], rel=1e-3)
    assert result["period0"] == pytest.approx(params["period0"], rel=1e-3)


def test_instance_params_round_trip():
    case, params = known_case()
    result = fit.fit_oscillator(reference_points(case, params))
    text = fit.instance_params(result)
    assert all(line.startswith("+ ") for line in text.splitlines()[1:])
    pairs = dict(word.split("=") for word in text.replace("\n+", " ").split())
    assert list(pairs) == fit.PARAMETER_ORDER
    for key, value in pairs.items():
        assert float(value) == pytest.approx(result[key], rel=1e-8)
    assert "\n" not in fit.instance_params(result, width=None)


# errors

@pytest.mark.parametrize("entry", json.loads((CASES / "fit_garbled.json").read_text()),
                         ids=lambda entry: entry["name"])
def test_garbled_points_raise(entry):
    with pytest.raises(fit.FitError, match=entry["match"]):
        fit.fit_oscillator(entry["points"])


def test_bit_that_never_switches_is_named():
    case, params = known_case()
    codes = [code for code in case["codes"] if code[0] < 8]
    points = [point(params, code, 0.7, 25.0) for code in codes]
    with pytest.raises(fit.FitError, match="coarse bit 3 never switch"):
        fit.fit_oscillator(points)


def test_too_few_codes_raise():
    case, params = known_case()
    codes = [(1, 1, 0), (2, 2, 15), (4, 4, 0), (8, 8, 15), (0, 16, 0), (15, 31, 3)]
    points = [point(params, code, 0.7, 25.0) for code in codes]
    with pytest.raises(fit.FitError, match="do not separate the bits"):
        fit.fit_oscillator(points)


def test_instance_params_rejects_foreign_keys():
    with pytest.raises(fit.FitError, match="not atarin_model parameters"):
        fit.instance_params({"period0": 1e-10, "wire": 2})
    with pytest.raises(fit.FitError, match="not a finite number"):
        fit.instance_params({"period0": float("nan")})


def test_weight_pins_the_lock_point():
    """A heavy point is met almost exactly where an unweighted fit compromises."""
    rows = []
    for coarse in (0, 1, 2, 4, 8):
        for fine in (0, 1, 2, 4, 8, 16):
            period = 140e-12 + 30e-12 * coarse + 1.2e-12 * fine + 0.02e-12 * coarse * fine
            rows.append({"coarse": coarse, "fine": fine, "therm": 7 + (coarse + fine) % 2, "vdd": 0.7,
                         "temp": 25.0, "f_hz": 1 / period})
    target = dict(rows[20])
    plain = fit.fit_oscillator(rows)
    target["weight"] = 1e4
    weighted = fit.fit_oscillator(rows[:20] + [target] + rows[21:])
    def error(params):
        f, _, _ = fit.model_frequency(params, target["coarse"], target["fine"], target["therm"], 0.7, 25.0)
        return abs(f / target["f_hz"] - 1)
    assert error(weighted) < 1e-5 < error(plain)


def test_weight_must_be_positive():
    with pytest.raises(fit.FitError, match="weight must be positive"):
        fit.fit_oscillator([{"coarse": 0, "fine": 0, "therm": 0, "vdd": 0.7, "temp": 25,
                             "f_hz": 4e9, "weight": 0}])


# supply steps, settling and dither delays

def supply_case(tau=0.25e-9):
    case, params = known_case()
    params["c_dec"] = 3e-12
    code = tuple(case["codes"][0])
    reference = case["reference"]
    steps = [point(params, code, reference["vdd"] * scale, reference["temp"]) for scale in (1.0, 1.01, 0.99)]
    g_load = params["g_switch"] * (1 + params["vnom"] * params["supplyco"]) + params["g_leak"]
    return case, params, steps, params["c_dec"] / (params["g_head"] + g_load)


def test_supply_steps_give_header_decoupling_and_coefficient():
    case, params, steps, tau = supply_case()
    points = reference_points(case, params)
    result = fit.fit_oscillator(points, supply={"points": steps, "tau_s": tau})
    assert result["supplyco"] == pytest.approx(params["supplyco"], rel=2e-2)
    assert result["g_head"] == pytest.approx(params["g_head"], rel=3e-2)
    assert result["c_dec"] == pytest.approx(params["c_dec"], rel=3e-2)
    assert result["vnom"] == pytest.approx(params["vnom"], rel=1e-9)


def test_falling_frequency_with_supply_goes_to_the_direct_term():
    """A ring that slows as VDD rises keeps one ring-supply operating point in the fit."""
    case, params, _, tau = supply_case()
    params["supplyco"], params["vddco"], params["vdd0"] = 0.0, -0.05, case["reference"]["vdd"]
    params["g_head"] = 2e-5
    code = tuple(case["codes"][0])
    reference = case["reference"]
    steps = [point(params, code, reference["vdd"] * scale, reference["temp"]) for scale in (1.0, 1.01, 0.99)]
    result = fit.fit_oscillator(reference_points(case, params), supply={"points": steps, "tau_s": tau})
    assert result["supplyco"] == 0
    assert result["vddco"] == pytest.approx(-0.05, rel=2e-2)
    for step in steps:
        f_hz, v_ring, _ = fit.model_frequency(result, *code, step["vdd"], reference["temp"])
        assert f_hz == pytest.approx(step["f_hz"], rel=1e-5)
        assert v_ring == pytest.approx(step["v_ring"], abs=1e-3)


def test_supply_steps_leave_temperature_to_the_other_points():
    case, params, steps, tau = supply_case()
    points = reference_points(case, params)
    warm = case["reference"]["temp"] + 20
    points += [point(params, code, case["reference"]["vdd"], warm) for code in case["condition_codes"]]
    result = fit.fit_oscillator(points, supply={"points": steps, "tau_s": tau})
    assert result["tempco"] == pytest.approx(params["tempco"], rel=2e-2)


def test_supply_steps_refuse_other_supplies_among_the_points():
    case, params, steps, tau = supply_case()
    points = reference_points(case, params) + [steps[1]]
    with pytest.raises(fit.FitError, match="at the reference supply"):
        fit.fit_oscillator(points, supply={"points": steps, "tau_s": tau})


def test_supply_steps_need_one_code_and_a_time_constant():
    case, params, steps, tau = supply_case()
    points = reference_points(case, params)
    mixed = steps[:2] + [point(params, tuple(case["codes"][1]), 0.7, 25.0)]
    with pytest.raises(fit.FitError, match="share one code"):
        fit.fit_oscillator(points, supply={"points": mixed, "tau_s": tau})
    with pytest.raises(fit.FitError, match="positive number"):
        fit.fit_oscillator(points, supply={"points": steps, "tau_s": 0.0})
    with pytest.raises(fit.FitError, match="points and tau_s"):
        fit.fit_oscillator(points, supply={"points": steps})


def test_settling_time_comes_back_through_ring_ripple():
    period, tau, step = 250e-12, 0.22e-9, 1e-9
    time = np.arange(0, 4e-9, 1e-12)
    edges = np.arange(0, 4e-9, period) + 37e-12
    ripple = 3e-3 * np.sin(2 * np.pi * time / period)
    settle = np.where(time < step, 0.0, 2e-3 * (1 - np.exp(-(time - step) / tau)))
    result = fit.settling_time(time, 0.4 + ripple + settle, edges, step, 4e-9)
    assert result == pytest.approx(tau, rel=0.1)


def test_settling_time_needs_cycles():
    time = np.arange(0, 1e-9, 1e-12)
    with pytest.raises(fit.FitError, match="ring edges"):
        fit.settling_time(time, np.zeros_like(time), [0.1e-9, 0.4e-9], 0.0, 1e-9)


def test_dither_params_give_each_bit_its_increment():
    weights = [2.6e-12, 5.3e-12, 10.8e-12, 21.9e-12, 44.4e-12, 89.0e-12]
    codes = (31, 0, 1, 2, 4, 8, 16, 32, 62)
    delays = {code: 70e-12 + sum(w for bit, w in enumerate(weights) if code >> bit & 1) for code in codes}
    params = fit.dither_params(delays)
    assert list(params) == ["dither_base"] + [f"dither_bit{bit}" for bit in range(6)]
    assert params["dither_base"] == pytest.approx(70e-12)
    assert params["dither_bit5"] == pytest.approx(89.0e-12)
    assert params["dither_bit0"] == pytest.approx(2.6e-12)
    assert fit.dither_step_s(params) == pytest.approx(sum(weights) / 63)
    assert fit.instance_params(params, width=None).startswith("dither_base=7e-11")


def test_dither_params_refuse_bad_delays():
    with pytest.raises(fit.FitError, match="do not separate"):
        fit.dither_params({0: 1e-11, 1: 2e-11, 3: 3e-11})
    with pytest.raises(fit.FitError, match="finite and positive"):
        fit.dither_params({code: 1e-11 for code in (0, 1, 2, 4, 8, 16)} | {32: float("nan")})
    with pytest.raises(fit.FitError, match="6-bit code"):
        fit.dither_params({64: 1e-11})
    with pytest.raises(fit.FitError, match="mapping"):
        fit.dither_params([1e-11] * 8)

# Edge buffer delay

def pole_response(time, tau, rise, start, vdd):
    """Exact single-pole response to a ramp from 0 to vdd over rise, starting at start."""
    t = np.clip(time - start, 0, None)
    ramp = vdd / rise * (t - tau * (1 - np.exp(-t / tau)))
    late = np.clip(t - rise, 0, None)
    return ramp - vdd / rise * (late - tau * (1 - np.exp(-late / tau)))


def ramp_pair(tau, rise, vdd=0.7, edges=(1e-9, 3e-9)):
    time = np.linspace(0, 4e-9, 40001)
    v_in = np.zeros_like(time)
    v_out = np.zeros_like(time)
    for edge in edges:
        v_in += np.clip((time - edge) / rise, 0, 1) * vdd - np.clip((time - edge - 1e-9) / rise, 0, 1) * vdd
        v_out += pole_response(time, tau, rise, edge, vdd) - pole_response(time, tau, rise, edge + 1e-9, vdd)
    return time, v_in, v_out


def test_edge_delay_of_a_fast_edge_is_the_step_delay():
    time, v_in, v_out = ramp_pair(tau=20e-12, rise=0.2e-12)
    assert fit.edge_delay(time, v_in, v_out, 0.35) == pytest.approx(math.log(2) * 20e-12, rel=0.01)


def test_edge_delay_of_a_slow_edge_solves_the_pole():
    # A ramp much slower than the pole is delayed by the time constant, not by ln 2 of it
    time, v_in, v_out = ramp_pair(tau=15e-12, rise=200e-12)
    assert fit.edge_delay(time, v_in, v_out, 0.35) == pytest.approx(math.log(2) * 15e-12, rel=0.01)
    time, v_in, v_out = ramp_pair(tau=30e-12, rise=200e-12)
    assert fit.edge_delay(time, v_in, v_out, 0.35) == pytest.approx(math.log(2) * 30e-12, rel=0.01)


def test_edge_delay_refuses_missing_or_garbled_records():
    time, v_in, v_out = ramp_pair(tau=20e-12, rise=10e-12)
    with pytest.raises(fit.FitError):
        fit.edge_delay(time, v_in, np.zeros_like(v_out), 0.35)
    with pytest.raises(fit.FitError):
        fit.edge_delay(time, v_in, v_out[:-1], 0.35)
    bad = v_in.copy()
    bad[100] = np.nan
    with pytest.raises(fit.FitError):
        fit.edge_delay(time, bad, v_out, 0.35)
    # an output that leads its input has no pole
    with pytest.raises(fit.FitError):
        fit.edge_delay(time, v_out, v_in, 0.35)


def test_single_pole_follows_a_ramp_by_its_time_constant():
    time = np.linspace(0, 400e-12, 4001)
    ramp = np.clip(time / 300e-12, 0, 1)
    response = fit.single_pole(time, ramp, 10e-12)
    expected = pole_response(time, 10e-12, 300e-12, 0.0, 1.0)
    assert np.max(np.abs(response - expected)) < 1e-6
    # well into the ramp the output trails it by tau
    assert ramp[2000] - response[2000] == pytest.approx(10e-12 / 300e-12, rel=1e-3)


# supply transfer

def test_supply_transfer_at_low_tones_is_the_static_pushing():
    _, params = known_case()
    code = (3, 12, 7)
    step = 1e-4
    static = (fit.model_frequency(params, *code, 0.7 + step, 25.0)[0]
              - fit.model_frequency(params, *code, 0.7 - step, 25.0)[0]) / (2 * step)
    transfer = fit.supply_transfer(params, *code, 0.7, 25.0, 1e3)
    assert transfer.real == pytest.approx(static, rel=1e-3)
    assert abs(transfer.imag) < 1e-3 * abs(static)


def test_supply_transfer_falls_past_the_ring_supply_pole():
    _, params = known_case()
    code = (3, 12, 7)
    static = fit.supply_transfer(params, *code, 0.7, 25.0, 1e3)
    # the pole from the header's and the load's conductance on c_dec, taken from the static follow
    vring, _ = fit.ring_supply(params, 0.7, 25.0)
    speed = 1 + params["tempco"] * (25.0 - params["tnom"]) + params["supplyco"] * (vring - params["vnom"])
    g_total = params["g_head"] + params["g_switch"] * (speed + vring * params["supplyco"]) + params["g_leak"]
    corner_hz = g_total / (2 * math.pi * params["c_dec"])
    for ratio in (0.3, 1.0, 3.0):
        expected = static / (1 + 1j * ratio)
        assert fit.supply_transfer(params, *code, 0.7, 25.0, ratio * corner_hz) == \
            pytest.approx(expected, rel=2e-3)


def test_supply_transfer_of_a_ring_slowed_by_vdd_is_negative():
    _, params = known_case()
    params.update(supplyco=0.0, vddco=-0.05)
    transfer = fit.supply_transfer(params, 3, 12, 7, 0.7, 25.0, 20e6)
    f_hz = fit.model_frequency(params, 3, 12, 7, 0.7, 25.0)[0]
    assert transfer == pytest.approx(-0.05 * f_hz, rel=1e-6)
