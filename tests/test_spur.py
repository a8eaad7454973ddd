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

def whole(charge):
    return lambda offset: (charge(offset), True)


def test_search_finds_the_zero_of_a_linear_charge():
    calls = []

    def charge(offset):
        calls.append(offset)
        return 3.5e-3 * (offset + 35e-12), True

    offset, points = spur.search_offset(charge, 0.0, 3.0e-3)
    assert offset == pytest.approx(-35e-12, abs=0.5e-12)
    assert len(calls) == len(points) <= 3
    # the returned offset is one that was run
    assert offset in calls


def test_search_with_a_slope_of_the_wrong_size_still_converges():
    offset, _ = spur.search_offset(whole(lambda o: -2e-3 * (o - 20e-12)), 0.0, -5e-3)
    assert offset == pytest.approx(20e-12, abs=0.5e-12)


def test_search_ends_on_its_first_run_near_the_zero():
    offset, points = spur.search_offset(whole(lambda o: 3.5e-3 * (o + 35.4e-12)), -35e-12, 3.5e-3)
    assert offset == -35e-12 and len(points) == 1


def checked(charge, limit, error=0.0):
    """Runs that stop at their check with an estimate `error` off, as the deck does, where it is `limit` or more."""
    runs = []

    def run(offset):
        estimate = charge(offset) + error
        stopped = abs(estimate) >= limit
        runs.append((offset, stopped))
        return (estimate, False) if stopped else (charge(offset), True)
    return run, runs


@pytest.mark.parametrize("first, slope", [(0.0, 3.0e-3), (-60e-12, 3.0e-3), (0.0, 4.5e-3), (-60e-12, 2.5e-3)])
def test_search_with_checks_returns_only_a_whole_run(first, slope):
    run, runs = checked(lambda o: 3.5e-3 * (o + 35e-12), spur.OFFSET_TOLERANCE * slope, error=0.2e-15)
    offset, points = spur.search_offset(run, first, slope)
    assert offset == pytest.approx(-35e-12, abs=1e-12)
    assert points[-1][2] and runs[-1] == (offset, False)
    assert all(stopped for _, stopped in runs[:-1])
    assert len(runs) <= 3


def test_search_goes_on_after_a_whole_run_that_missed():
    # the estimate at the check reads 0.5 ps low, so the run goes on and its whole charge needs another step
    run, runs = checked(lambda o: 3.5e-3 * (o + 35e-12), 3.5e-15, error=-3.5e-3 * 0.5e-12)
    offset, points = spur.search_offset(run, -33.6e-12, 3.5e-3)
    assert [whole for _, _, whole in points] == [True, True]
    assert offset == pytest.approx(-35e-12, abs=0.5e-12)


def test_search_fails_when_the_charge_has_no_zero():
    with pytest.raises(SimulationError):
        spur.search_offset(whole(lambda offset: 1e-13), 0.0, 3e-3)
    run, _ = checked(lambda offset: 1e-13 + 1e-3 * offset, 3e-15)
    with pytest.raises(SimulationError, match="estimated"):
        spur.search_offset(run, 0.0, 3e-3, runs=2)


# estimate at the check

def test_pattern_period_of_the_window():
    error = spur.modulator_error(29.6, 1, 16, 1)
    assert spur.pattern_period(error[1:]) == 5
    assert spur.pattern_period(np.tile([0.1, -0.3, 0.2], 6)) == 3
    # a repeat that would start before the settling cycles is no use
    assert spur.pattern_period(np.tile(np.arange(7.0), 2)) is None
    assert spur.pattern_period(np.arange(16.0)) is None


