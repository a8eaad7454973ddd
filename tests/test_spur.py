import math
from pathlib import Path

import numpy as np
import pytest

from medra import characterise, mash, spur
from medra.measure import MeasureError
from medra.spice import SimulationError

F_REF = 125e6
PERIOD = 1 / F_REF
CASES = Path(__file__).resolve().parent / "cases"


def ripple(amplitude, cycles=32, phase=0.3, extra=None, points=20000):
    time = np.linspace(0, (cycles + 2) * PERIOD, points)
    signal = 0.5 + amplitude * np.cos(2 * np.pi * F_REF * time + phase)
    if extra is not None:
        signal = signal + extra(time)
    return time, signal


# sideband

def test_known_ripple_gives_the_known_sideband():
    time, signal = ripple(20e-3)
    amplitude = spur.tone(time, signal, F_REF, PERIOD, 32)
    assert amplitude == pytest.approx(20e-3, rel=1e-3)
    # 150 MHz/V and 20 mV: beta/2 = 150e6 * 20e-3 / 250e6 = 0.012
    assert spur.sideband_dbc(150e6, amplitude) == pytest.approx(20 * math.log10(0.012), abs=0.01)


def test_twice_the_gain_raises_the_sideband_by_6_db():
    low = spur.sideband_dbc(70e6, 10e-6)
    high = spur.sideband_dbc(140e6, 10e-6)
    assert high - low == pytest.approx(6.02, abs=0.01)
    assert spur.sideband_dbc(70e6, 10e-6) - spur.sideband_dbc(140e6, 10e-6) == pytest.approx(-6.02, abs=0.01)


def test_sideband_needs_positive_inputs():
    for kvco, amplitude in ((0.0, 1e-6), (-1e8, 1e-6), (1e8, 0.0)):
        with pytest.raises(MeasureError):
            spur.sideband_dbc(kvco, amplitude)


# tone over whole cycles

def test_whole_cycles_reject_a_neighbouring_tone():
    cycles = 32
    neighbour = F_REF * (cycles + 1) / cycles
    time, signal = ripple(10e-6, extra=lambda t: 1e-3 * np.sin(2 * np.pi * neighbour * t))
    assert spur.tone(time, signal, F_REF, PERIOD, cycles) == pytest.approx(10e-6, rel=0.02)


def test_a_slow_drift_does_not_leak_into_the_tone():
    time, signal = ripple(10e-6, extra=lambda t: 2e-3 * t / (34 * PERIOD))
    assert spur.tone(time, signal, F_REF, PERIOD, 32) == pytest.approx(10e-6, rel=0.02)


def test_tone_needs_its_whole_window():
    time, signal = ripple(10e-6, cycles=8)
    with pytest.raises(MeasureError):
        spur.tone(time, signal, F_REF, PERIOD, 32)
    with pytest.raises(MeasureError):
        spur.tone(time, signal, F_REF, PERIOD, 0)


# filter charge

def test_net_charge_from_the_two_capacitors():
    time = np.linspace(0, 1e-6, 101)
    vc1 = 0.5 + 1e-3 * time / 1e-6
    vctrl = 0.5 - 2e-3 * time / 1e-6
    charge = spur.net_charge(time, vctrl, vc1, 35e-12, 2.5e-12, 0.0, 1e-6)
    assert charge == pytest.approx(35e-12 * 1e-3 - 2.5e-12 * 2e-3)
    swapped = spur.net_charge(time, vc1, vctrl, 35e-12, 2.5e-12, 0.0, 1e-6)
    assert swapped == pytest.approx(-35e-12 * 2e-3 + 2.5e-12 * 1e-3)


# offset at the detector's pins

def test_pin_offset_takes_off_the_applied_error():
    ref = 4e-9 + np.arange(12) * PERIOD
    error = np.resize([0.1e-9, -0.15e-9, 0.05e-9], 12)
    div = ref + error - 30e-12
    assert spur.pin_offset(ref, div, error, 2, 10) == pytest.approx(-30e-12)
    assert spur.pin_offset(ref, ref + error + 25e-12, error, 2, 10) == pytest.approx(25e-12)


def test_pin_offset_fails_on_a_lost_edge():
    ref = 4e-9 + np.arange(12) * PERIOD
    error = np.zeros(12)
    with pytest.raises(MeasureError):
        spur.pin_offset(ref, np.delete(ref, 5), error, 2, 10)


