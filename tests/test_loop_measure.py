from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from medra import design, measure, tuning
from medra.loop import counts_and_signs, cycle_charge, model_error
from medra.spice import SimulationError

VDD = 1.2
ROOT = Path(__file__).resolve().parent.parent


# calibration rule

def test_gain_target_at_the_nominal_gain():
    assert design.gain_target() == round(32768 * design.KVCO_NOMINAL * 0.10 / (29.6 * (1 - 0.0025) * 125e6))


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


C1 = 35e-12
C2 = 1.5e-12


def loop_waves(moduli, late, jump_sign=1, count_slip=None, ripple=0.0, ripple_phase=0.0, charge=5e-15, drift=0.0):
    """A divider that counts the given moduli of a 3.7 GHz oscillator, one cycle late on the modulus.

    Each correction puts `charge` into C2, with the sign of the error times jump_sign, while a current
    `drift` flows from C1 into C2 through R1 the whole time.
    """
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
    edges = edges[edges < time[-1] - 4.5e-9]
    references = edges - late
    waves = {"time": time, "v(xtop.outp)": 0.4 * osc, "v(xtop.outn)": -0.4 * osc,
             "v(div)": square(time, edges, 1e-9), "v(ref)": square(time, references, 4e-9)}
    for bit in range(6):
        level = np.zeros_like(time)
        for edge, modulus in zip(edges, moduli):
            level[time >= edge + 0.5e-9] = VDD * ((modulus >> bit) & 1)
        waves[f"v(n{bit})"] = level
    vctrl = 0.55 + drift * time / C2 + ripple * np.sin(2 * np.pi * time / period + ripple_phase)
    for edge in edges:
        vctrl[time >= edge + 0.5e-9] += jump_sign * np.sign(late) * charge / C2
    waves["v(vctrl)"] = vctrl
    waves["v(xtop.vc1)"] = 0.55 - drift * time / C1
    return waves, release


def test_counts_match_the_moduli():
    waves, release = loop_waves([29, 30, 28, 31, 29, 30, 29, 30, 30, 28, 29, 31], late=150e-12)
    _, _, _, checked, count_errors, signs, sign_errors, least = counts_and_signs(waves, VDD, release, C1, C2)
    assert checked >= 8 and count_errors == 0
    assert signs >= 8 and sign_errors == 0
    assert least == pytest.approx(5e-15, rel=1e-3)


def test_a_slipped_count_is_caught():
    waves, release = loop_waves([29, 30, 28, 31, 29, 30, 29, 30, 30, 28, 29, 31], late=150e-12, count_slip=4)
    _, _, _, _, count_errors, _, _, _ = counts_and_signs(waves, VDD, release, C1, C2)
    assert count_errors >= 1


@pytest.mark.parametrize("late", [150e-12, -150e-12])
def test_a_correction_of_the_wrong_sign_is_caught(late):
    moduli = [29, 30, 28, 31, 29, 30, 29, 30, 30, 28, 29, 31]
    waves, release = loop_waves(moduli, late=late)
    assert counts_and_signs(waves, VDD, release, C1, C2)[6] == 0
    waves, release = loop_waves(moduli, late=late, jump_sign=-1)
    _, _, _, _, _, signs, sign_errors, _ = counts_and_signs(waves, VDD, release, C1, C2)
    assert sign_errors == signs > 0


@pytest.mark.parametrize("late", [150e-12, -150e-12])
@pytest.mark.parametrize("ripple_phase", [0.0, 1.6, 3.1, 4.7])
def test_signs_read_through_the_oscillator_ripple(late, ripple_phase):
    """A 5 mV ripple at the oscillator's frequency, about 1.5 times each 3.3 mV correction, leaves every sign
    right."""
    moduli = [29, 30, 28, 31, 29, 30, 29, 30, 30, 28, 29, 31]
    waves, release = loop_waves(moduli, late=late, ripple=5e-3, ripple_phase=ripple_phase)
    _, _, _, _, _, signs, sign_errors, _ = counts_and_signs(waves, VDD, release, C1, C2)
    assert signs >= 8 and sign_errors == 0
    waves, release = loop_waves(moduli, late=late, jump_sign=-1, ripple=5e-3, ripple_phase=ripple_phase)
    _, _, _, _, _, signs, sign_errors, _ = counts_and_signs(waves, VDD, release, C1, C2)
    assert sign_errors == signs > 0