def test_estimate_takes_the_last_period_again():
    cycles, repeat = 16, 5
    settling = np.concatenate([[-0.4, -0.2, -0.1], np.zeros(13)])
    per_cycle = 1e-15 * (settling + np.tile([1, -2, 0.5, 0.3, 0.2], 4)[:16])
    time = np.arange(cycles + 1) * PERIOD
    stored = np.concatenate([[0.0], np.cumsum(per_cycle)])
    # every cycle's charge on C1 here, so that vc1 steps by it over C1
    c1, c2 = 30e-12, 1e-12
    vc1, vctrl = 0.4 + stored / c1, np.full(time.size, 0.4)
    estimate = spur.estimated_charge(time, vctrl, vc1, c1, c2, 0.0, cycles, PERIOD, repeat)
    assert estimate == pytest.approx(per_cycle[:11].sum() + per_cycle[6:11].sum(), rel=1e-9)
    assert estimate == pytest.approx(per_cycle.sum(), rel=1e-9)
    assert spur.estimated_charge(time, vc1, vctrl, c2, c1, 0.0, cycles, PERIOD, repeat) == pytest.approx(estimate)
    with pytest.raises(MeasureError):
        spur.estimated_charge(time, vctrl, vc1, c1, c2, 0.0, cycles, PERIOD, 9)
    with pytest.raises(MeasureError):
        spur.estimated_charge(time[:8], vctrl[:8], vc1[:8], c1, c2, 0.0, cycles, PERIOD, repeat)


def test_check_marks_the_window_and_its_last_period():
    bench = spur.Spur(FolderCorner(None), 6, 9, 0.42, 0.82, 35e-12, 1e-12)
    check = bench.check(1.2e-15)
    start = spur.FIRST_EDGE + 0.5 * PERIOD
    assert float(check["mark0"]) == pytest.approx(start)
    assert float(check["mark1"]) == pytest.approx(start + 6 * PERIOD)
    assert float(check["mark2"]) == pytest.approx(start + 11 * PERIOD)
    assert float(check["mark2"]) < float(check["check_time"]) < start + 11.5 * PERIOD
    assert float(check["charge_limit"]) == pytest.approx(1.2e-15)


# modulator

def test_one_lead_cycle_keeps_the_window_of_two():
    window = spur.modulator_error(29.6, 2, 16)[2:]
    kept = spur.modulator_error(29.6, spur.LEAD_CYCLES, 16, spur.PATTERN_SKIP)[spur.LEAD_CYCLES:]
    assert kept == pytest.approx(window)
    assert not np.allclose(spur.modulator_error(29.6, 1, 16)[1:], window)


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


# band search

TARGET = 29.6 * (1 - 0.0025) * F_REF
MID_TAP = 0.55

# mid-tap counts of the bands that the logic's search visited in the spur bench's CI runs at tt, ss and ff
# (extracted tank of the previous bank), with the band that it picked
CORNER_BANDS = {
    "tt": ({8: 3.71328e9, 9: 3.68564e9, 10: 3.65647e9, 12: 3.60465e9}, 9),
    "ss": ({8: 3.77712e9, 10: 3.71113e9, 11: 3.68195e9, 12: 3.65033e9}, 11),
    "ff": ({4: 3.72673e9, 5: 3.70148e9, 6: 3.67655e9, 8: 3.62975e9}, 5),
}


def falling_bank(top=3.95e9, step=0.0075):
    return top * (1 - step * np.arange(16))


class BankCorner:
    """Answers each tuning run of one band at one point from a bank, as ngspice prints it; the bands asked for in turn.

    An early count reads the bank `early_error` off, as a count during start-up reads low.
    """

    def __init__(self, bank, garble=None, early_error=-1e-3):
        self.bank, self.garble, self.early_error = bank, garble, early_error
        self.bands, self.points, self.names = [], [], []
        self.early = []

    def run(self, deck, name, parameters=None, minutes=60):
        if deck == "early_count":
            band = parameters["band"]
            assert name == f"early_b{band}" and parameters["vctrl"] == MID_TAP
            assert parameters["count_from"] < parameters["stop"] < 13e-9
            self.early.append(band)
            if band not in self.bank:
                raise SimulationError(f"band {band} is off the logic's path")
            text = f"f_early = {self.bank[band] * (1 + self.early_error):.6e}\n"
            return self.garble(text) if self.garble else text
        assert deck == "tuning"
        assert parameters["band_first"] == parameters["band_last"] and parameters["vctrl_count"] == 1
        band = parameters["band_first"]
        self.bands.append(band)
        self.points.append(parameters["vctrl_first"])
        self.names.append(name)
        if band not in self.bank:
            raise SimulationError(f"band {band} is off the logic's path")
        text = f"rise_first = 1\nf_b{band}_v0 = {self.bank[band]:.9e}\n"
        return self.garble(text) if self.garble else text


