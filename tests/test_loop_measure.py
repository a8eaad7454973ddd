from pathlib import Path

import numpy as np
import pytest

from medra import design, tuning
from medra.loop import counts_and_signs, model_error
from medra.spice import SimulationError

VDD = 1.2
ROOT = Path(__file__).resolve().parent.parent


# calibration rule

def test_gain_target_at_the_nominal_gain():
    assert design.gain_target() == round(32768 * 212e6 * 0.10 / (29.6 * (1 - 0.0025) * 125e6))


def test_search_aims_at_the_spread_centre():
    assert design.search_ratio(29.6) == pytest.approx(29.526)


def test_pump_code_follows_the_gain():
    target = design.gain_target()
    lock = 32768
    assert design.pump_code(lock - target // 2, lock + target // 2, lock + 3 * target) == 8
    assert design.pump_code(lock - 3 * target, lock - target // 2, lock + target // 2) == 8
    assert design.pump_code(lock - 5, lock + round(target * 24 / 20) - 5, lock + 9999) == 4
    assert design.pump_code(lock - 9999, lock - 5, lock + round(target * 24 / 28) - 5) == 12


def test_pump_code_reads_the_chord_that_holds_the_lock_count():
    target = design.gain_target()
    lock = 32768
    # steep below mid, flat above: the code follows whichever chord the lock count lies on
    steep, flat = round(target * 24 / 20), round(target * 24 / 28)
    assert design.pump_code(lock - steep + 10, lock + 10, lock + 10 + flat) == 4
    assert design.pump_code(lock - steep - 10, lock - 10, lock - 10 + flat) == 12


def test_pump_code_fails_out_of_range_or_with_no_gain():
    target = design.gain_target()
    lock = 32768
    assert design.pump_code(lock - 10, lock - 10, lock - 10) is None
    assert design.pump_code(lock + target, lock - 10, lock) is None
    assert design.pump_code(lock - 10, lock - 10 + 4 * target, lock + 5 * target) is None
    assert design.pump_code(lock - 10, lock - 10 + target // 4, lock + target) is None


def test_edge_count_of_a_known_frequency():
    assert design.edge_count(29.6 * 125e6) == 32768
    assert design.edge_count(2 * 29.6 * 125e6) == 65536


# count and sign check of the transistor run

def square(time, edges, width):
    wave = np.zeros_like(time)
    for edge in edges:
        wave[(time >= edge) & (time < edge + width)] = VDD
    return wave


def loop_waves(moduli, late, jump_sign=1, count_slip=None, ripple=0.0, ripple_phase=0.0):
    """A divider that counts the given moduli of a 3.7 GHz oscillator, one cycle late on the modulus."""
    period = 1 / 3.7e9
    time = np.arange(0, 100e-9, period / 40)
    osc = np.sin(2 * np.pi * time / period)
    release = 2e-9
    edges = [release + 29 * period]
    for index, modulus in enumerate(moduli):
        applied = moduli[index - 1] if index else 29
        if count_slip == index:
            applied += 1
        edges.append(edges[-1] + applied * period)
    edges = np.array(edges)
    edges = edges[edges < time[-1] - 3e-9]
    references = edges - late
    waves = {"time": time, "v(xtop.outp)": 0.4 * osc, "v(xtop.outn)": -0.4 * osc,
             "v(div)": square(time, edges, 1e-9), "v(ref)": square(time, references, 4e-9)}
    for bit in range(6):
        level = np.zeros_like(time)
        for edge, modulus in zip(edges, moduli):
            level[time >= edge + 0.5e-9] = VDD * ((modulus >> bit) & 1)
        waves[f"v(n{bit})"] = level
    vctrl = np.full_like(time, 0.55) + ripple * np.sin(2 * np.pi * time / period + ripple_phase)
    for edge in edges:
        vctrl[time >= edge + 0.5e-9] += jump_sign * np.sign(late) * 1e-3
    waves["v(vctrl)"] = vctrl
    return waves, release


def test_counts_match_the_moduli():
    waves, release = loop_waves([29, 30, 28, 31, 29, 30, 29, 30, 30, 28, 29, 31], late=150e-12)
    _, _, _, checked, count_errors, signs, sign_errors = counts_and_signs(waves, VDD, release)
    assert checked >= 8 and count_errors == 0
    assert signs >= 8 and sign_errors == 0


def test_a_slipped_count_is_caught():
    waves, release = loop_waves([29, 30, 28, 31, 29, 30, 29, 30, 30, 28, 29, 31], late=150e-12, count_slip=4)
    _, _, _, _, count_errors, _, _ = counts_and_signs(waves, VDD, release)
    assert count_errors >= 1


@pytest.mark.parametrize("late", [150e-12, -150e-12])
def test_a_correction_of_the_wrong_sign_is_caught(late):
    moduli = [29, 30, 28, 31, 29, 30, 29, 30, 30, 28, 29, 31]
    waves, release = loop_waves(moduli, late=late)
    assert counts_and_signs(waves, VDD, release)[6] == 0
    waves, release = loop_waves(moduli, late=late, jump_sign=-1)
    _, _, _, _, _, signs, sign_errors = counts_and_signs(waves, VDD, release)
    assert sign_errors == signs > 0


@pytest.mark.parametrize("late", [150e-12, -150e-12])
@pytest.mark.parametrize("ripple_phase", [0.0, 1.6, 3.1, 4.7])
def test_signs_read_through_the_oscillator_ripple(late, ripple_phase):
    """A 5 mV ripple at the oscillator's frequency, five times each 1 mV correction, leaves every sign right."""
    moduli = [29, 30, 28, 31, 29, 30, 29, 30, 30, 28, 29, 31]
    waves, release = loop_waves(moduli, late=late, ripple=5e-3, ripple_phase=ripple_phase)
    _, _, _, _, _, signs, sign_errors = counts_and_signs(waves, VDD, release)
    assert signs >= 8 and sign_errors == 0
    waves, release = loop_waves(moduli, late=late, jump_sign=-1, ripple=5e-3, ripple_phase=ripple_phase)
    _, _, _, _, _, signs, sign_errors = counts_and_signs(waves, VDD, release)
    assert sign_errors == signs > 0


def test_counts_need_divider_edges_and_clean_bits():
    waves, release = loop_waves([29, 30, 28, 31, 29, 30, 29, 30, 30, 28, 29, 31], late=150e-12)
    silent = dict(waves, **{"v(div)": np.zeros_like(waves["time"])})
    with pytest.raises(SimulationError):
        counts_and_signs(silent, VDD, release)
    floating = dict(waves, **{"v(n3)": np.full_like(waves["time"], VDD / 2)})
    with pytest.raises(SimulationError):
        counts_and_signs(floating, VDD, release)
    with pytest.raises(KeyError):
        counts_and_signs({key: value for key, value in waves.items() if key != "v(n0)"}, VDD, release)


# tuning log

def tuning_log(path, skip=None, band_step=30e6):
    lines = []
    for band in range(16):
        for point, vtune in enumerate(design.TUNING_POINTS):
            name = f"f_b{band:02d}_v{point}"
            if name != skip:
                lines.append(f"{name} = {3.9e9 - band * band_step + 120e6 * (vtune - 0.55):.6e}")
        lines.append(f"kvco_b{band:02d} = 1.2e8")
    path.write_text("\n".join(lines) + "\n")
    return path


def test_tuning_log_read_back(tmp_path):
    curves, kvco = tuning.read_curves(tuning_log(tmp_path / "run.log"))
    assert curves[0][3] == pytest.approx(3.9e9)
    assert curves[15][3] == pytest.approx(3.9e9 - 15 * 30e6)
    assert curves[4][6] - curves[4][0] == pytest.approx(120e6 * 0.6)
    assert kvco[7] == pytest.approx(1.2e8)


def test_tuning_log_missing_or_broken(tmp_path):
    with pytest.raises(SimulationError):
        tuning.read_curves(tmp_path / "none.log")
    with pytest.raises(SimulationError):
        tuning.read_curves(tuning_log(tmp_path / "cut.log", skip="f_b09_v4"))
    broken = tuning_log(tmp_path / "broken.log")
    broken.write_text(broken.read_text() + "Error: simulation(s) aborted\n")
    with pytest.raises(SimulationError):
        tuning.read_curves(broken)


# model against the settling run

def model_step(lead):
    from medra import model
    parameters = model.Parameters.load(ROOT / "tests/cases/parameters_tt.json")
    band, code, vctrl = 7, 2, 0.6
    times, frequencies = model.step_trajectory(parameters, band, code, vctrl, design.N_NOMINAL, design.N_STEP,
                                               0.3e-9, 1e-6)
    # the same trajectory as the settling run reports it, timed from a release `lead` before the first edge
    measured = (times[:-2] - 1 / design.F_REF + lead, frequencies[:-2])
    return parameters, (band, code, vctrl), measured


def test_model_error_of_the_model_itself_is_zero():
    parameters, (band, code, vctrl), measured = model_step(lead=4.5e-9)
    error = model_error(parameters, band, code, vctrl, 0.3e-9, 4.5e-9, (measured[0][:100], measured[1][:100]))
    assert error == pytest.approx(0, abs=1e-6)


def test_model_error_sees_a_doubled_step():
    parameters, (band, code, vctrl), (times, frequencies) = model_step(lead=4.5e-9)
    start = design.N_NOMINAL * design.F_REF
    doubled = start + 2 * (frequencies - start)
    error = model_error(parameters, band, code, vctrl, 0.3e-9, 4.5e-9, (times, doubled))
    assert error > 50


def test_model_error_needs_the_model_to_cover_the_measurement():
    parameters, (band, code, vctrl), (times, frequencies) = model_step(lead=4.5e-9)
    with pytest.raises(ValueError):
        model_error(parameters, band, code, vctrl, 0.3e-9, -1e-6, (times, frequencies))


# lock band and pump code as the logic finds them

def oscillator(vctrl):
    """A band that gains 150 MHz/V up to 0.55 V and 40 MHz/V above, at 3.695 GHz on the mid tap (0.38 V), so
    the lock count falls on the low chord."""
    vctrl = np.asarray(vctrl, dtype=float)
    return 3.695e9 + 150e6 * (np.minimum(vctrl, 0.55) - 0.38) + 40e6 * np.maximum(vctrl - 0.55, 0)


@pytest.fixture
def counted(monkeypatch):
    from medra import characterise, loop
    calls = []

    def search(corner, target, vctrl, workers=1):
        calls.append(("search", vctrl, workers))
        return 9, {9: float(oscillator(vctrl)), 8: float(oscillator(vctrl)) + 30e6}

    def tuning(corner, name, bands, points, keep_tank=False):
        calls.append((name, tuple(points), keep_tank))
        return {bands[0]: [float(oscillator(point)) for point in points]}

    monkeypatch.setattr(characterise, "search_band", search)
    monkeypatch.setattr(characterise, "tuning", tuning)
    monkeypatch.setattr(characterise, "tank_common_mode", lambda corner, name, band, count: (name, band, count))
    return loop, calls


def test_pump_code_comes_from_the_counts_at_the_taps(counted):
    loop, calls = counted
    taps = [0.235, 0.38, 0.525]
    band, code, curve, at_taps, counts, tank_cm = loop.lock_band(None, taps)
    assert band == 9
    assert at_taps == pytest.approx(oscillator(taps))
    assert counts == [design.edge_count(float(frequency), design.search_ratio()) for frequency in oscillator(taps)]
    assert code == design.pump_code(*counts)
    # the seven-point curve holds its first value below 0.25 V, which would read the low tap high
    interpolated = [design.edge_count(float(np.interp(tap, design.TUNING_POINTS, curve)), design.search_ratio())
                    for tap in taps]
    assert design.pump_code(*interpolated) != code
    assert curve == pytest.approx(oscillator(design.TUNING_POINTS))
    assert ("tap_counts", (0.235, 0.525), True) in calls
    assert ("search", 0.38, loop.WORKERS) in calls
    assert tank_cm == ("tap_counts", 9, 2)


def test_a_band_that_does_not_rise_across_the_taps_fails(counted, monkeypatch):
    from medra import characterise
    loop, _ = counted
    monkeypatch.setattr(characterise, "search_band", lambda corner, target, vctrl, workers=1: (9, {9: 3.9e9}))
    with pytest.raises(SimulationError):
        loop.lock_band(None, [0.235, 0.38, 0.525])


# pump code of the logic itself

@pytest.mark.parametrize("counts", [(32700, 32750, 32890), (32600, 32780, 32930), (32740, 32788, 32900)])
def test_logic_pump_code_follows_the_rule(tmp_path, counts):
    from medra.loop import logic_pump_code
    assert logic_pump_code(tmp_path, counts) == design.pump_code(*counts)


def test_logic_pump_code_tells_codes_apart(tmp_path):
    from medra.loop import logic_pump_code
    target = design.gain_target()
    steep, shallow = round(24 * target / 20), round(24 * target / 28)
    assert logic_pump_code(tmp_path, (32700, 32700 + steep, 32800 + steep)) == 4
    assert logic_pump_code(tmp_path, (32700, 32700 + shallow, 32800 + shallow)) == 12


def test_logic_pump_code_of_a_failed_calibration(tmp_path):
    from medra.loop import logic_pump_code
    assert logic_pump_code(tmp_path, (32800, 32790, 32780)) is None


def test_logic_pump_code_without_its_logic_fails(tmp_path, monkeypatch):
    from medra import loop
    monkeypatch.setattr(loop, "GAIN_CALIBRATION", [tmp_path / "missing.sv"])
    with pytest.raises(SimulationError):
        loop.logic_pump_code(tmp_path, (32700, 32750, 32890))