@pytest.mark.parametrize("late", [150e-12, -150e-12])
def test_signs_follow_the_net_charge_while_c1_moves_vctrl(late):
    """2 uA from C1 into C2 lifts vctrl by 10.7 mV a cycle, more than each 5 fC correction moves it, so vctrl
    rises in every cycle while the net charge keeps the error's sign."""
    moduli = [29, 30, 28, 31, 29, 30, 29, 30, 30, 28, 29, 31]
    waves, release = loop_waves(moduli, late=late, drift=2e-6)
    _, _, _, _, _, signs, sign_errors, least = counts_and_signs(waves, VDD, release, C1, C2)
    assert signs >= 8 and sign_errors == 0
    assert least == pytest.approx(5e-15, rel=1e-3)
    waves, release = loop_waves(moduli, late=late, jump_sign=-1, drift=2e-6)
    _, _, _, _, _, signs, sign_errors, _ = counts_and_signs(waves, VDD, release, C1, C2)
    assert sign_errors == signs > 0


def test_cycle_charge_of_known_steps():
    period = 1 / 3.7e9
    time = np.arange(0, 20e-9, period / 40)
    osc = measure.crossings(time, np.sin(2 * np.pi * time / period), 0.0)
    vctrl = np.where(time > 10e-9, 0.552, 0.550)
    vc1 = np.where(time > 11e-9, 0.5495, 0.5500)
    charge = cycle_charge(time, vctrl, vc1, osc, C1, C2, 6e-9, 14e-9)
    assert charge == pytest.approx(C2 * 2e-3 - C1 * 0.5e-3, rel=1e-6)
    swapped = cycle_charge(time, vc1, vctrl, osc, C1, C2, 6e-9, 14e-9)
    assert swapped == pytest.approx(-C2 * 0.5e-3 + C1 * 2e-3, rel=1e-6)
    # twice C1 moves the charge by exactly the C1 term
    doubled = cycle_charge(time, vctrl, vc1, osc, 2 * C1, C2, 6e-9, 14e-9)
    assert doubled - charge == pytest.approx(-C1 * 0.5e-3, rel=1e-6)


def test_cycle_charge_needs_the_whole_cycle_and_finite_voltages():
    period = 1 / 3.7e9
    time = np.arange(0, 20e-9, period / 40)
    osc = measure.crossings(time, np.sin(2 * np.pi * time / period), 0.0)
    flat = np.full_like(time, 0.55)
    with pytest.raises(SimulationError):
        cycle_charge(time, flat, flat, osc, C1, C2, 15e-9, 23e-9)
    with pytest.raises(SimulationError):
        cycle_charge(time, flat, np.where(time > 8e-9, np.nan, 0.55), osc, C1, C2, 6e-9, 14e-9)
    with pytest.raises(SimulationError):
        cycle_charge(time, flat, flat, osc[osc < 7e-9], C1, C2, 6e-9, 14e-9)


def test_counts_need_divider_edges_and_clean_bits():
    waves, release = loop_waves([29, 30, 28, 31, 29, 30, 29, 30, 30, 28, 29, 31], late=150e-12)
    silent = dict(waves, **{"v(div)": np.zeros_like(waves["time"])})
    with pytest.raises(SimulationError):
        counts_and_signs(silent, VDD, release, C1, C2)
    floating = dict(waves, **{"v(n3)": np.full_like(waves["time"], VDD / 2)})
    with pytest.raises(SimulationError):
        counts_and_signs(floating, VDD, release, C1, C2)
    for name in ("v(n0)", "v(xtop.vc1)"):
        with pytest.raises(SimulationError):
            counts_and_signs({key: value for key, value in waves.items() if key != name}, VDD, release, C1, C2)
    with pytest.raises(SimulationError):
        counts_and_signs(waves, VDD, release, C1, 0.0)
    short = {key: value[waves["time"] < 92e-9] for key, value in waves.items()}
    with pytest.raises(SimulationError):
        counts_and_signs(short, VDD, release, C1, C2)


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