@pytest.mark.parametrize("corner", sorted(CORNER_BANDS))
def test_search_picks_the_logic_band_at_each_corner(corner):
    known, expected = CORNER_BANDS[corner]
    bench = BankCorner(known)
    band, measured, full = spur.lock_band(bench, MID_TAP)
    assert band == expected
    assert set(measured) == set(known) and band in full
    assert set(bench.bands) == full and set(bench.bands + bench.early) == set(known)
    for counted in known:
        error = 0 if counted in full else bench.early_error
        assert measured[counted] == pytest.approx(known[counted] * (1 + error), rel=1e-6)
    assert bench.points == [MID_TAP] * len(bench.bands)
    assert bench.names == [f"search_b{band}" for band in bench.bands]


def test_search_takes_the_nearer_band_of_the_pair_in_both_orders():
    bank = dict(enumerate(falling_bank()))
    upper, lower = bank[6], bank[7]
    assert characterise.search_band(BankCorner(bank), upper - 0.2 * (upper - lower), MID_TAP)[0] == 6
    assert characterise.search_band(BankCorner(bank), upper - 0.8 * (upper - lower), MID_TAP)[0] == 7
    # the logic keeps the upper band of an exact tie
    assert characterise.search_band(BankCorner(bank), 0.5 * (upper + lower), MID_TAP)[0] == 6


def test_search_at_the_ends_of_the_bank():
    bank = dict(enumerate(falling_bank()))
    above = BankCorner(bank)
    assert characterise.search_band(above, bank[0] + 50e6, MID_TAP)[0] == 0
    assert above.bands == [8, 4, 2, 1, 0]
    below = BankCorner(bank)
    assert characterise.search_band(below, bank[15] - 50e6, MID_TAP)[0] == 15
    assert below.bands == [8, 12, 14, 15]
    assert characterise.search_band(BankCorner(bank), 0.6 * bank[0] + 0.4 * bank[1], MID_TAP)[0] == 0
    assert characterise.search_band(BankCorner(bank), 0.6 * bank[15] + 0.4 * bank[14], MID_TAP)[0] == 15


def test_search_follows_the_logic_on_a_bank_that_does_not_fall():
    # band 12 counts below a target that lies midway between 13 and 14, so the logic never reaches them
    bank = dict(enumerate(falling_bank()))
    target = 0.5 * (bank[13] + bank[14])
    bank[12] = target - 5e6
    bench = BankCorner(bank)
    assert characterise.search_band(bench, target, MID_TAP)[0] == 12
    assert bench.bands == [8, 12, 10, 11]

    # bands 8 and 9 swapped: the band 1 MHz from the target is never the one picked
    bank = dict(enumerate(falling_bank()))
    bank[8], bank[9] = bank[9], bank[8]
    bench = BankCorner(bank)
    assert characterise.search_band(bench, bank[8] - 1e6, MID_TAP)[0] == 10
    assert bench.bands == [8, 12, 10, 9]
    assert characterise.search_band(BankCorner(bank), bank[9] + 1e6, MID_TAP)[0] == 7


@pytest.mark.parametrize("garble", [
    lambda text: text.replace("f_b", "f_c"),
    lambda text: text.replace("e+09", "e+09x"),
    lambda text: text.replace("= 3", "= failed 3"),
    lambda text: "",
])
def test_search_fails_on_a_missing_or_garbled_count(garble):
    bank = dict(enumerate(falling_bank()))
    with pytest.raises(SimulationError):
        spur.lock_band(BankCorner(bank, garble), MID_TAP)


def test_search_fails_with_its_run():
    known, _ = CORNER_BANDS["tt"]
    with pytest.raises(SimulationError):
        spur.lock_band(BankCorner({band: known[band] for band in (8, 9, 12)}), MID_TAP)


