import numpy as np
import pytest

from medra import measure
from medra.measure import MeasureError


def sine(frequency, stop, steps_per_cycle=64, phase=0.0):
    time = np.arange(0, stop, 1 / (frequency * steps_per_cycle))
    return time, np.sin(2 * np.pi * frequency * time + phase)


def write_raw(path, names, table, binary=True):
    lines = ["Title: test", "Date: none", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(table)}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    if binary:
        path.write_bytes(("\n".join(lines) + "\nBinary:\n").encode() + np.asarray(table, "<f8").tobytes())
    else:
        body = "".join(f"{row}\t" + "\n\t".join(f"{value:.12e}" for value in values) + "\n"
                       for row, values in enumerate(table))
        path.write_text("\n".join(lines) + "\nValues:\n" + body)


# crossings

def test_crossings_of_a_known_sine():
    time, signal = sine(3.7e9, 10e-9)
    rising = measure.crossings(time, signal, 0.0, "rise")
    assert np.allclose(np.diff(rising), 1 / 3.7e9, rtol=1e-4)
    assert rising[0] == pytest.approx(1 / 3.7e9, rel=1e-3)


def test_falling_edges_lie_half_a_period_from_rising_ones():
    time, signal = sine(1e9, 5e-9)
    rising = measure.crossings(time, signal, 0.0, "rise")
    falling = measure.crossings(time, signal, 0.0, "fall")
    assert falling[0] == pytest.approx(0.5e-9, rel=1e-3)
    assert rising[0] == pytest.approx(1.0e-9, rel=1e-3)


def test_crossings_refuse_bad_input():
    with pytest.raises(MeasureError):
        measure.crossings([0, 1], [0, 1, 2], 0.5)
    with pytest.raises(MeasureError):
        measure.crossings([0, 1, 1], [0, 1, 0], 0.5)
    with pytest.raises(MeasureError):
        measure.crossings([0, 1], [0, 1], 0.5, "both")


# frequency and ppm

def test_mean_frequency_and_ppm_of_known_offset():
    target = 29.65 * 125e6
    time, signal = sine(target * (1 + 80e-6), 600e-9, 50)
    edges = measure.crossings(time, signal, 0.0)
    error = measure.ppm(measure.mean_frequency(edges, 300e-9, 600e-9), target)
    assert error == pytest.approx(80, abs=3)


def test_worst_ppm_picks_the_larger_error_in_either_order():
    target = 1e9
    slow = np.arange(0, 200e-9, 1 / (target * (1 - 50e-6)))
    fast = np.arange(200e-9, 400e-9, 1 / (target * (1 + 20e-6)))
    edges = np.concatenate([slow, fast])
    first = measure.worst_ppm(edges, [(0, 199e-9), (201e-9, 399e-9)], target)
    second = measure.worst_ppm(edges, [(201e-9, 399e-9), (0, 199e-9)], target)
    assert first == pytest.approx(-50, abs=2) and second == pytest.approx(-50, abs=2)

    edges = np.concatenate([np.arange(0, 200e-9, 1 / (target * (1 + 60e-6))),
                            np.arange(200e-9, 400e-9, 1 / (target * (1 - 30e-6)))])
    assert measure.worst_ppm(edges, [(0, 199e-9), (201e-9, 399e-9)], target) == pytest.approx(60, abs=2)
    assert measure.worst_ppm(edges, [(201e-9, 399e-9), (0, 199e-9)], target) == pytest.approx(60, abs=2)


def test_frequency_needs_edges():
    with pytest.raises(MeasureError):
        measure.mean_frequency([1e-9, 2e-9], 0, 3e-9)
    with pytest.raises(MeasureError):
        measure.worst_ppm([1e-9, 2e-9, 3e-9], [], 1e9)
    with pytest.raises(MeasureError):
        measure.ppm(1e9, 0)


# power and ratio

def test_supply_power_of_a_known_current():
    time = np.linspace(0, 100e-9, 1001)
    current = -10e-3 * (1 + 0.5 * np.sin(2 * np.pi * 125e6 * time))
    assert measure.supply_power(time, current, 1.2, 0, 96e-9) == pytest.approx(12e-3, rel=1e-3)