# the gain whose rise over the 0.145 V between taps equals the nominal gain's over one nominal chord
STEEP = design.KVCO_NOMINAL * design.CHORD_SPAN_NOMINAL / 0.145


def oscillator(vctrl):
    """A band that gains STEEP up to 0.55 V and 40 MHz/V above, at 3.695 GHz on the mid tap (0.38 V), so
    the lock count falls on the low chord."""
    vctrl = np.asarray(vctrl, dtype=float)
    return 3.695e9 + STEEP * (np.minimum(vctrl, 0.55) - 0.38) + 40e6 * np.maximum(vctrl - 0.55, 0)


def banded(band, vctrl):
    """Bands 30 MHz apart, band 9 being oscillator()."""
    return float(oscillator(vctrl)) - 30e6 * (band - 9)


@pytest.fixture
def counted(monkeypatch):
    from medra import characterise, loop, spur
    calls = []

    def early_count(corner, band, vctrl):
        calls.append(("early", band, vctrl))
        return banded(band, vctrl) * (1 - 5e-4)

    def tuning(corner, name, bands, points, keep_tank=False):
        calls.append((name, tuple(points), keep_tank))
        return {bands[0]: [banded(bands[0], point) for point in points]}

    levels = {"tap_low": 0.81, "tap_high": 0.84}
    monkeypatch.setattr(spur, "early_count", early_count)
    monkeypatch.setattr(characterise, "tuning", tuning)
    monkeypatch.setattr(characterise, "tank_common_mode",
                        lambda corner, name, band, count: levels[name] + (band - 9) + (count - 1))
    return loop, calls


def test_pump_code_comes_from_the_counts_at_the_taps(counted):
    loop, calls = counted
    taps = [0.235, 0.38, 0.525]
    with ThreadPoolExecutor(3) as pool:
        band, code, at_taps, counts, tank_cm, curve, searched, exact = loop.lock_band(None, taps, pool)
    assert band == 9
    assert at_taps == pytest.approx(oscillator(taps))
    assert counts == [design.edge_count(float(frequency), design.search_ratio()) for frequency in oscillator(taps)]
    assert code == design.pump_code(*counts)
    # the seven-point curve holds its first value below 0.25 V, which would read the low tap high
    whole = oscillator(design.TUNING_POINTS)
    interpolated = [design.edge_count(float(np.interp(tap, design.TUNING_POINTS, whole)), design.search_ratio())
                    for tap in taps]
    assert design.pump_code(*interpolated) != code
    assert ("tap_low", (0.235,), True) in calls and ("tap_high", (0.525,), True) in calls
    assert tank_cm == pytest.approx(0.825)
    # the tuning point above the mid tap runs beside the taps
    assert curve == {2: pytest.approx(float(oscillator(0.45)))}
    assert ("curve_v2", (0.45,), False) in calls


def test_the_search_counts_far_bands_early_and_the_picked_band_in_full(counted):
    loop, calls = counted
    with ThreadPoolExecutor(3) as pool:
        band, _, _, _, _, _, searched, exact = loop.lock_band(None, [0.235, 0.38, 0.525], pool)
    assert band == 9 and 9 in exact
    assert searched[9] == pytest.approx(banded(9, 0.38))
    assert ("search_b9", (0.38,), False) in calls
    early = {call[1] for call in calls if call[0] == "early"}
    assert early and 9 not in early and all(call[2] == 0.38 for call in calls if call[0] == "early")
    assert all(abs(searched[other] - banded(other, 0.38) * (1 - 5e-4)) < 1 for other in early - exact)
    # every early count lies at least 0.3% from the target
    target = design.search_ratio() * design.F_REF
    assert all(abs(searched[other] - target) >= 3e-3 * target for other in set(searched) - exact)


