import math

import numpy as np
import pytest

from medra import jitter, lopt, model
from medra.jitter import JitterError
from medra.measure import MeasureError

PARAMETERS = "tests/cases/parameters_tt.json"


def simple_parameters(**changes):
    """A loop with no sampling or divider delay to spare, so its closed loop has a closed form."""
    values = dict(f_ref=125e6, curves=[[[0.25, 0.85], [3.5e9 + 0.01e9 * band, 3.6e9 + 0.01e9 * band]] for band in range(16)],
                  icp_up=[100e-6] * 16, icp_dn=[100e-6] * 16, r1=20e3, c1=35e-12, c2=1.7e-12, taps=(0.25, 0.4, 0.55),
                  divider_delay=0.0, reset_width=150e-12, restart_time=0.0)
    values.update(changes)
    return model.Parameters(**values)


def lock(icp=100e-6, kvco=150e6, ratio=29.6):
    return jitter.Lock(ratio, 9, 7, 0.5, kvco, icp, ratio * 125e6, 125e6)


# integration

def test_flat_phase_noise_integrates_to_its_jitter():
    frequency = jitter.grid()
    density = np.full_like(frequency, 2e-12)
    variance = jitter.integrate(frequency, density)
    assert variance == pytest.approx(2e-12 * (62.5e6 - 10e3), rel=1e-3)
    expected = math.sqrt(2e-12 * (62.5e6 - 10e3)) / (2 * math.pi * 1.85e9)
    assert jitter.rms_jitter(variance / 4, 1.85e9) == pytest.approx(expected / 2, rel=1e-3)


def test_falling_phase_noise_integrates_to_its_closed_form():
    frequency = jitter.grid(1e3, 1e8)
    variance = jitter.integrate(frequency, 1e-2 / frequency ** 2)
    assert variance == pytest.approx(1e-2 * (1 / 10e3 - 1 / 62.5e6), rel=1e-3)


def test_integration_refuses_bad_densities():
    frequency = jitter.grid()
    with pytest.raises(JitterError):
        jitter.integrate(frequency, -np.ones_like(frequency))
    with pytest.raises(JitterError):
        jitter.integrate(frequency[5:], np.ones(frequency.size - 5))
    with pytest.raises(JitterError):
        jitter.integrate(frequency, np.full_like(frequency, np.nan))


# impulse sensitivity

def test_pure_sine_isf_gives_its_rms_and_no_dc():
    phases = 2 * np.pi * np.arange(24) / 24
    coefficients = lopt.fit_isf(phases, 0.8 * np.sin(phases + 0.3))
    assert lopt.isf_rms(coefficients) == pytest.approx(0.8 / math.sqrt(2), rel=1e-6)
    assert coefficients[0] == pytest.approx(0.0, abs=1e-9)


def kicked_sine(step, drift=0.0):
    """Twin 3.7 GHz swings that both drift in frequency, the first with a phase jump of step(x) at each kick,
    x the phase since its last rising edge."""
    period = 1 / 3.7e9
    spacing = (jitter.KICK_CYCLES + 1 / jitter.KICKS) * period
    kick_times = jitter.SETTLE + np.arange(jitter.KICKS) * spacing
    time = np.arange(jitter.SETTLE - 12 * period, jitter.SETTLE + jitter.KICKS * spacing + period, period / 200)
    reference = 2 * np.pi * time / period * (1 + drift * time / time[-1]) + 0.3
    phase = reference.copy()
    for kick in kick_times:
        at = float(np.interp(kick, time, reference)) % (2 * np.pi)
        phase = phase + np.where(time > kick, step(at), 0.0)
    return time, np.sin(phase), np.sin(reference), kick_times, spacing


def measured_isf(time, kicked, reference, kick_times, spacing):
    edges, lead, period = lopt.phase_lead(time, kicked, reference)
    steps = lopt.kick_steps(edges, lead, kick_times, spacing, period, jitter.WINDOW_CYCLES)
    return lopt.fit_isf(lopt.kick_phases(edges, kick_times, period), steps, jitter.HARMONICS)


def test_kicks_on_a_sine_give_its_gamma_rms():
    coefficients = measured_isf(*kicked_sine(lambda x: 0.01 * np.sin(x + 0.5)))
    assert lopt.isf_rms(coefficients) == pytest.approx(0.01 / math.sqrt(2), rel=0.02)
    assert abs(coefficients[0]) < 0.02 * 0.01


def test_drift_common_to_both_oscillators_leaves_the_dc_term():
    coefficients = measured_isf(*kicked_sine(lambda x: 0.004 + 0.01 * np.cos(x), drift=1e-3))
    assert coefficients[0] == pytest.approx(0.004, rel=0.05)
    assert coefficients[1] == pytest.approx(0.01, rel=0.05)


