import re
import tomllib
from pathlib import Path

import numpy as np
import pytest

from medra import characterise, design, jitter, jitter_bench, model
from medra.spice import SimulationError

ROOT = Path(__file__).resolve().parent.parent
PARAMETERS = ROOT / "tests/cases/parameters_tt.json"


# control voltages around a point

def test_points_are_centred_and_evenly_spaced():
    assert jitter_bench.around(0.4234, 3, 0.05) == pytest.approx([0.373, 0.423, 0.473], abs=1e-12)
    points = jitter_bench.around(0.61, 4, 0.04)
    assert points == pytest.approx([0.55, 0.59, 0.63, 0.67], abs=1e-12)
    assert np.allclose(np.diff(points), 0.04)


# first guess of the lock point

def test_guess_reads_the_pair_that_holds_the_target_in_either_order():
    voltages = [0.3, 0.4, 0.5]
    frequencies = [3.60e9, 3.64e9, 3.70e9]
    assert jitter_bench.lock_guess(voltages, frequencies, 3.62e9) == pytest.approx(0.35)
    assert jitter_bench.lock_guess(voltages, frequencies, 3.67e9) == pytest.approx(0.45)
    assert jitter_bench.lock_guess(voltages[::-1], frequencies[::-1], 3.67e9) == pytest.approx(0.45)


def test_guess_goes_straight_on_past_the_end_points():
    voltages = [0.3, 0.4, 0.5]
    frequencies = [3.60e9, 3.64e9, 3.70e9]
    assert jitter_bench.lock_guess(voltages, frequencies, 3.76e9) == pytest.approx(0.6)
    assert jitter_bench.lock_guess(voltages, frequencies, 3.58e9) == pytest.approx(0.25)


def test_guess_on_a_band_that_does_not_rise_fails():
    with pytest.raises(SimulationError):
        jitter_bench.lock_guess([0.3, 0.4, 0.5], [3.60e9, 3.60e9, 3.70e9], 3.65e9)
    with pytest.raises(SimulationError):
        jitter_bench.lock_guess([0.3], [3.60e9], 3.65e9)


# lock point and gain on the points around it

def test_lock_point_and_gain_of_a_straight_band():
    points = [0.37, 0.42, 0.47]
    frequencies = [3.7e9 + 200e6 * (point - 0.43) for point in points]
    vctrl, kvco = jitter_bench.local_curve(points, frequencies, 3.7e9)
    assert vctrl == pytest.approx(0.43, abs=1e-5)
    assert kvco == pytest.approx(200e6, rel=1e-6)


def test_gain_follows_the_side_of_the_lock_point():
    points = [0.37, 0.42, 0.47]
    frequencies = [3.690e9, 3.700e9, 3.720e9]
    low, low_gain = jitter_bench.local_curve(points, frequencies, 3.695e9)
    high, high_gain = jitter_bench.local_curve(points, frequencies, 3.710e9)
    assert low < 0.42 < high
    assert high_gain > 1.5 * low_gain


def test_lock_point_outside_the_points_or_a_falling_band_fails():
    points = [0.37, 0.42, 0.47]
    with pytest.raises(SimulationError):
        jitter_bench.local_curve(points, [3.60e9, 3.62e9, 3.64e9], 3.7e9)
    with pytest.raises(SimulationError):
        jitter_bench.local_curve(points, [3.72e9, 3.70e9, 3.68e9], 3.7e9)
    with pytest.raises(jitter.JitterError):
        jitter_bench.local_curve([0.05, 0.1, 0.15], [3.68e9, 3.70e9, 3.72e9], 3.7e9)


# calibration