def test_supply_power_refuses_a_wrong_sign_or_window():
    time = np.linspace(0, 100e-9, 101)
    with pytest.raises(MeasureError):
        measure.supply_power(time, np.full(101, 10e-3), 1.2, 0, 100e-9)
    with pytest.raises(MeasureError):
        measure.supply_power(time, np.full(101, -10e-3), 1.2, 50e-9, 150e-9)


def test_period_ratio_of_a_divide_by_two():
    time, fast = sine(3.7e9, 20e-9)
    _, slow = sine(1.85e9, 20e-9, 128)
    ratio = measure.period_ratio(measure.crossings(time, slow, 0.0), measure.crossings(time, fast, 0.0), 1e-9, 19e-9)
    assert ratio == pytest.approx(2.0, rel=1e-3)
    inverse = measure.period_ratio(measure.crossings(time, fast, 0.0), measure.crossings(time, slow, 0.0), 1e-9, 19e-9)
    assert inverse == pytest.approx(0.5, rel=1e-3)


# raw files

@pytest.mark.parametrize("binary", [True, False])
def test_raw_file_round_trip(tmp_path, binary):
    table = np.array([[0.0, 1.0, -2.0], [1e-9, 1.5, -2.5], [2e-9, 2.0, -3.0]])
    write_raw(tmp_path / "run.raw", ["time", "v(p)", "i(vdd)"], table, binary)
    vectors = measure.read_raw(tmp_path / "run.raw")
    assert np.allclose(vectors["v(p)"], [1.0, 1.5, 2.0])
    assert np.allclose(vectors["i(vdd)"], [-2.0, -2.5, -3.0])


def test_raw_file_missing_or_cut(tmp_path):
    with pytest.raises(MeasureError):
        measure.read_raw(tmp_path / "none.raw")
    table = np.array([[0.0, 1.0], [1e-9, 1.5], [2e-9, 2.0]])
    write_raw(tmp_path / "run.raw", ["time", "v(p)"], table)
    data = (tmp_path / "run.raw").read_bytes()
    (tmp_path / "cut.raw").write_bytes(data[:-8])
    with pytest.raises(MeasureError):
        measure.read_raw(tmp_path / "cut.raw")
    (tmp_path / "garbled.raw").write_text("Title: x\nNo. Variables: two\nBinary:\n")
    with pytest.raises(MeasureError):
        measure.read_raw(tmp_path / "garbled.raw")


# event files

def write_vcd(path, changes, timescale="1 fs", names=("vco_d", "div_d")):
    lines = ["$date none $end", f"$timescale {timescale} $end"]
    lines += [f"$var wire 1 {code} {name} $end" for code, name in zip("!\"", names)]
    lines += ["$enddefinitions $end", "$dumpvars", "0!", "0\"", "$end"]
    for time, value, code in changes:
        lines += [f"#{time}", f"{value}{code}"]
    path.write_text("\n".join(lines) + "\n")