def test_a_band_that_does_not_rise_across_the_taps_fails(counted, monkeypatch):
    from medra import characterise
    loop, _ = counted
    monkeypatch.setattr(characterise, "tuning",
                        lambda corner, name, bands, points, keep_tank=False: {bands[0]: [3.9e9 - 1e8 * points[0]]})
    with pytest.raises(SimulationError), ThreadPoolExecutor(3) as pool:
        loop.lock_band(None, [0.235, 0.38, 0.525], pool)


# the lock band's curve at the tuning points that the runs need

def bent(vctrl):
    """A band that bends at every tuning point, so that fits on fewer points differ wherever they can."""
    vctrl = np.asarray(vctrl, dtype=float)
    return 3.6e9 + 200e6 * vctrl - 80e6 * vctrl ** 2 + 1e6 * np.sin(31 * vctrl)


@pytest.mark.parametrize("low, high, indices", [
    (0.3711, 0.5057, [0, 1, 2, 3, 4]),
    (0.46, 0.54, [1, 2, 3, 4]),
    (0.45, 0.45, [1, 2, 3, 4]),
    (0.10, 0.22, [0, 1, 2]),
    (0.80, 0.95, [4, 5, 6]),
    (0.20, 0.90, [0, 1, 2, 3, 4, 5, 6]),
])
def test_curve_indices_cover_the_span_and_one_point_beyond(low, high, indices):
    from medra.loop import curve_indices, exact_span
    assert curve_indices(low, high) == indices
    start, stop = exact_span(indices)
    assert start <= low and high <= stop


def test_exact_span_is_open_only_at_the_ends_of_the_grid():
    from medra.loop import exact_span
    assert exact_span([0, 1, 2, 3, 4]) == (-np.inf, 0.55)
    assert exact_span([1, 2, 3, 4]) == (0.45, 0.55)
    assert exact_span([4, 5, 6]) == (0.75, np.inf)


@pytest.mark.parametrize("indices", [[0, 1, 2, 3, 4], [1, 2, 3, 4], [2, 3, 4, 5, 6], [0, 1, 2]])
def test_a_curve_on_fewer_points_is_the_whole_fit_over_its_exact_span(indices):
    from medra import model
    from medra.loop import exact_span
    points = [design.TUNING_POINTS[index] for index in indices]
    whole = model.Curve(design.TUNING_POINTS, bent(design.TUNING_POINTS))
    part = model.Curve(points, bent(points))
    low, high = exact_span(indices)
    inside = np.linspace(max(low, 0.1), min(high, 1.0), 801)
    assert np.array_equal(part(inside), whole(inside))
    assert np.array_equal(np.interp(inside, points, bent(points)),
                          np.interp(inside, design.TUNING_POINTS, bent(design.TUNING_POINTS)))
    # one segment further in, on a side that the grid goes on, the fits part
    outside = [voltage for voltage in (low - 0.05, high + 0.05) if np.isfinite(voltage)]
    assert outside and not np.allclose(part(outside), whole(outside), rtol=0, atol=1.0)


def test_lock_point_is_the_whole_curves_interpolation():
    from medra.loop import lock_point
    frequencies = bent(design.TUNING_POINTS)
    curve = {1: frequencies[1], 2: frequencies[2], 3: frequencies[3]}
    for target in (frequencies[1] + 1e6, frequencies[2], 0.5 * (frequencies[2] + frequencies[3])):
        assert lock_point(curve, target) == float(np.interp(target, frequencies, design.TUNING_POINTS))
    assert lock_point(curve, frequencies[3] + 1e6) is None
    assert lock_point({1: frequencies[1], 3: frequencies[3]}, frequencies[2]) is None


def test_chord_point_reads_and_extends_the_taps_chords():
    from medra.loop import chord_point
    taps, at_taps = [0.3, 0.4, 0.5], [3.60e9, 3.70e9, 3.75e9]
    assert chord_point(taps, at_taps, 3.65e9) == pytest.approx(0.35)
    assert chord_point(taps, at_taps, 3.725e9) == pytest.approx(0.45)
    assert chord_point(taps, at_taps, 3.80e9) == pytest.approx(0.6)
    assert chord_point(taps, at_taps, 3.55e9) == pytest.approx(0.25)