def test_calibration_takes_the_chord_that_holds_the_lock_count():
    centre = design.search_ratio() * design.F_REF
    # rise over one chord at the nominal gain
    chord = design.KVCO_NOMINAL * design.CHORD_SPAN_NOMINAL
    at_taps = [centre + 1e6 - chord, centre + 1e6, centre + 1e6 + chord]
    counts, code = jitter_bench.calibration(at_taps)
    assert counts == [design.edge_count(frequency, design.search_ratio()) for frequency in at_taps]
    assert code == design.pump_code(*counts)
    # with the mid tap above the lock count the lower chord is read and the upper one does not matter
    assert jitter_bench.calibration([centre + 1e6 - 1.3 * chord, centre + 1e6, centre + 1e6 + chord])[1] < code
    assert jitter_bench.calibration([centre + 1e6 - chord, centre + 1e6, centre + 1e6 + 1.4 * chord])[1] == code
    assert jitter_bench.calibration([centre + 1e6 - chord, centre - 1e6, centre + 1e6 + 1.4 * chord])[1] < code


def test_calibration_that_fails_or_taps_that_do_not_rise_fail():
    centre = design.search_ratio() * design.F_REF
    with pytest.raises(SimulationError):
        jitter_bench.calibration([centre - 1e6, centre + 1e5, centre + 1e6])
    with pytest.raises(SimulationError):
        jitter_bench.calibration([centre + 20e6, centre, centre + 40e6])


# the band that the measured search picks

def test_measured_search_picks_the_models_band():
    parameters = model.Parameters.load(PARAMETERS)
    curves = model.tuning(parameters)
    for shift in (-30e6, 0.0, 17e6, 45e6):
        def frequency(band):
            return float(curves[band](parameters.taps[1])) + shift

        picked = characterise.band_search(frequency, design.search_ratio() * design.F_REF)
        shifted = [[vctrl, list(np.asarray(values) + shift)] for vctrl, values in parameters.curves]
        expected = model.search_band(model.Parameters(**(parameters.to_dict() | {"curves": shifted})), design.N_NOMINAL)
        assert picked == expected


# parameters and lock point

def lock_parameters():
    return jitter_bench.lock_parameters(
        corner=type("Corner", (), {"name": "tt"})(), band=6, curve=([0.37, 0.42, 0.47], [3.69e9, 3.70e9, 3.71e9]),
        halves=(101e-6, 99e-6), taps=[0.3, 0.4, 0.5], resistance=12e3, filtered=(16e3, 40e-12, 1e-12),
        loads=([0.37, 0.42, 0.47], [1.5e-12, 1.6e-12, 1.7e-12]), width=550e-12, edge=(3e-9, 0.4e-9))


def test_parameters_hold_the_lock_band_alone():
    parameters = lock_parameters()
    assert [band for band, curve in enumerate(parameters.curves) if curve is not None] == [6]
    assert (parameters.divider_delay, parameters.reset_width, parameters.first_delay) == (0.4e-9, 550e-12, 3e-9)
    assert parameters.c2_at(0.42) == pytest.approx(1.6e-12)
    with pytest.raises(model.ParameterError):
        jitter.lock_point(parameters)


def test_the_fold_reads_the_lock_points_own_halves():
    parameters = lock_parameters()
    lock = jitter.Lock(29.6, 6, 9, 0.42, 200e6, 100e-6, 3.7e9, 125e6, 1.6e-12, 103e-6, 97e-6)
    moduli = np.full(jitter.FOLD_SETTLE + 2 * jitter.FOLD_SEGMENT, 30)
    moduli[::5] = 29
    moduli[::10] = 31
    moduli[::20] = 29
    fold = jitter.mismatch_fold(parameters, lock, moduli)
    assert (fold.up, fold.down) == (103e-6, 97e-6)
    unset = jitter.Lock(29.6, 6, 9, 0.42, 200e6, 100e-6, 3.7e9, 125e6, 1.6e-12)
    assert jitter.mismatch_fold(parameters, unset, moduli).up == 101e-6


def test_lock_point_is_saved_and_read_back(tmp_path):
    lock = jitter.Lock(29.6, 6, 9, 0.4213, 195e6, 100e-6, 3.7e9, 125e6, 1.57e-12, 101e-6, 99e-6)
    lock.save(tmp_path / "lock.json")
    assert jitter.Lock.load(tmp_path / "lock.json") == lock