def test_white_coefficient_of_a_sine_isf():
    phases = 2 * np.pi * np.arange(32) / 32
    h_p, h_n = 1e12 * np.sin(phases), 1e12 * np.sin(phases + np.pi)
    noise = np.full(32, 4e-24)
    # uncorrelated sides: the difference carries the sum
    value = jitter.white_coefficient(h_p, h_n, noise, noise, 2 * noise)
    assert value == pytest.approx(1e24 * 4e-24 / (2 * math.pi) ** 2, rel=1e-9)


def test_white_coefficient_weights_the_phase_of_the_noise():
    phases = 2 * np.pi * np.arange(32) / 32
    h = 1e12 * np.sin(phases)
    at_peak = np.where(np.abs(np.sin(phases)) > 0.9, 1e-23, 0.0)
    at_zero = np.where(np.abs(np.sin(phases)) < 0.2, 1e-23, 0.0)
    zero = np.zeros(32)
    assert jitter.white_coefficient(h, zero, at_peak, zero, at_peak) > 10 * jitter.white_coefficient(h, zero, at_zero, zero, at_zero)


def test_flicker_coefficient_is_the_dc_term():
    phases = 2 * np.pi * np.arange(32) / 32
    h = 1e12 * (0.2 + np.sin(phases))
    k = np.full(32, 1e-16)
    zero = np.zeros(32)
    value = jitter.flicker_coefficient(h, zero, k, zero, k)
    assert value == pytest.approx((0.2e12 * 1e-8) ** 2 / (2 * math.pi) ** 2, rel=1e-9)


def test_flicker_sign_follows_the_correlation_both_ways():
    h = np.full(8, 1e12)
    k = np.full(8, 1e-16)
    # the same current into p and n cancels in p - n: correlated, so the two add
    together = jitter.flicker_coefficient(h, h, k, k, np.zeros(8))
    opposed = jitter.flicker_coefficient(h, h, k, k, 4 * k)
    assert together == pytest.approx((2e12 * 1e-8) ** 2 / (2 * math.pi) ** 2, rel=1e-9)
    assert opposed == pytest.approx(0.0, abs=1e-30)
    # the sign is read at each point, so the order of p and n does not matter
    assert jitter.flicker_coefficient(h, h, k, 4 * k, k) == pytest.approx(jitter.flicker_coefficient(h, h, 4 * k, k, k))


def test_flicker_fit_recovers_both_parts():
    k, w = jitter.flicker_white(1e-20 + 3e-16 / 1e5, 1e-20 + 3e-16 / 1e8)
    assert k == pytest.approx(3e-16, rel=1e-9)
    assert w == pytest.approx(1e-20, rel=1e-6)


# loop

def test_closed_loop_matches_its_closed_form():
    parameters = simple_parameters()
    locked = lock()
    frequency = np.array([1e4, 3e5, 1.5e6, 5e6, 3e7])
    low, high = jitter.transfers(frequency, parameters, locked)
    s = 2j * np.pi * frequency
    r1, c1, c2 = parameters.r1, parameters.c1, parameters.c2
    impedance = (1 + s * r1 * c1) / (s * (c1 + c2) * (1 + s * r1 * c1 * c2 / (c1 + c2)))
    gain = 100e-6 / (2 * np.pi) * impedance * 2 * np.pi * 150e6 / (s * 29.6) * np.exp(-s * 4e-9)
    np.testing.assert_allclose(low, np.abs(29.6 * gain / (1 + gain)) ** 2, rtol=1e-9)
    np.testing.assert_allclose(high, np.abs(1 / (1 + gain)) ** 2, rtol=1e-9)
    assert low[0] == pytest.approx(29.6 ** 2, rel=1e-3)
    assert high[0] < 1e-3


def test_a_loop_gain_twice_too_large_is_caught():
    parameters = simple_parameters()
    frequency = np.array([1.5e6, 5e6])
    right, _ = jitter.transfers(frequency, parameters, lock())
    wrong, _ = jitter.transfers(frequency, parameters, lock(icp=200e-6))
    assert np.all(np.abs(wrong / right - 1) > 0.1)


def test_filter_transfer_ends():
    r1, c1, c2 = 20e3, 35e-12, 1.7e-12
    assert jitter.filter_transfer(1.0, r1, c1, c2) == pytest.approx((c1 / (c1 + c2)) ** 2, rel=1e-6)
    far = 1e10
    assert jitter.filter_transfer(far, r1, c1, c2) == pytest.approx(1 / (2 * math.pi * far * r1 * c2) ** 2, rel=1e-3)


# pump and modulator

