import math
import struct
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from atarin import budget, isf  # noqa: E402

CASES = Path(__file__).parent / "cases"
FREF = 250e6


# Impulse sensitivity

def ring_waves(frequency, duration, kicks, advances, step=0.5e-12):
    """Eight sinusoidal ring nodes, 0 to 0.4 V, whose phase jumps by advances (cycles) at kicks."""
    time = np.arange(0, duration, step)
    phase = frequency * time
    for kick, advance in zip(kicks, advances):
        phase = phase + advance * (time >= kick)
    nodes = ["a1", "a2", "a3", "a4", "b1", "b2", "b3", "b4"]
    waves = {node: 0.2 + 0.2 * np.sin(2 * np.pi * (phase - index / 8)) for index, node in enumerate(nodes)}
    return time, waves


def known_sensitivity(phase):
    return 1e13 * (0.6 + np.cos(2 * np.pi * phase) + 0.3 * np.sin(4 * np.pi * phase))


def kicked_ring(offset_rad=0.0, count=24):
    frequency = 4e9
    period = 1 / frequency
    kicks = isf.kick_times(1e-9, period, count, 2)
    charges = [1.4e-15 * (1 if k % 2 == 0 else -1) for k in range(count)]
    advances, total = [], 0.0
    for kick, charge in zip(kicks, charges):
        # a2 rises where its phase less 1/8 is whole
        phase = (frequency * kick + total - 1 / 8) % 1.0
        advance = (known_sensitivity(phase) * charge + offset_rad) / (2 * np.pi)
        advances.append(advance)
        total += advance
    time, waves = ring_waves(frequency, kicks[-1] + 4 * period, kicks, advances)
    return time, waves, kicks, charges, period


def test_isf_recovers_a_known_sensitivity_and_the_solver_offset():
    time, waves, kicks, charges, period = kicked_ring(offset_rad=2e-3)
    result = isf.sensitivity(time, waves, kicks, charges, "a2", 0.5e-9, period, 3)
    phases = np.linspace(0, 1, 64, endpoint=False)
    fitted = isf.fourier_value(result["coefficients"], phases)
    assert np.max(np.abs(fitted - known_sensitivity(phases))) < 0.02e13
    assert result["offset_rad"] == pytest.approx(2e-3, rel=0.02)
    assert result["period_s"] == pytest.approx(period, rel=1e-6)
    assert result["coefficients"][0] == pytest.approx(0.6e13, rel=0.02)


def test_isf_sign_follows_the_charge():
    time, waves, kicks, charges, period = kicked_ring()
    flipped = isf.sensitivity(time, waves, kicks, [-charge for charge in charges], "a2", 0.5e-9, period, 3)
    assert flipped["coefficients"][0] == pytest.approx(-0.6e13, rel=0.02)


def test_isf_phase_is_taken_from_the_named_node():
    time, waves, kicks, charges, period = kicked_ring()
    # a3 rises an eighth of a cycle after a2, so its phases lag by 1/8
    shifted = isf.sensitivity(time, waves, kicks, charges, "a3", 0.5e-9, period, 3)
    phases = np.linspace(0, 1, 64, endpoint=False)
    fitted = isf.fourier_value(shifted["coefficients"], phases)
    assert np.max(np.abs(fitted - known_sensitivity(phases + 1 / 8))) < 0.02e13


def test_isf_refuses_kicks_of_one_sign_and_a_flat_node():
    time, waves, kicks, charges, period = kicked_ring()
    with pytest.raises(isf.IsfError, match="both signs"):
        isf.sensitivity(time, waves, kicks, np.abs(charges), "a2", 0.5e-9, period, 3)
    waves["a4"] = np.full_like(time, 0.2)
    with pytest.raises(isf.IsfError, match="does not swing"):
        isf.sensitivity(time, waves, kicks, charges, "a2", 0.5e-9, period, 3)


def test_kicks_visit_every_phase_step_once():
    times = isf.kick_times(0.0, 1.0, 24, 2)
    fractions = np.round(np.mod(times, 1.0) * 24).astype(int) % 24
    assert sorted(fractions) == list(range(24))