# run length

def test_run_ends_after_the_window_with_the_reference_path_delay():
    stop = spur.run_stop(2, 16, PERIOD)
    assert stop == pytest.approx(145e-9)
    for delay in (0.0, 60e-12, 0.9e-9):
        ref = spur.FIRST_EDGE + delay + PERIOD * np.arange(30)
        ref = ref[ref < stop]
        assert ref.size == 18
        start, end = spur.window(ref, 2, 16, PERIOD)
        assert end < stop
    assert spur.run_stop(2, 8, PERIOD) == pytest.approx(stop - 8 * PERIOD)


# tank common mode of the two gain runs

def write_tank(path, common, frequency):
    time = np.arange(0, 13e-9, 1 / (frequency * 64))
    half = 0.2 * np.sin(2 * np.pi * frequency * time)
    table = np.column_stack([time, common + half, common - half])
    lines = ["Title: test", "Plotname: Transient Analysis", "Flags: real", "No. Variables: 3",
             f"No. Points: {len(time)}", "Variables:", "\t0\ttime\ttime", "\t1\tv(xvco.p)\tvoltage",
             "\t2\tv(xvco.n)\tvoltage"]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_bytes(("\n".join(lines) + "\nBinary:\n").encode() + table.astype("<f8").tobytes())


class FolderCorner:
    def __init__(self, folder):
        self.folder = folder


def tap_levels(corner, band, names):
    return [characterise.tank_common_mode(corner, name, band, 1) for name in names]


def test_tank_level_at_both_points_from_the_restart_and_the_taps(tmp_path):
    taps = [0.30, 0.40, 0.50]
    for name, common in (("tuning_low", 0.80), ("search_b9", 0.82), ("tuning_high", 0.84), ("kvco_high", 0.832)):
        write_tank(tmp_path / name / "tank_b9_v0.raw", common, 3.7e9)
    corner = FolderCorner(tmp_path)
    levels = tap_levels(corner, 9, ["tuning_low", "search_b9", "tuning_high"])
    assert levels == pytest.approx([0.80, 0.82, 0.84], abs=1e-4)

    def restart(index, point):
        assert index == 1 and point == pytest.approx(0.46)
        return 3.712e9, tap_levels(corner, 9, ["kvco_high"])[0]

    # the levels rise 0.2 V/V, so 0.36 V reads 0.812 V
    pair, index = spur.gain_points(taps, [3.68e9, 3.70e9, 3.72e9], levels, [0.36, 0.46], restart)
    assert index == 1
    assert [level for _, level in pair] == pytest.approx([0.812, 0.832], abs=2e-4)


def test_tank_level_fails_without_a_run(tmp_path):
    write_tank(tmp_path / "tuning_low" / "tank_b9_v0.raw", 0.80, 3.69e9)
    with pytest.raises(SimulationError):
        tap_levels(FolderCorner(tmp_path), 9, ["tuning_low", "search_b9"])


# band search with early counts

TT_PATH = {8: 3.64052e9, 4: 3.75398e9, 6: 3.69604e9, 7: 3.66783e9}


def counters(bank, error):
    runs = []

    def early(band):
        runs.append(("early", band))
        return bank[band] * (1 + error)

    def full(band):
        runs.append(("full", band))
        return bank[band]
    return early, full, runs


def test_far_bands_are_counted_early_and_the_picked_band_in_full():
    # tt of the drawn tank: bands 8, 4 and 7 lie 0.6% or more from the target, band 6 0.14%
    early, full, runs = counters(TT_PATH, -1e-3)
    band, counts, exact = spur.staged_search(early, full, TARGET)
    assert band == 6 and exact == {6}
    assert runs == [("early", 8), ("early", 4), ("full", 6), ("early", 7)]
    assert counts[6] == TT_PATH[6]
    assert counts[8] == pytest.approx(TT_PATH[8] * (1 - 1e-3))


