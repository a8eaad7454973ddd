import io
import math

import numpy as np
import pytest

from medra import jitter, mash, model
from medra.jitter import JitterError
from medra.measure import MeasureError
from medra.spice import SimulationError

PARAMETERS = "tests/cases/parameters_tt.json"
F_REF = 125e6


def simple_parameters(**changes):
    values = dict(f_ref=F_REF, curves=[[[0.25, 0.85], [3.5e9 + 0.01e9 * band, 3.6e9 + 0.01e9 * band]] for band in range(16)],
                  icp_up=[100e-6] * 16, icp_dn=[100e-6] * 16, r1=20e3, c1=35e-12, c2=1.7e-12, taps=(0.25, 0.4, 0.55),
                  divider_delay=0.0, reset_width=150e-12, restart_time=0.0)
    values.update(changes)
    return model.Parameters(**values)


def lock(icp=100e-6, kvco=150e6, ratio=29.6, code=7):
    return jitter.Lock(ratio, 9, code, 0.5, kvco, icp, ratio * F_REF, F_REF)


@pytest.fixture(scope="module")
def long_run():
    """The estimate's own run at 29.6: its edge errors and the moduli less their ratio."""
    word = mash.word_from_ratio(29.6)
    moduli = mash.long_run(word, jitter.MASH_WINDOW * jitter.MASH_WINDOWS)
    return jitter.modulator_errors(29.6), moduli - mash.ratio_from_word(word)


def slope(frequency, density, low=2e5, high=5e6):
    inside = (frequency >= low) & (frequency <= high)
    return np.polyfit(np.log10(frequency[inside]), 10 * np.log10(density[inside]), 1)[0]


# modulator sequence

@pytest.mark.parametrize("word", [mash.word_from_ratio(29.6), mash.word_from_ratio(28.8), mash.word_from_ratio(30.08),
                                  27 << 24 | 1, 32 << 24 | (1 << 24) - 1])
def test_long_run_is_the_reference_bit_for_bit(word):
    np.testing.assert_array_equal(mash.long_run(word, 1 << 15), mash.moduli(word, 1 << 15))


def test_long_run_refuses_bad_lengths_and_words():
    for cycles in (0, -5, 1.5, True, 1 << 36):
        with pytest.raises(ValueError):
            mash.long_run(mash.word_from_ratio(29.6), cycles)
    with pytest.raises(ValueError):
        mash.long_run(40 << 24, 100)


def test_edge_errors_are_exact_from_the_word():
    word = mash.word_from_ratio(29.6)
    moduli = mash.long_run(word, 1000)
    errors = np.cumsum(moduli - mash.ratio_from_word(word))
    np.testing.assert_allclose(jitter.modulator_errors(29.6, 1000), errors - errors.mean(), atol=1e-9)


# density's shape

def test_edge_error_density_rises_20_db_per_decade(long_run):
    frequency, densities = jitter.window_densities(long_run[0], F_REF)
    assert slope(frequency, densities.mean(axis=0)) == pytest.approx(20, abs=1.5)


def test_moduli_density_rises_40_db_per_decade(long_run):
    frequency, densities = jitter.window_densities(long_run[1], F_REF)
    assert slope(frequency, densities.mean(axis=0)) == pytest.approx(40, abs=1.5)


def test_closed_form_known_values():
    top = jitter.closed_form_density(F_REF / 2, F_REF)
    assert top == pytest.approx(2 / 12 / F_REF * 4 * (2 * math.pi) ** 2, rel=1e-12)
    low = jitter.closed_form_density(np.array([1e4, 1e5]), F_REF)
    assert low[1] / low[0] == pytest.approx(100, rel=1e-3)


def test_closed_form_matches_the_long_run_density(long_run):
    frequency, densities = jitter.window_densities(long_run[0], F_REF)
    inside = (frequency >= 2e5) & (frequency <= 5e6)
    level = np.sum(densities.mean(axis=0)[inside]) / np.sum(jitter.closed_form_density(frequency[inside], F_REF))
    assert abs(10 * math.log10(level)) < 1.0