@pytest.fixture
def grid(monkeypatch):
    from medra import loop
    measured = []

    def curve_points(corner, band, indices, name="curve"):
        measured.extend(indices)
        return {index: float(bent(design.TUNING_POINTS[index])) for index in indices}

    monkeypatch.setattr(loop, "curve_points", curve_points)
    return loop, measured


def test_lock_bracket_measures_the_points_around_the_lock_point(grid):
    loop, measured = grid
    frequencies = bent(design.TUNING_POINTS)
    target = 0.3 * frequencies[2] + 0.7 * frequencies[3]
    assert loop.lock_bracket(None, 6, {2: frequencies[2]}, target, 0.47) == {3: frequencies[3]}
    assert measured == [3]


@pytest.mark.parametrize("estimate", [0.28, 0.84])
def test_lock_bracket_walks_from_a_wrong_estimate(grid, estimate):
    loop, measured = grid
    frequencies = bent(design.TUNING_POINTS)
    target = 0.5 * (frequencies[3] + frequencies[4])
    found = loop.lock_bracket(None, 6, {}, target, estimate)
    assert 3 in found and 4 in found
    assert loop.lock_point(found, target) == float(np.interp(target, frequencies, design.TUNING_POINTS))


def test_lock_bracket_fails_beyond_the_window(grid):
    loop, _ = grid
    with pytest.raises(SimulationError):
        loop.lock_bracket(None, 6, {}, float(bent(0.9)), 0.8)
    with pytest.raises(SimulationError):
        loop.lock_bracket(None, 6, {}, float(bent(0.2)), 0.3)


def test_curve_lists_need_consecutive_points():
    from medra.loop import curve_lists
    assert curve_lists({3: 3.72e9, 2: 3.70e9}) == ([0.45, 0.55], [3.70e9, 3.72e9])
    with pytest.raises(SimulationError):
        curve_lists({1: 3.68e9, 3: 3.72e9})
    with pytest.raises(SimulationError):
        curve_lists({})


def test_oscillator_model_lists_the_points_in_order():
    from medra.loop import oscillator_model
    text = oscillator_model([0.35, 0.45, 0.55], [3.685491234e9, 3.70527e9, 3.72239e9])
    assert "cntl_array=[3.500000000000000e-01 4.500000000000000e-01 5.500000000000000e-01]" in text
    assert "freq_array=[3.685490000000000e+09 3.705270000000000e+09 3.722390000000000e+09]" in text
    assert text.startswith(".model oscillator d_osc(")
    with pytest.raises(SimulationError):
        oscillator_model([0.35, 0.45], [3.70527e9, 3.68549e9])
    with pytest.raises(SimulationError):
        oscillator_model([0.45], [3.70527e9])


def test_blocks_measure_the_pump_at_its_code_and_the_loads_around_vctrl(monkeypatch):
    from medra import characterise, loop
    calls = {}

    def pump(corner, codes, vctrl):
        calls["pump"] = (list(codes), vctrl)
        return {code: (80e-6 + code * 1e-6, 81e-6 + code * 1e-6) for code in codes}

    def loads(corner, band, code, tank_cm, points):
        calls["loads"] = list(points)
        return [(2e4, 35e-12, 1e-12 + point * 1e-12, 0.0) for point in points]

    monkeypatch.setattr(characterise, "pump", pump)
    monkeypatch.setattr(characterise, "filter_values", lambda corner: (2e4, 35e-12, 1e-12))
    monkeypatch.setattr(characterise, "filter_loads", loads)
    monkeypatch.setattr(characterise, "reset_width", lambda corner: 555e-12)
    (up, down), _, loaded, width = loop.blocks(None, 6, 9, 0.4234, 0.824)
    assert calls == {"pump": ([9], 0.4234), "loads": [0.35, 0.45]}
    assert (up, down) == pytest.approx((89e-6, 90e-6))
    assert loaded == {1: pytest.approx(1.35e-12), 2: pytest.approx(1.45e-12)}
    assert width == 555e-12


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