def test_missing_or_garbled_lock_point_fails(tmp_path):
    with pytest.raises(jitter.JitterError):
        jitter.Lock.load(tmp_path / "lock.json")
    (tmp_path / "lock.json").write_text('{"ratio": 29.6, "band": 6')
    with pytest.raises(jitter.JitterError):
        jitter.Lock.load(tmp_path / "lock.json")
    (tmp_path / "lock.json").write_text('{"ratio": 29.6, "band": 6, "colour": 1}')
    with pytest.raises(jitter.JitterError):
        jitter.Lock.load(tmp_path / "lock.json")


def test_a_given_lock_point_is_estimated_without_the_other_bands(monkeypatch):
    found = jitter.Oscillator(3.7e9, 0.43, 1.3e-12, 0.5, 0.25, {"oscillator": 4.0, "bias": 0.4},
                              {"oscillator": 1e8, "bias": 1e8})
    monkeypatch.setattr(jitter, "oscillator", lambda corner, lock, run: found)
    monkeypatch.setattr(jitter, "pump", lambda corner, lock, parameters, errors, run: (
        {"pump": (1e-19, 5e-23), "bias": (1e-22, 1e-24)}, {"both": 5e-10, "up": 4e-11, "down": 4e-11}))
    monkeypatch.setattr(jitter, "divider", lambda corner, lock, run: (5e-16, [1e-26]))
    monkeypatch.setattr(jitter, "FOLD_CYCLES", 1 << 16)
    lock = jitter.Lock(29.6, 6, 9, 0.42, 200e6, 100e-6, 3.7e9, 125e6, 1.6e-12, 101e-6, 99e-6)
    saved = jitter.Saved(None, 1.2, 27.0)
    result = jitter.estimate(saved, lock_parameters(), run=False, lock=lock)
    assert result.lock is lock
    assert (result.fold.up, result.fold.down) == (101e-6, 99e-6)
    slower = jitter.Lock(29.6, 6, 9, 0.42, 100e6, 100e-6, 3.7e9, 125e6, 1.6e-12, 101e-6, 99e-6)
    halved = jitter.estimate(saved, lock_parameters(), run=False, lock=slower)
    assert halved.variances["filter_resistor"] < 0.5 * result.variances["filter_resistor"]


def test_lock_option_needs_a_folder(tmp_path):
    lock = jitter.Lock(29.6, 6, 9, 0.42, 200e6, 100e-6, 3.7e9, 125e6, 1.6e-12, 101e-6, 99e-6)
    lock.save(tmp_path / "lock.json")
    with pytest.raises(SystemExit):
        jitter.main([str(PARAMETERS), "--lock", str(tmp_path / "lock.json")])


def test_bench_outside_signoff_fails(monkeypatch):
    for name in ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(SimulationError):
        jitter_bench.main([])


# configuration

def instantiated(text):
    """Subcircuit names of the x lines of a deck, continuation lines joined."""
    text = re.sub(r"\n\+", " ", text)
    names = set()
    for line in text.splitlines():
        words = line.split("$")[0].split()
        if words and words[0][0] in "xX":
            positional = [word for word in words if "=" not in word]
            names.add(positional[-1].lower())
    return names


def test_the_jitter_bench_lists_every_cell_that_its_decks_use():
    config = tomllib.loads((ROOT / "signoff/medra.toml").read_text())
    bench, = [bench for bench in config["bench"] if bench["name"] == "jitter"]
    assert bench["command"].endswith("python3 -m medra.jitter_bench")
    decks = [ROOT / path for path in characterise.HIERARCHY]
    decks += sorted((ROOT / "benches/noise").glob("*.sp"))
    decks += [ROOT / f"benches/loop/{name}.sp" for name in
              ("taps", "tuning", "pump", "filter", "filter_loads", "pfd_reset", "first_edge")]
    used = set().union(*(instantiated(path.read_text()) for path in decks))
    cells = set(config["library"]["cells"])
    assert used & cells <= set(bench["cell"])
    assert {"vco_core", "tank", "pfd", "div23"} <= used & cells