def test_closed_form_matches_the_long_run_share_through_the_loop(long_run):
    # the swept spur lifts the long run by about 1 dB below 1 MHz, 3% of this loop's share
    parameters = model.Parameters.load(PARAMETERS)
    found = jitter.quantization(long_run[0], parameters, jitter.lock_point(parameters))
    assert found.variance == pytest.approx(found.closed_form, rel=0.05)
    assert found.windows.min() < found.variance < found.windows.max()
    # a loop with twice the pump current differs by far more than the tolerance
    narrow = jitter.quantization(long_run[0], simple_parameters(), lock())
    wide = jitter.quantization(long_run[0], simple_parameters(), lock(icp=200e-6))
    assert wide.variance > 1.3 * narrow.variance


def test_spur_is_the_worst_window_above_the_mean(long_run):
    found = jitter.quantization(long_run[0], simple_parameters(), lock())
    assert found.spur == pytest.approx(found.windows.max() - found.windows.mean(), rel=1e-9)
    assert found.windows[found.spur_window] == found.windows.max()
    assert jitter.BAND[0] <= found.spur_frequency <= jitter.BAND[1]


# spur

def windows_with_a_line(first, second):
    frequency = np.arange(64) * 1e5
    densities = np.full((3, 64), 1e-12)
    densities[0, 20] += first
    densities[1, 40] += second
    weights = np.full(64, 1e5)
    return frequency, densities, weights


@pytest.mark.parametrize("first, second, worst, at", [(5e-10, 2e-10, 0, 2e6), (2e-10, 5e-10, 1, 4e6)])
def test_fractional_spur_picks_the_lifted_window_in_either_order(first, second, worst, at):
    frequency, densities, weights = windows_with_a_line(first, second)
    index, excess, where = jitter.fractional_spur(frequency, densities, weights)
    assert index == worst
    assert where == at
    variances = densities @ weights
    assert excess == pytest.approx(variances[worst] - variances.mean(), rel=1e-12)
    assert excess == pytest.approx(1e5 * (max(first, second) - (first + second) / 3), rel=1e-9)


# missing or garbled inputs

def test_garbled_modulator_inputs_fail():
    errors = jitter.modulator_errors(29.6, 1 << 14)
    with pytest.raises(JitterError):
        jitter.window_densities(errors, F_REF, 1 << 12, 8)
    with pytest.raises(JitterError):
        jitter.window_densities(errors.reshape(2, -1), F_REF, 1 << 10, 4)
    garbled = errors.copy()
    garbled[100] = np.nan
    with pytest.raises(JitterError):
        jitter.window_densities(garbled, F_REF, 1 << 12, 4)
    with pytest.raises(JitterError):
        jitter.window_densities(errors, F_REF, 1 << 14, 1)
    with pytest.raises(JitterError):
        jitter.loop_weights(np.array([0.0, 1e3, 3e3]), simple_parameters(), lock())
    with pytest.raises(JitterError):
        jitter.phase_density(np.zeros(1000), F_REF)


def test_garbled_spur_inputs_fail():
    frequency, densities, weights = windows_with_a_line(5e-10, 2e-10)
    with pytest.raises(JitterError):
        jitter.fractional_spur(frequency, densities[:1], weights)
    with pytest.raises(JitterError):
        jitter.fractional_spur(frequency, densities[:, :10], weights)
    densities[2, 3] = -1.0
    with pytest.raises(JitterError):
        jitter.fractional_spur(frequency, densities, weights)


def test_garbled_sampled_loop_inputs_fail():
    parameters = model.Parameters.load(PARAMETERS)
    with pytest.raises(ValueError):
        model.sampled_loop(parameters, np.array([29.0, np.nan, 30.0]), 29.6, 150e6, 80e-6, 80e-6)
    with pytest.raises(ValueError):
        model.sampled_loop(parameters, np.array([29, 30]), 29.6, 150e6, -80e-6, 80e-6)
    with pytest.raises(ValueError):
        model.sampled_loop(parameters, np.array([]), 29.6, 150e6, 80e-6, 80e-6)
    with pytest.raises(JitterError):
        jitter.mismatch_fold(parameters, jitter.lock_point(parameters), np.full(100, 30))


def test_a_loop_that_slips_fails():
    parameters = model.Parameters.load(PARAMETERS)
    # a ratio two whole cycles off leaves the detector past half a period
    with pytest.raises(model.ModelError):
        model.sampled_loop(parameters, np.full(2000, 32), 29.6, 150e6, 80e-6, 80e-6)


# sampled loop and the pump's mismatch