# zero-charge search

def test_search_finds_the_zero_of_a_linear_charge():
    calls = []

    def charge(offset):
        calls.append(offset)
        return 3.5e-3 * (offset + 35e-12)

    offset, points = spur.search_offset(charge, 0.0, 3.0e-3)
    assert offset == pytest.approx(-35e-12, abs=0.5e-12)
    assert len(calls) == len(points) <= 3
    # the returned offset is one that was run
    assert offset in calls


def test_search_with_a_slope_of_the_wrong_size_still_converges():
    offset, _ = spur.search_offset(lambda o: -2e-3 * (o - 20e-12), 0.0, -5e-3)
    assert offset == pytest.approx(20e-12, abs=0.5e-12)


def test_search_fails_when_the_charge_has_no_zero():
    with pytest.raises(SimulationError):
        spur.search_offset(lambda offset: 1e-13, 0.0, 3e-3)


# modulator

def test_modulator_error_has_zero_mean_over_the_window():
    error = spur.modulator_error(29.6, 4, 32)
    assert error.size == 36
    assert error[4:].mean() == pytest.approx(0.0, abs=1e-9)
    moduli = mash.moduli(mash.word_from_ratio(29.6), 36)
    assert np.diff(error) == pytest.approx(moduli[:35] - 29.6)
    assert np.all(np.abs(error) < 2)


def test_divider_wave_rises_at_each_edge():
    wave = spur.divider_wave([4e-9, 12e-9], PERIOD, 1.2)
    rises = wave[1::4, 0] + 20e-12
    assert rises == pytest.approx([4e-9, 12e-9])
    assert np.all(np.diff(wave[:, 0]) > 0)
    with pytest.raises(ValueError):
        spur.divider_wave([4e-9, 6e-9], PERIOD, 1.2)


# readers

def test_reader_fails_on_a_missing_run(tmp_path):
    with pytest.raises(MeasureError):
        spur.read_run(tmp_path / "spur.raw")


def test_reader_fails_on_a_garbled_run(tmp_path):
    path = tmp_path / "spur.raw"
    path.write_text("Title: spur\nNo. Variables: 2\nNo. Points: 3\nVariables:\n\t0\ttime\ttime\n"
                    "\t1\tv(ref)\tvoltage\nValues:\n 0 0 1\n")
    with pytest.raises(MeasureError):
        spur.read_run(path)


def test_reader_fails_on_a_run_without_the_filter(tmp_path):
    path = tmp_path / "spur.raw"
    lines = ["Title: spur", "No. Variables: 3", f"No. Points: {200}", "Variables:",
             "\t0\ttime\ttime", "\t1\tv(ref)\tvoltage", "\t2\tv(div)\tvoltage", "Values:"]
    lines += [f" {index}\t{index * 1e-11}\n\t0\n\t0" for index in range(200)]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="v\\(vctrl\\)"):
        spur.read_run(path)


def test_tank_log_reader_fails_without_its_figure():
    with pytest.raises(SimulationError):
        characterise.found("Circuit: tank common mode\nno value here\n", ["tank_cm"], "spur_tank")
    with pytest.raises(SimulationError):
        characterise.found("tank_cm = failed\n", ["tank_cm"], "spur_tank")


# lock point from the taps

def test_lock_guess_inside_and_beyond_the_taps():
    points, frequencies = [0.3, 0.45, 0.6], [3.65e9, 3.68e9, 3.70e9]
    assert spur.lock_guess(3.665e9, points, frequencies) == pytest.approx(0.375)
    assert spur.lock_guess(3.69e9, points, frequencies) == pytest.approx(0.525)
    # beyond the high tap the last chord is extended
    assert spur.lock_guess(3.71e9, points, frequencies) == pytest.approx(0.675)
    assert spur.lock_guess(3.64e9, points, frequencies) == pytest.approx(0.3)
    assert spur.lock_guess(3.90e9, points, frequencies) == pytest.approx(0.80)


# window

def test_window_spans_whole_cycles_from_mid_cycle():
    ref = 4e-9 + np.arange(20) * PERIOD
    start, stop = spur.window(ref, 2, 16, PERIOD)
    assert start == pytest.approx(ref[2] - PERIOD / 2)
    assert stop - start == pytest.approx(16 * PERIOD)
    with pytest.raises(MeasureError):
        spur.window(ref[:10], 2, 16, PERIOD)