@pytest.mark.parametrize("error", [-2.5e-3, -1e-3, 0.0, 1e-3, 2.5e-3])
def test_early_counts_leave_the_logic_band_across_the_bank(error):
    bank = falling_bank()
    for target in np.linspace(bank[15] - 30e6, bank[0] + 30e6, 1201):
        early, full, runs = counters(bank, error)
        band, counts, exact = spur.staged_search(early, full, target)
        assert band == characterise.band_search(bank.__getitem__, target), target
        assert band in exact and counts[band] == bank[band]
        assert len(runs) <= 9


def test_early_counts_follow_the_logic_on_a_bank_that_does_not_fall():
    bank = dict(enumerate(falling_bank()))
    target = 0.5 * (bank[13] + bank[14])
    bank[12] = target - 5e6
    early, full, runs = counters(bank, -1e-3)
    assert spur.staged_search(early, full, target)[0] == 12
    assert {band for _, band in runs} == {8, 12, 10, 11}

    bank = dict(enumerate(falling_bank()))
    bank[8], bank[9] = bank[9], bank[8]
    for target, expected in ((bank[8] - 1e6, 10), (bank[9] + 1e6, 7)):
        early, full, _ = counters(bank, 2e-3)
        assert spur.staged_search(early, full, target)[0] == expected


def test_an_early_count_too_close_to_call_is_counted_in_full():
    # band 7 is picked at 0.35% from the target; band 8 lies 0.40% away on the other side, so its early
    # count cannot tell which is nearer, in either order
    for upper, lower in ((0.0035, -0.0040), (0.0040, -0.0035)):
        bank = dict(enumerate(falling_bank()))
        target = bank[7] / (1 + upper)
        bank[8] = target * (1 + lower)
        early, full, runs = counters(bank, 1e-3)
        band, _, exact = spur.staged_search(early, full, target)
        assert band == characterise.band_search(bank.__getitem__, target) == (7 if upper < -lower else 8)
        assert {7, 8} <= exact


def test_a_count_near_the_target_is_never_taken_early():
    bank = falling_bank()
    target = bank[6] * (1 - 1e-3)
    early, full, runs = counters(bank, 0.0)
    band, counts, exact = spur.staged_search(early, full, target)
    assert band == 6
    assert all(abs(counts[band] - target) >= spur.EARLY_BOUND * target for band in set(counts) - exact)


def test_prediction_on_the_line_through_the_nearest_bands():
    counts = {8: 3.64e9, 4: 3.76e9, 12: 3.52e9}
    assert spur.predicted(counts, 6) == pytest.approx(3.70e9)
    assert spur.predicted({4: 3.76e9, 8: 3.64e9}, 9) == pytest.approx(3.61e9)
    assert spur.predicted({8: 3.64e9, 4: 3.76e9}, 9) == pytest.approx(3.61e9)
    assert spur.predicted({8: 3.64e9}, 6) is None


def test_early_count_reads_its_run():
    bench = BankCorner({5: 3.70e9}, early_error=-2e-3)
    assert spur.early_count(bench, 5, MID_TAP) == pytest.approx(3.70e9 * (1 - 2e-3))
    for garble in (lambda text: text.replace("f_early", "f_late"), lambda text: "f_early = failed\n",
                   lambda text: ""):
        with pytest.raises(SimulationError):
            spur.early_count(BankCorner({5: 3.70e9}, garble), 5, MID_TAP)


# gain from one restart and the taps

def test_curve_through_the_taps_returns_a_cubic_exactly():
    def cubic(v):
        return 3.6e9 + 2.1e8 * (v - 0.3) - 1.5e8 * (v - 0.3) ** 2 + 4e8 * (v - 0.3) ** 3
    taps = [0.30, 0.40, 0.50]
    values = [cubic(tap) for tap in taps]
    for point, at in ((0.58, 0.48), (0.35, 0.45), (0.25, 0.35)):
        assert spur.through_taps(taps, values, point, cubic(point), at) == pytest.approx(cubic(at), rel=1e-9)