def with_currents(parameters, code, up, down):
    values = parameters.to_dict()
    values["icp_up"][code] = up
    values["icp_dn"][code] = down
    return model.Parameters(**values)


@pytest.mark.parametrize("mismatch", [0.0, 0.025, -0.025])
def test_sampled_loop_follows_the_event_model(mismatch):
    parameters = model.Parameters.load(PARAMETERS)
    found = jitter.lock_point(parameters)
    up, down = found.icp * (1 + mismatch / 2), found.icp * (1 - mismatch / 2)
    parameters = with_currents(parameters, found.code, up, down)
    word = mash.word_from_ratio(29.6)
    run = model.simulate(parameters, word, 2000, found.band, found.code, found.vctrl, c2=parameters.c2)
    errors, _ = model.sampled_loop(parameters, np.array(run.moduli[:2000]), mash.ratio_from_word(word), found.kvco,
                                   up, down)
    measured = run.divider[:2000] - run.reference[:2000]
    late = slice(500, 2000)
    assert np.std(measured[late]) > 50e-12
    assert np.std(measured[late] - errors[late]) < 0.2e-12
    # the static offset that the overlap makes of the mismatch
    assert np.mean(errors[late]) == pytest.approx(np.mean(measured[late]), abs=0.2e-12)


def test_sampled_loop_at_equal_currents_matches_the_linear_loop():
    parameters = model.Parameters.load(PARAMETERS)
    found = jitter.lock_point(parameters)
    word = mash.word_from_ratio(29.6)
    moduli = mash.long_run(word, 4096 + (1 << 17))
    _, phases = model.sampled_loop(parameters, moduli, mash.ratio_from_word(word), found.kvco, found.icp, found.icp)
    sampled = jitter.band_variance(*jitter.phase_density(phases[4096:], F_REF), high=10e6)
    errors = np.cumsum(moduli - mash.ratio_from_word(word))[4095:-1]
    frequency, density = jitter.phase_density(errors, F_REF)
    gain, _ = jitter.transfers(frequency[1:], parameters, found)
    linear = jitter.band_variance(frequency[1:], density[1:] * gain / found.ratio ** 2, high=10e6)
    assert sampled == pytest.approx(linear, rel=0.1)


@pytest.fixture(scope="module")
def folds():
    parameters = model.Parameters.load(PARAMETERS)
    found = jitter.lock_point(parameters)
    moduli = mash.long_run(mash.word_from_ratio(29.6), 4096 + (1 << 17))
    return {mismatch: jitter.mismatch_fold(parameters, found, moduli, found.icp * (1 + mismatch / 2),
                                           found.icp * (1 - mismatch / 2))
            for mismatch in (0.0, 0.01, -0.01, 0.02, 0.05)}


def test_fold_vanishes_at_equal_currents(folds):
    assert folds[0.0].variance == 0.0
    assert folds[0.0].measured == folds[0.0].equal


def test_fold_grows_with_the_mismatch(folds):
    first, second, fifth = (math.sqrt(folds[mismatch].variance) for mismatch in (0.01, 0.02, 0.05))
    assert 0 < first < second < fifth
    assert second / first == pytest.approx(2, rel=0.15)
    assert fifth / first == pytest.approx(5, rel=0.15)


def test_fold_is_the_same_for_either_half_stronger(folds):
    assert folds[-0.01].variance == pytest.approx(folds[0.01].variance, rel=0.1)
    assert folds[0.01].equal == folds[-0.01].equal


def test_fold_reads_the_lock_codes_currents_by_default():
    parameters = model.Parameters.load(PARAMETERS)
    found = jitter.lock_point(parameters)
    parameters = with_currents(parameters, found.code, 1.01 * found.icp, 0.99 * found.icp)
    moduli = mash.long_run(mash.word_from_ratio(29.6), 4096 + (1 << 15))
    default = jitter.mismatch_fold(parameters, found, moduli)
    given = jitter.mismatch_fold(parameters, found, moduli, 1.01 * found.icp, 0.99 * found.icp)
    assert (default.up, default.down) == (1.01 * found.icp, 0.99 * found.icp)
    assert default.variance == given.variance > 0


# printed figures and the saved folder