def test_subckt_ports_and_a_port_the_decks_do_not_drive():
    text = ".subckt header vdd vss pbias vring w=1\n+ extra\n.ends\n"
    assert isf.subckt_ports(text, "header") == ["vdd", "vss", "pbias", "vring", "extra"]
    with pytest.raises(isf.IsfError, match="extra"):
        isf.instance_line("x", "header", ["vdd", "extra"], {}, {"vdd"})
    with pytest.raises(isf.IsfError, match="no .subckt"):
        isf.subckt_ports(text, "ring")


# Loop gains and shaping

def test_loop_gains_follow_the_logic():
    gains = budget.loop_gains(3.125e6, (12353, 19870))
    assert gains["k_register"] == 48
    assert gains["alpha"] == pytest.approx(257 / 256)
    assert gains["rho"] == pytest.approx(414 / 16384)
    assert gains["kd"] == pytest.approx(0.1)


def test_numerators_are_read_from_the_source():
    assert budget.read_numerators(CASES / "sequencer_numerators.sv") == (11111, 22222)
    alpha, rho = budget.read_numerators()
    assert alpha > 0 and rho > 0


def test_garbled_or_missing_sequencer_fails():
    with pytest.raises(budget.BudgetError, match="definitions of ALPHA_NUMERATOR"):
        budget.read_numerators(CASES / "sequencer_garbled.sv")
    with pytest.raises(budget.BudgetError, match="missing"):
        budget.read_numerators(CASES / "no_such_sequencer.sv")


def test_flat_and_inverse_square_integrals():
    f = budget.grid()
    assert budget.rms_seconds(f, np.full_like(f, 1e-30)) == pytest.approx(math.sqrt(1e-30 * (1e8 - 1e4)), rel=1e-4)
    assert budget.rms_seconds(f, 1e-20 / f ** 2) == pytest.approx(math.sqrt(1e-20 * (1e-4 - 1e-8)), rel=1e-4)


def deadbeat():
    """Proportional loop whose gain is exactly one a cycle, with one cycle around it: the
    tracking transfer is a pure delay and the error transfer 1 - 1/z."""
    return {"alpha": 1.0, "rho": 0.0, "kd": 1.0}


def test_deadbeat_loop_passes_detector_noise_and_differences_the_ring():
    fref = 1e12
    f = budget.grid()
    _, error, tracking = budget.loop_transfer(f, deadbeat(), fref, latency=1)
    assert np.abs(tracking) == pytest.approx(np.ones_like(f), rel=1e-9)
    sigma = 10e-12
    flat = np.full_like(f, budget.white_sampled(sigma, fref))
    ring = 1e-20 / f ** 2
    shaped = budget.shaped(f, deadbeat(), {"tdc": (flat, "detector"), "ring": (ring, "dco")}, fref)
    # white at the reference rate over the band: sigma^2 * 2 * band / fref
    assert budget.rms_seconds(f, shaped["tdc"]) == pytest.approx(sigma * math.sqrt(2 * (1e8 - 1e4) / fref), rel=1e-4)
    # 1/f^2 times |1 - 1/z|^2, which is (2 pi f / fref)^2 far below fref
    expected = math.sqrt(1e-20 * (2 * math.pi / fref) ** 2 * (1e8 - 1e4))
    assert budget.rms_seconds(f, shaped["ring"]) == pytest.approx(expected, rel=1e-3)
    with pytest.raises(budget.BudgetError, match="unknown place"):
        budget.shaped(f, deadbeat(), {"tdc": (flat, "reference")}, fref)


def test_normalized_loop_bandwidth_near_the_design():
    bandwidth = budget.bandwidth_hz(budget.loop_gains(3.1e6, (12353, 19870)))
    assert 4e6 < bandwidth < 8e6


def test_sequencer_gains_give_five_megahertz_at_three_cycles():
    assert budget.LATENCY_CYCLES == 3
    numerators = budget.read_numerators()
    for k_hz in (2.6e6, 3.1e6, 4.0e6):
        assert budget.bandwidth_hz(budget.loop_gains(k_hz, numerators)) == pytest.approx(5.0e6, rel=0.03)
    # the gains before the retiming read about 5.8 MHz with the added cycle
    assert budget.bandwidth_hz(budget.loop_gains(3.1e6, (11241, 16454))) == pytest.approx(5.84e6, rel=0.02)