def test_curve_leaves_out_a_tap_beside_the_restarted_point():
    taps, values = [0.30, 0.40, 0.50], [3.60e9, 3.62e9, 3.64e9]
    # the high tap 10 mV from the point would bend the curve sharply with a 1 MHz step between them
    assert spur.through_taps(taps, values, 0.51, 3.643e9, 0.41) == pytest.approx(
        spur.through_taps(taps[:2], values[:2], 0.51, 3.643e9, 0.41))
    with pytest.raises(ValueError):
        spur.through_taps([0.30, 0.30, 0.50], values, 0.60, 3.66e9, 0.45)


@pytest.mark.parametrize("taps, points, restarted", [
    ([0.30, 0.40], [0.37, 0.47], 1), ([0.30, 0.40], [0.23, 0.33], 0), ([0.40, 0.50], [0.33, 0.43], 0),
    ([0.40, 0.50], [0.52, 0.62], 1), ([0.30, 0.40], [0.41, 0.51], 1), ([0.40, 0.50], [0.29, 0.39], 0)])
def test_gain_restarts_the_point_farther_from_the_chord(taps, points, restarted):
    frequencies = [3.68e9 + 2e8 * (tap - 0.30) for tap in taps]
    levels = [0.80 + 0.2 * (tap - 0.30) for tap in taps]
    asked = []

    def restart(index, point):
        asked.append((index, point))
        return 3.68e9 + 2e8 * (point - 0.30), 0.80 + 0.2 * (point - 0.30)

    pair, index = spur.gain_points(taps, frequencies, levels, points, restart)
    assert index == restarted and asked == [(restarted, points[restarted])]
    (low, low_level), (high, high_level) = pair
    assert (high - low) / (points[1] - points[0]) == pytest.approx(2e8, rel=1e-6)
    assert low == pytest.approx(3.68e9 + 2e8 * (points[0] - 0.30), rel=1e-9)
    assert high_level - low_level == pytest.approx(0.02, abs=1e-9)


def test_gain_point_read_on_the_parabola_between_the_chord_and_the_restart():
    def curve(v):
        return 3.6e9 + 2.1e8 * (v - 0.3) - 1.5e8 * (v - 0.3) ** 2
    taps = [0.30, 0.40]
    pair, index = spur.gain_points(taps, [curve(tap) for tap in taps], [0.8, 0.8], [0.37, 0.47],
                                   lambda index, point: (curve(point), 0.8))
    assert index == 1
    assert pair[0][0] == pytest.approx(curve(0.37), rel=1e-12)


def test_chord_taps_follow_the_calibration():
    assert spur.chord_taps(32768) == [0, 1]
    assert spur.chord_taps(32900) == [0, 1]
    assert spur.chord_taps(32767) == [1, 2]
    assert spur.chord_taps(32500) == [1, 2]


# a spur run and its check

def write_spur(path, stop, charge_per_cycle, c1, vdd=1.2):
    """Spur waves to `stop`: edges as the deck's sources give them and vc1 stepping by each cycle's charge."""
    time = np.arange(0, stop, 5e-12)
    ref = (spur.FIRST_EDGE + np.arange(40) * PERIOD)
    phase = (time[:, None] - ref[None, :])
    high = ((phase >= 0) & (phase < PERIOD / 2)).any(axis=1) * vdd
    cycles = np.floor((time - ref[0] + PERIOD / 2) / PERIOD).clip(0)
    vc1 = 0.42 + cycles * charge_per_cycle / c1
    table = np.column_stack([time, high, high, np.full(time.size, 0.42), vc1])
    names = ["time", "v(ref)", "v(div)", "v(vctrl)", "v(vc1)"]
    lines = ["Title: test", "Plotname: Transient Analysis", "Flags: real", f"No. Variables: {len(names)}",
             f"No. Points: {len(time)}", "Variables:"] + [f"\t{i}\t{n}\tvoltage" for i, n in enumerate(names)]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_bytes(("\n".join(lines) + "\nBinary:\n").encode() + table.astype("<f8").tobytes())