def test_on_times_from_edge_errors():
    # the mean is the loop's static offset and comes off first, so the edges lead and lag equally
    late = jitter.on_times([4e-12, 0.0, 0.0, 0.0], 100e-12, 8e-9)
    assert late == pytest.approx({"both": 100e-12, "up": 0.75e-12, "down": 0.75e-12})
    assert jitter.on_times([8e-12, 0.0, 0.0, 0.0], 100e-12, 8e-9)["up"] == pytest.approx(1.5e-12)
    assert jitter.on_times([-4e-12, 0.0, 0.0, 0.0], 100e-12, 8e-9) == pytest.approx(late)
    with pytest.raises(JitterError):
        jitter.on_times([], 100e-12, 8e-9)


def test_pump_density_gates_white_and_flicker_differently():
    def point(k, w):
        return {"low": {"xcp.m1": w + k / 1e5, "xbias.m2": 1e-26, "total": 0, "frequency": 1e5},
                "high": {"xcp.m1": w + k / 1e8, "xbias.m2": 1e-26, "total": 0, "frequency": 1e8}}

    table = {}
    for state in jitter.PUMP_STATES:
        for label, values in point(1e-17, 1e-24).items():
            table[(0, state, label)] = values
    shares = {"both": 0.02, "up": 0.01, "down": 0.0}
    found = jitter.pump_density(table, shares)
    assert found["pump"][0] == pytest.approx(0.03 ** 2 * 1e-17, rel=1e-6)
    assert found["pump"][1] == pytest.approx(0.03 * 1e-24, rel=1e-3)
    del table[(0, "up", "high")]
    with pytest.raises(MeasureError):
        jitter.pump_density(table, shares)


def test_shared_flicker_cancels_between_up_and_down():
    table = {}
    for state, k in (("both", 1e-22), ("up", 1e-17), ("down", 1e-17)):
        table[(0, state, "low")] = {"xbias.m1": k / 1e5, "total": 0, "frequency": 1e5}
        table[(0, state, "high")] = {"xbias.m1": k / 1e8, "total": 0, "frequency": 1e8}
    shares = {"both": 0.05, "up": 0.01, "down": 0.01}
    assert jitter.pump_density(table, shares)["bias"][0] < 1e-3 * 0.02 ** 2 * 1e-17
    table[(0, "both", "low")]["xbias.m1"] = 4e-17 / 1e5
    table[(0, "both", "high")]["xbias.m1"] = 4e-17 / 1e8
    assert jitter.pump_density(table, shares)["bias"][0] == pytest.approx((0.05 * 2 + 0.02) ** 2 * 1e-17, rel=1e-6)


def test_modulator_errors_have_the_quantizer_variance():
    errors = jitter.modulator_errors(29.6, 1 << 15)
    # first-order shaped uniform quantization: (1 - z^-1) q has variance 2/12
    assert errors.var() == pytest.approx(1 / 6, rel=0.05)


def test_quantization_follows_the_loop():
    parameters = simple_parameters()
    errors = jitter.modulator_errors(29.6, 1 << 16)
    narrow = jitter.quantization(errors, parameters, lock(icp=50e-6), 1 << 13, 8).variance
    wide = jitter.quantization(errors, parameters, lock(icp=100e-6), 1 << 13, 8).variance
    assert wide > 1.5 * narrow


# divider

def test_stage_jitter_known_value():
    # 1e-22 A^2/Hz for C 10 fF * 0.6 V / 100 uA = 60 ps gives 3e-21 C^2 over (100 uA)^2
    assert jitter.stage_jitter(1e-22, 100e-6, 10e-15, 0.6) == pytest.approx(1e-22 / 2 * 60e-12 / 1e-8, rel=1e-9)
    with pytest.raises(JitterError):
        jitter.stage_jitter(1e-22, 0.0, 10e-15, 0.6)


DIVIDER_TABLE = """jitter_divider
jitter_current 1 -1e-4
jitter_current 2 2e-4
jitter_point 1 edge white
frequency = 1.000000e+09
onoise_m.xa.m1 = 1.0e-11
onoise_spectrum = 1.0e-11
jitter_point 2 edge white
frequency = 1.000000e+09
onoise_m.xb.m1 = 2.0e-11
onoise_spectrum = 2.0e-11
jitter_capacitance 1 1e-14
jitter_capacitance 2 2e-14
jitter_done
"""


def test_divider_adds_its_stages():
    total, stages = jitter.divider_variance(DIVIDER_TABLE, 2, 1.2)
    first = jitter.stage_jitter(1e-22, 1e-4, 1e-14, 0.6)
    second = jitter.stage_jitter(4e-22, 2e-4, 2e-14, 0.6)
    assert stages == pytest.approx([first, second])
    assert total == pytest.approx(first + second)