def test_quantizer_sizes():
    assert budget.tdc_sigma(12) == pytest.approx(1 / (12 * FREF * 8) / math.sqrt(12))
    assert budget.tdc_sigma(12) * 1e12 == pytest.approx(12.03, abs=0.01)
    assert budget.therm_sigma(3e6, 4e9) * 1e12 == pytest.approx(0.866, abs=0.001)


def dither_bits(step, extra=0.0):
    bits = {"dither_base": 70e-12}
    bits.update({f"dither_bit{bit}": step * (1 << bit) for bit in range(6)})
    bits["dither_bit5"] += extra
    return bits


def test_dither_residual_is_zero_for_a_straight_line_and_scales():
    assert budget.dither_residual_sigma(dither_bits(2.7e-12)) == pytest.approx(0, abs=1e-18)
    one = budget.dither_residual_sigma(dither_bits(2.7e-12, 1e-12))
    two = budget.dither_residual_sigma(dither_bits(2.7e-12, 2e-12))
    assert one > 0.1e-12
    assert two == pytest.approx(2 * one, rel=1e-9)


# Worst pick

def test_worst_fcw_in_both_orders():
    assert budget.worst_pick({12: 3.0, 16: 4.0}) == (16, 4.0)
    assert budget.worst_pick({16: 3.0, 12: 4.0}) == (12, 4.0)
    assert budget.worst_pick({12: 4.0, 16: 3.0}) == (12, 4.0)
    with pytest.raises(ValueError):
        budget.worst_pick({12: float("nan"), 16: 3.0})


# Ring device noise

def test_ring_noise_white_through_rms_and_flicker_through_mean():
    phases = np.arange(16) / 16
    f = np.array([1e4, 1e5, 1e6])
    white, flicker = 1e-22, 4e-22
    spectra = np.tile([flicker + white, flicker + white, flicker + white, white], (16, 1))
    s0, s1 = 2e12, 3e12
    total, parts = budget.ring_noise(f, phases, {"n1": (spectra, False)},
                                     lambda phase: s0 + s1 * np.cos(2 * np.pi * phase), 0.0, 8, 1e9)
    assert total == pytest.approx(8 * ((s0 ** 2 + s1 ** 2 / 2) * white + s0 ** 2 * flicker) * np.ones(3))
    supplied, _ = budget.ring_noise(f, phases, {"p1": (spectra, True)},
                                    lambda phase: s0 + s1 * np.cos(2 * np.pi * phase), s0, 8, 1e9)
    assert supplied == pytest.approx(8 * (s1 ** 2 / 2) * white * np.ones(3))


def test_ring_noise_refuses_a_wrong_shape():
    with pytest.raises(budget.BudgetError, match="does not match"):
        budget.ring_noise(np.array([1e4, 1e5]), np.arange(4) / 4, {"n1": (np.ones((3, 3)), False)},
                          lambda phase: phase, 0.0, 8, 1e9)


# ngspice raw files

def write_raw(path, names, rows):
    header = ["Title: test", "Plotname: Noise Spectral Density Curves", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    body = b"".join(struct.pack(f"<{len(names)}d", *row) for row in rows)
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + body)


def test_raw_file_and_device_vectors(tmp_path):
    names = ["frequency", "onoise_spectrum", "onoise_n.x.nn1", "onoise_n.x.nn1_id", "onoise_n.x.nn1_1overf",
             "onoise_r1", "onoise_r1_thermal", "onoise_n.x.nn10", "onoise_n.x.nn10_id"]
    rows = [[1e3, 5, 3, 1, 2, 4, 4, 7, 7], [1e4, 6, 3.5, 1, 2, 4, 4, 8, 8]]
    write_raw(tmp_path / "noise.raw", names, rows)
    plot = budget.read_raw(tmp_path / "noise.raw")
    assert plot["frequency"] == pytest.approx([1e3, 1e4])
    devices = budget.device_spectra(plot)
    assert sorted(devices) == ["n.x.nn1", "n.x.nn10", "r1"]
    assert devices["n.x.nn1"] == pytest.approx([3, 3.5])