class SpurCorner:
    """Answers the spur deck: a raw file to `stop` and a log with the given estimate line."""

    def __init__(self, folder, estimate, stop, charge_per_cycle=0.1e-15):
        self.folder, self.vdd = folder, 1.2
        self.estimate, self.stop, self.charge_per_cycle = estimate, stop, charge_per_cycle
        self.parameters = None

    def run(self, deck, name, parameters=None, minutes=60):
        assert deck == "spur"
        self.parameters = parameters
        write_spur(self.folder / name / "spur.raw", self.stop, self.charge_per_cycle, 35e-12)
        return "" if self.estimate is None else f"spur_estimate = {self.estimate:.6e}\n"


def spur_bench(corner):
    # the divider edges carry no modulator error here, so that they rise with the reference
    bench = spur.Spur(corner, 6, 9, 0.42, 0.82, 35e-12, 1e-12)
    bench.error = np.zeros_like(bench.error)
    return bench


def test_whole_run_below_the_limit(tmp_path):
    corner = SpurCorner(tmp_path, 0.5e-15, spur.run_stop(spur.LEAD_CYCLES, 16, PERIOD))
    figures = spur_bench(corner).run(-25e-12, 1e-15)
    assert figures["whole"] and figures["charge"] == pytest.approx(16 * 0.1e-15, rel=1e-6)
    assert float(corner.parameters["charge_limit"]) == pytest.approx(1e-15)


def test_run_stopped_at_its_check_gives_the_estimate(tmp_path):
    bench = spur_bench(SpurCorner(tmp_path, -2e-15, 0.0))
    bench.corner.stop = float(bench.check(1e-15)["check_time"])
    figures = bench.run(-25e-12, 1e-15)
    assert not figures["whole"] and "ripple" not in figures
    assert figures["charge"] == pytest.approx(16 * 0.1e-15, rel=1e-6)


@pytest.mark.parametrize("estimate, whole_run", [(None, True), (None, False), (2e-15, True), (0.5e-15, False)])
def test_run_fails_without_its_estimate_or_against_it(tmp_path, estimate, whole_run):
    bench = spur_bench(SpurCorner(tmp_path, estimate, 0.0))
    bench.corner.stop = (spur.run_stop(spur.LEAD_CYCLES, 16, PERIOD) if whole_run
                         else float(bench.check(1e-15)["check_time"]))
    with pytest.raises((SimulationError, MeasureError)):
        bench.run(-25e-12, 1e-15)


def scripted(answers):
    """A charge function that gives the answers in turn and keeps the offsets it was asked at."""
    answers, asked = iter(answers), []

    def charge(offset):
        asked.append(offset)
        return next(answers)

    return charge, asked


def test_search_steps_on_the_secant_to_the_farthest_run():
    # the charges of sample 2 at tt, whose last two runs scatter by a few tenths of a fC against the slope
    charge, asked = scripted([(37.427e-15, False), (4.045e-15, False), (0.932e-15, True), (-0.2e-15, True)])

    offset, points = spur.search_offset(charge, -25e-12, 1.19e-3)
    assert len(points) == 3 and offset == asked[-1]
    # the secant of the last two runs alone would step 1.1 ps and run once more
    (before, charge_before, _), (last, charge_last, _) = points[1:]
    assert abs(charge_last * (last - before) / (charge_last - charge_before)) > 1e-12


def test_search_steps_on_a_near_secant_over_a_long_way():
    # the replica fault at tt: the charge bends over 1.4 ns, so the far runs would aim the last step wrong
    charge, asked = scripted([(-1795.3e-15, False), (-259.5e-15, False), (10.9e-15, False), (-3.2e-15, True),
                              (0.1e-15, True)])

    offset, points = spur.search_offset(charge, -25e-12, 1.2e-3)
    assert len(points) == 5 and offset == asked[-1]
    secant = (10.9e-15 + 3.2e-15) / (asked[2] - asked[3])
    assert asked[4] == pytest.approx(asked[3] + 3.2e-15 / secant, abs=1e-15)


def test_run_without_a_limit_has_no_check(tmp_path):
    corner = SpurCorner(tmp_path, None, spur.run_stop(spur.LEAD_CYCLES, 16, PERIOD))
    figures = spur_bench(corner).run(-25e-12)
    assert figures["whole"] and float(corner.parameters["check_time"]) == 0