def test_printed_figures_keep_the_spur_out_of_the_total(monkeypatch):
    found = jitter.Oscillator(3.7e9, 0.43, 1.3e-12, 0.5, 0.25, {"oscillator": 4.0, "bias": 0.4},
                              {"oscillator": 1e8, "bias": 1e8})
    monkeypatch.setattr(jitter, "oscillator", lambda corner, lock, run: found)
    monkeypatch.setattr(jitter, "pump", lambda corner, lock, parameters, errors, run: (
        {"pump": (1e-19, 5e-23), "bias": (1e-22, 1e-24)}, {"both": 5e-10, "up": 4e-11, "down": 4e-11}))
    monkeypatch.setattr(jitter, "divider", lambda corner, lock, run: (5e-16, [1e-26]))
    monkeypatch.setattr(jitter.spice, "corner", lambda: {"temp": 27.0})
    monkeypatch.setattr(jitter, "FOLD_CYCLES", 1 << 15)
    result = jitter.estimate(None, model.Parameters.load(PARAMETERS))
    stream = io.StringIO()
    jitter.print_estimate(result, stream)
    printed = dict(line.split(" = ") for line in stream.getvalue().splitlines()[1:])
    for name in ("jitter_quantization_ps", "jitter_quantization_closed_form_ps", "jitter_fractional_spur_dbc",
                 "jitter_fractional_spur_ps", "jitter_mismatch_fold_ps", "jitter_quantization_equal_currents_ps",
                 "jitter_quantization_measured_currents_ps"):
        assert math.isfinite(float(printed[name]))
    shares = sum(result.variances.values())
    assert float(printed["jitter_ps"]) == pytest.approx(jitter.rms_jitter(shares, result.lock.f_osc) * 1e12, abs=1e-4)
    assert float(printed["jitter_quantization_ps"]) == pytest.approx(
        jitter.rms_jitter(result.variances["quantization"], result.lock.f_osc) * 1e12, abs=1e-4)
    assert float(printed["jitter_fractional_spur_ps"]) > 0
    assert float(printed["jitter_fractional_spur_dbc"]) == pytest.approx(
        10 * math.log10(result.quantization.spur / 2), abs=0.01)


HEADER = "* tt\n.lib models.lib mos_tt\n.option seed=1\n.temp 27\n.param vdd=1.2\n"


def test_saved_folder_gives_its_supply_and_temperature(tmp_path):
    (tmp_path / "header.spice").write_text(HEADER)
    found = jitter.saved(tmp_path)
    assert (found.folder, found.vdd, found.temp) == (tmp_path, 1.2, 27.0)


def test_saved_folder_without_header_or_with_a_garbled_one_fails(tmp_path):
    with pytest.raises(SimulationError):
        jitter.saved(tmp_path)
    (tmp_path / "header.spice").write_text(HEADER.replace(".temp 27", ".temp 2x7"))
    with pytest.raises(MeasureError):
        jitter.saved(tmp_path)
    (tmp_path / "header.spice").write_text(HEADER + ".temp 125\n")
    with pytest.raises(MeasureError):
        jitter.saved(tmp_path)


def test_saved_folder_without_the_decks_outputs_fails(tmp_path):
    (tmp_path / "header.spice").write_text(HEADER)
    with pytest.raises(SimulationError):
        jitter.main([PARAMETERS, "--from-folder", str(tmp_path)])


def test_the_loop_takes_c2_with_its_loads_at_the_lock_point():
    # the filter alone, since the measured file carries its own loads
    parameters = model.Parameters(**(model.Parameters.load(PARAMETERS).to_dict() | {"c2_loaded": None}))
    loaded = model.Parameters(**(parameters.to_dict() | {"c2_loaded": [[0.0, 1.2], [2 * parameters.c2] * 2]}))
    found = jitter.lock_point(loaded)
    assert found.c2 == pytest.approx(2 * parameters.c2)
    doubled = model.Parameters(**(parameters.to_dict() | {"c2": 2 * parameters.c2}))
    frequency = np.array([3e5, 1.5e6, 8e6])
    np.testing.assert_allclose(jitter.transfers(frequency, loaded, found),
                               jitter.transfers(frequency, doubled, jitter.lock_point(doubled)), rtol=1e-12)
    unloaded, _ = jitter.transfers(frequency, parameters, jitter.lock_point(parameters))
    assert abs(jitter.transfers(frequency, loaded, found)[0][-1] / unloaded[-1] - 1) > 0.2