def test_divider_with_a_stage_missing_fails():
    with pytest.raises(MeasureError):
        jitter.divider_variance(DIVIDER_TABLE, 3, 1.2)
    with pytest.raises(MeasureError):
        jitter.divider_variance(DIVIDER_TABLE.replace("jitter_capacitance 2 2e-14", "jitter_capacitance 2 2e-1x"), 2, 1.2)


# noise tables

def test_noise_table_reads_devices_and_drops_their_parts():
    table = jitter.read_noise_table("jitter_point 3 p low\nfrequency = 1e5\nonoise_m.x1.m1 = 3e-12\n"
                                    "onoise_m.x1.m1_id = 2e-12\nonoise_r.x1.r1 = 4e-12\nonoise_spectrum = 5e-12\n")
    assert set(table) == {(3, "p", "low")}
    assert table[(3, "p", "low")]["m.x1.m1"] == pytest.approx(9e-24)
    assert "m.x1.m1_id" not in table[(3, "p", "low")]


def test_only_entries_below_another_and_an_underscore_are_parts():
    table = jitter.read_noise_table("jitter_point 0 p low\nfrequency = 1e5\nonoise_m.x1.m1 = 3e-12\n"
                                    "onoise_m.x1.m10 = 4e-12\nonoise_m.x1.m1_1overf = 1e-12\n"
                                    "onoise_m.x1.m1_a_b = 1e-12\nonoise_spectrum = 5e-12\n")
    assert set(table[(0, "p", "low")]) == {"m.x1.m1", "m.x1.m10", "total", "frequency"}
    assert table[(0, "p", "low")]["m.x1.m10"] == pytest.approx(16e-24)


def test_garbled_or_incomplete_noise_tables_fail():
    with pytest.raises(MeasureError):
        jitter.read_noise_table("jitter_point 0 p low\nfrequency = 1e5\nonoise_m.m1 = 3e-1z\nonoise_spectrum = 3e-12\n")
    with pytest.raises(MeasureError):
        jitter.read_noise_table("jitter_point 0 p low\nfrequency = 1e5\nonoise_m.m1 = 3e-12\n")
    with pytest.raises(MeasureError):
        jitter.read_noise_table("jitter_point 0 p low\nfrequency = 1e5\nonoise_m.m1 = 3e-12\nonoise_spectrum = 6e-12\n")


def test_missing_frozen_points_fail():
    table = jitter.read_noise_table("jitter_point 0 p carrier\nfrequency = 3.7e9\nonoise_m.xcore.m1 = 3e-12\n"
                                    "onoise_spectrum = 3e-12\n")
    with pytest.raises(MeasureError):
        jitter.oscillator_coefficients(table, np.ones(2), np.ones(2), 2)


def test_missing_parameters_fail(tmp_path):
    with pytest.raises(model.ParameterError):
        jitter.main([str(tmp_path / "none.json")])


def test_lock_point_from_saved_parameters():
    locked = jitter.lock_point(model.Parameters.load(PARAMETERS))
    assert locked.f_osc == pytest.approx(29.6 * 125e6)
    assert 0.25 <= locked.vctrl <= 0.85
    assert locked.kvco > 0


def fake_decks(monkeypatch, white):
    found = jitter.Oscillator(3.7e9, 0.43, 1.3e-12, 0.5, 0.25, white, {"oscillator": 1e8, "bias": 1e8})
    monkeypatch.setattr(jitter, "oscillator", lambda corner, lock, run: found)
    monkeypatch.setattr(jitter, "pump", lambda corner, lock, parameters, errors, run: (
        {"pump": (1e-19, 5e-23), "bias": (1e-22, 1e-24)}, {"both": 5e-10, "up": 4e-11, "down": 4e-11}))
    monkeypatch.setattr(jitter, "divider", lambda corner, lock, run: (5e-16, [1e-26]))
    monkeypatch.setattr(jitter.spice, "corner", lambda: {"temp": 27.0})
    monkeypatch.setattr(jitter, "FOLD_CYCLES", 1 << 16)


def test_estimate_sums_every_source(monkeypatch):
    fake_decks(monkeypatch, {"oscillator": 4.0, "bias": 0.4})
    result = jitter.estimate(None, model.Parameters.load(PARAMETERS))
    assert set(result.variances) == set(jitter.SOURCES)
    assert result.jitter() == pytest.approx(jitter.rms_jitter(sum(result.variances.values()), result.lock.f_osc), rel=1e-9)


def test_estimate_without_the_bias_devices_fails(monkeypatch):
    fake_decks(monkeypatch, {"oscillator": 4.0})
    with pytest.raises(MeasureError):
        jitter.estimate(None, model.Parameters.load(PARAMETERS))