def test_garbled_or_missing_raw_file_fails(tmp_path):
    with pytest.raises(budget.BudgetError, match="not a binary raw"):
        budget.read_raw(CASES / "noise_garbled.txt")
    with pytest.raises(budget.BudgetError, match="missing"):
        budget.read_raw(tmp_path / "none.raw")
    write_raw(tmp_path / "short.raw", ["frequency", "onoise_spectrum"], [[1e3, 1.0]])
    data = (tmp_path / "short.raw").read_bytes()
    (tmp_path / "short.raw").write_bytes(data[:-4])
    with pytest.raises(budget.BudgetError, match="bytes of data"):
        budget.read_raw(tmp_path / "short.raw")
    with pytest.raises(budget.BudgetError, match="per-device"):
        budget.device_spectra({"frequency": np.ones(2), "onoise_spectrum": np.ones(2)})


# Seeded noise for the behavioural check

def test_seeded_frequency_noise_has_the_asked_level():
    f = budget.grid((1e4, 125e6))
    level = 1e-20
    samples = budget.frequency_noise(f, level / (2 * np.pi * f) ** 2, 1 << 16, seed=5)
    # flat one-sided fractional frequency PSD over 0 to fref/2
    assert np.var(samples) == pytest.approx(level * FREF / 2, rel=0.03)
    again = budget.frequency_noise(f, level / (2 * np.pi * f) ** 2, 1 << 16, seed=5)
    assert np.array_equal(samples, again)


def test_model_supply_feedback():
    model = {"g_switch": 5e-3, "vnom": 0.4, "supplyco": 2.5, "g_leak": 0.0, "g_head": 1e-3}
    # 1 - 2.5 * 0.4 * 5e-3 / (1e-3 + 5e-3 * 2)
    assert budget.supply_feedback(model) == pytest.approx(1 - 5e-3 / 11e-3)


# Assembly of the sources at one FCW

def synthetic_plots(frequencies, instants, white, header):
    """Noise plots with one ring device of white noise into the kicked node at every instant,
    not drawing from the ring supply, and a white header current."""
    ones = np.ones_like(frequencies)
    plots = {f"node{index}": {"frequency": frequencies, "onoise_spectrum": math.sqrt(white) * ones,
                              "onoise_n.x.nn1": math.sqrt(white) * ones,
                              "onoise_n.x.nn1_id": math.sqrt(white) * ones} for index in range(instants)}
    plots["supply"] = {"frequency": frequencies, "onoise_spectrum": ones, "onoise_n.x.np9": ones,
                       "onoise_n.x.np9_id": ones}
    plots["header"] = {"frequency": frequencies, "onoise_spectrum": math.sqrt(header) * ones}
    return plots


def test_assemble_sizes_each_source():
    frequencies = np.geomspace(1e3, 1e9, 25)
    instants = 8
    sensitivity = 5e12
    white, header, hz_per_amp = 1e-22, 1e-20, 1e12
    isf_result = {"f_hz": 4e9, "coefficients": np.array([sensitivity, 0, 0]), "hz_per_amp": hz_per_amp,
                  "instant_phases": np.arange(instants) / instants, "qmax_c": 7e-14}
    dither = dither_bits(2.7e-12)
    result = budget.assemble(16, "tt", 3.1e6, isf_result, synthetic_plots(frequencies, instants, white, header),
                             dither, (12353, 19870))
    f = result["f_hz"]
    gains = budget.loop_gains(3.1e6, (12353, 19870))
    ring = 8 * sensitivity ** 2 * white / ((2 * np.pi * f) ** 2 * (2 * np.pi * 4e9) ** 2)
    head = hz_per_amp ** 2 * header / (4e9 * 2 * np.pi * f) ** 2
    expected = budget.shaped(f, gains, {"ring": (ring, "dco"), "header": (head, "dco")})
    assert result["figures_ps"]["ring"] == pytest.approx(budget.rms_seconds(f, expected["ring"]) * 1e12, rel=1e-6)
    assert result["figures_ps"]["header"] == pytest.approx(budget.rms_seconds(f, expected["header"]) * 1e12,
                                                           rel=1e-6)
    assert result["figures_ps"]["refpath"] > 0
    assert result["figures_ps"]["dither"] == pytest.approx(0, abs=1e-6)
    parts = [value for name, value in result["figures_ps"].items() if name != "total"]
    assert result["figures_ps"]["total"] == pytest.approx(math.sqrt(sum(value ** 2 for value in parts)))
    assert result["isf_rms"] == pytest.approx(sensitivity * 7e-14)