def test_vcd_rises_of_a_known_clock(tmp_path):
    period = 270270
    changes = []
    for index in range(1, 9):
        changes.append((index * period // 2, "1" if index % 2 else "0", "!"))
    changes.append((5 * period // 2, "1", "\""))
    write_vcd(tmp_path / "events.vcd", sorted(changes))
    rises = measure.vcd_rises(tmp_path / "events.vcd", "vco_d")
    assert rises == pytest.approx(np.array([0.5, 1.5, 2.5, 3.5]) * period * 1e-15, rel=1e-9)
    assert measure.vcd_rises(tmp_path / "events.vcd", "div_d") == pytest.approx([5 * period // 2 * 1e-15])


def test_vcd_timescale_sets_the_unit(tmp_path):
    write_vcd(tmp_path / "events.vcd", [(10, "1", "!"), (20, "0", "!"), (30, "1", "!")], timescale="10 ps")
    assert measure.vcd_rises(tmp_path / "events.vcd", "vco_d") == pytest.approx([100e-12, 300e-12])


def test_vcd_rise_out_of_an_unknown_level_is_not_counted(tmp_path):
    write_vcd(tmp_path / "events.vcd", [(10, "x", "!"), (20, "1", "!"), (30, "0", "!"), (40, "1", "!")])
    assert measure.vcd_rises(tmp_path / "events.vcd", "vco_d") == pytest.approx([40e-15])


def test_vcd_missing_or_garbled_fails(tmp_path):
    with pytest.raises(MeasureError):
        measure.vcd_rises(tmp_path / "none.vcd", "vco_d")
    write_vcd(tmp_path / "events.vcd", [(10, "1", "!")])
    with pytest.raises(MeasureError):
        measure.vcd_rises(tmp_path / "events.vcd", "nothing")
    text = (tmp_path / "events.vcd").read_text()
    (tmp_path / "bad.vcd").write_text(text.replace("$timescale 1 fs $end", ""))
    with pytest.raises(MeasureError):
        measure.vcd_rises(tmp_path / "bad.vcd", "vco_d")
    (tmp_path / "bad.vcd").write_text(text.replace("#10", "#1o"))
    with pytest.raises(MeasureError):
        measure.vcd_rises(tmp_path / "bad.vcd", "vco_d")
    write_vcd(tmp_path / "back.vcd", [(20, "1", "!"), (10, "0", "!")])
    with pytest.raises(MeasureError):
        measure.vcd_rises(tmp_path / "back.vcd", "vco_d")


# loop filter's admittance

FILTER_FREQUENCIES = [10.0, 1e5, 1e7]


def test_filter_fit_of_a_known_filter():
    admittance = measure.filter_admittance(FILTER_FREQUENCIES, 20e3, 35e-12, 2.3e-12, 2e-9)
    r1, c1, c2, conductance = measure.filter_fit(FILTER_FREQUENCIES, admittance)
    assert (r1, c1, c2) == pytest.approx((20e3, 35e-12, 2.3e-12), rel=1e-6)
    assert conductance == pytest.approx(2e-9, rel=1e-3)


def test_filter_fit_tells_the_two_capacitors_apart():
    small = measure.filter_fit(FILTER_FREQUENCIES, measure.filter_admittance(FILTER_FREQUENCIES, 20e3, 35e-12, 1.7e-12))
    large = measure.filter_fit(FILTER_FREQUENCIES, measure.filter_admittance(FILTER_FREQUENCIES, 20e3, 35e-12, 3.4e-12))
    assert large[2] / small[2] == pytest.approx(2, rel=1e-6)
    assert large[1] == pytest.approx(small[1], rel=1e-6)
    doubled = measure.filter_fit(FILTER_FREQUENCIES, 2 * measure.filter_admittance(FILTER_FREQUENCIES, 20e3, 35e-12,
                                                                                    1.7e-12))
    assert doubled[:3] == pytest.approx((10e3, 70e-12, 3.4e-12), rel=1e-6)


def test_filter_fit_refuses_a_swapped_sign_or_garbled_input():
    admittance = measure.filter_admittance(FILTER_FREQUENCIES, 20e3, 35e-12, 2.3e-12)
    with pytest.raises(MeasureError):
        measure.filter_fit(FILTER_FREQUENCIES, np.conj(admittance))
    with pytest.raises(MeasureError):
        measure.filter_fit(FILTER_FREQUENCIES[::-1], admittance[::-1])
    with pytest.raises(MeasureError):
        measure.filter_fit(FILTER_FREQUENCIES[:2], admittance[:2])
    garbled = admittance.copy()
    garbled[1] = np.nan
    with pytest.raises(MeasureError):
        measure.filter_fit(FILTER_FREQUENCIES, garbled)
    # an inductive reading at the top cannot come from a filter
    garbled = admittance.copy()
    garbled[2] = garbled[2].real - 1j * garbled[2].imag
    with pytest.raises(MeasureError):
        measure.filter_fit(FILTER_FREQUENCIES, garbled)


def test_filter_fit_refuses_a_reading_that_no_filter_gives():
    admittance = measure.filter_admittance(FILTER_FREQUENCIES, 20e3, 35e-12, 2.3e-12)
    # a low-frequency reading twice too large leaves the fit's admittance far from it
    admittance[0] = admittance[0].real + 2j * admittance[0].imag
    with pytest.raises(MeasureError):
        measure.filter_fit(FILTER_FREQUENCIES, admittance)