def test_assemble_refuses_a_short_noise_sweep():
    frequencies = np.geomspace(1e5, 1e9, 17)
    isf_result = {"f_hz": 4e9, "coefficients": np.array([1e12]), "hz_per_amp": 1e12,
                  "instant_phases": np.arange(4) / 4, "qmax_c": 7e-14}
    with pytest.raises(budget.BudgetError, match="does not cover"):
        budget.assemble(16, "tt", 3.1e6, isf_result, synthetic_plots(frequencies, 4, 1e-22, 1e-20),
                        dither_bits(2.7e-12), (12353, 19870))


def test_assemble_refuses_an_unknown_corner():
    frequencies = np.geomspace(1e3, 1e9, 25)
    isf_result = {"f_hz": 4e9, "coefficients": np.array([1e12]), "hz_per_amp": 1e12,
                  "instant_phases": np.arange(4) / 4, "qmax_c": 7e-14}
    with pytest.raises(budget.BudgetError, match="nokit"):
        budget.assemble(16, "nokit", 3.1e6, isf_result, synthetic_plots(frequencies, 4, 1e-22, 1e-20),
                        dither_bits(2.7e-12), (12353, 19870))


def test_an_extra_crossing_is_dropped_and_many_fail():
    times = np.arange(40) * 250e-12
    extra = np.sort(np.append(times, times[10] + 120e-12))
    assert np.array_equal(isf.regular(extra, "a2"), times)
    many = np.sort(np.concatenate([times, times[:10] + 120e-12]))
    with pytest.raises(isf.IsfError, match="extra crossings"):
        isf.regular(many, "a2")


# Seeded behavioural run

class FixedCorner:
    vdd = 0.7
    temp = 25.0


def known_fit():
    import json
    return dict(json.loads((CASES / "fit_known.json").read_text())["parameters"], i_head=1e-3)


def test_lock_integral_is_the_fractional_code_at_the_target():
    model = known_fit()
    code = (5, 10)
    f5, f6 = (budget.fit.model_frequency(model, *code, therm, 0.7, 25.0)[0] for therm in (5, 6))
    target = f5 + 0.25 * (f6 - f5)
    assert budget.lock_integral(model, code, 16, FixedCorner, fref=target / 16) == pytest.approx(5.25, abs=1e-9)
    f0 = budget.fit.model_frequency(model, *code, 0, 0.7, 25.0)[0]
    with pytest.raises(budget.BudgetError, match="outside"):
        budget.lock_integral(model, code, 16, FixedCorner, fref=0.99 * f0 / 16)


def test_lock_integral_refuses_a_falling_thermometer():
    model = known_fit()
    for k in range(15):
        model[f"dtt{k}"] = -model[f"dtt{k}"]
    with pytest.raises(budget.BudgetError, match="does not rise"):
        budget.lock_integral(model, (5, 10), 16, FixedCorner)


def test_window_jitter_reads_a_sine_and_drops_a_drift():
    f0 = 4e9
    edges = 2e-9 + np.arange(128) * 4e-9
    time = np.linspace(0, 520e-9, 200001)
    amplitude = 2e-12
    wobble = amplitude * np.sin(2 * np.pi * time / (16 * 4e-9))
    drift = 1e-15 * time / 4e-9
    phase = f0 * (time - wobble - drift)
    assert budget.window_jitter(time, phase, edges, f0) == pytest.approx(amplitude / math.sqrt(2), rel=0.02)
    assert budget.window_jitter(time, f0 * (time - drift), edges, f0) == pytest.approx(0, abs=1e-16)


def test_window_average_is_an_rms_and_needs_every_window():
    assert budget.window_average([1.0, 1.0, 1.0, 1.0]) == pytest.approx(1.0)
    assert budget.window_average([1.0, 1.0, 1.0, 7.0]) == pytest.approx(math.sqrt(13))
    with pytest.raises(budget.BudgetError):
        budget.window_average([1.0, 1.0, 1.0])
    with pytest.raises(budget.BudgetError):
        budget.window_average([1.0, 1.0, float("nan"), 1.0])
