import numpy as np
import pytest

from medra import characterise, drift_bench
from medra.drift_bench import Window
from medra.measure import MeasureError

SWEEP = characterise.Sweep(start=9.45e-9, hold=3e-9, lead=1e-9, cycles=5, step=4.5e-12)


def test_plan_holds_the_first_band_longest_and_counts_at_each_end():
    levels, windows, stop = drift_bench.plan([3, 4], [0.25, 0.55, 0.85], SWEEP, settle=100e-9, band_hold=20e-9)
    np.testing.assert_allclose(levels, [(0.0, 3, 0.25), (100e-9, 3, 0.55), (103e-9, 3, 0.85),
                                        (106e-9, 4, 0.25), (126e-9, 4, 0.55), (129e-9, 4, 0.85)], rtol=1e-12)
    assert stop == pytest.approx(132e-9)
    first, second = windows[0], windows[3]
    assert (first.band, first.point, first.vctrl) == (3, 0, 0.25)
    assert first.begin == pytest.approx(98e-9) and first.end == pytest.approx(100e-9)
    assert (second.band, second.point) == (4, 0)
    assert second.begin == pytest.approx(124e-9) and second.end == pytest.approx(126e-9)
    assert windows[-1].begin == pytest.approx(130e-9) and windows[-1].end == pytest.approx(132e-9)


@pytest.mark.parametrize("settings", [dict(settle=2e-9, band_hold=20e-9), dict(settle=100e-9, band_hold=1e-9)])
def test_plan_refuses_a_hold_shorter_than_a_count(settings):
    with pytest.raises(ValueError):
        drift_bench.plan([3], [0.25, 0.55], SWEEP, **settings)


def test_plan_refuses_no_bands():
    with pytest.raises(ValueError):
        drift_bench.plan([], [0.25], SWEEP)


def corners(line):
    body = line[line.index("pwl(") + 4:line.rindex(")")].replace("\n+", " ")
    numbers = [float(word) for word in body.split()]
    return list(zip(numbers[::2], numbers[1::2]))


def test_pwl_steps_within_its_edge_and_only_where_the_level_changes():
    line = drift_bench.pwl("vb0", "b0_drive", [(0.0, 0.0), (1e-9, 0.0), (2e-9, 1.2), (3e-9, 0.0)], edge=10e-12)
    assert line.startswith("vb0 b0_drive 0 pwl(")
    np.testing.assert_allclose(corners(line), [(0, 0), (2e-9, 0), (2.01e-9, 1.2), (3e-9, 1.2), (3.01e-9, 0)],
                               rtol=1e-9)


def test_pwl_of_one_level_holds_it():
    np.testing.assert_allclose(corners(drift_bench.pwl("vf", "force", [(0.0, 0.4)])), [(0, 0.4), (1, 0.4)])


def test_pwl_continues_long_lines_and_needs_time_zero():
    line = drift_bench.pwl("vf", "force", [(index * 1e-9, 0.1 * (index % 2)) for index in range(20)])
    assert line.count("\n+ ") >= 2
    assert len(corners(line)) == 1 + 2 * 19
    with pytest.raises(ValueError):
        drift_bench.pwl("vf", "force", [(1e-9, 0.4)])


def test_sources_set_each_bit_of_the_band():
    text = drift_bench.sources([(0.0, 5, 0.25), (1e-9, 6, 0.55)], 1.2)
    lines = {line.split()[0]: line for line in text.replace("\n+", " ").splitlines()}
    assert corners(lines["vb0"])[0] == (0.0, 1.2) and corners(lines["vb0"])[-1][1] == 0.0
    assert corners(lines["vb1"])[0] == (0.0, 0.0) and corners(lines["vb1"])[-1][1] == 1.2
    assert [value for _, value in corners(lines["vb2"])] == [1.2, 1.2]
    assert [value for _, value in corners(lines["vb3"])] == [0.0, 0.0]
    assert corners(lines["vforce"])[-1][1] == pytest.approx(0.55)


def waves(frequencies, times, stop=60e-9, step=2e-12, start=1e-9):
    """A differential oscillator whose frequency steps to frequencies[k] at times[k], its swing rising
    linearly over the first `start`, a control voltage equal to the frequency in GHz / 10 and a common mode of
    0.8 V plus 1 mV a GHz."""
    time = np.arange(0.0, stop, step)
    frequency = np.full(time.shape, frequencies[0])
    for value, when in zip(frequencies[1:], times[1:]):
        frequency[time >= when] = value
    phase = 2 * np.pi * np.concatenate([[0.0], np.cumsum(frequency[:-1] * step)])
    swing = np.minimum(time / start, 1.0)
    osc = swing * np.sin(phase)
    middle = 0.8 + 1e-12 * frequency
    return {"time": time, "v(outp)": 0.5 * osc, "v(outn)": -0.5 * osc, "v(vctrl)": frequency / 1e10,
            "v(xvco.p)": middle + 0.25 * osc, "v(xvco.n)": middle - 0.25 * osc}


def test_read_points_counts_each_window_and_the_start():
    found = waves([3.6e9, 3.8e9], [0.0, 30e-9])
    windows = [Window(2, 0, 0.36, 20e-9, 30e-9), Window(2, 1, 0.38, 40e-9, 50e-9)]
    points, started = drift_bench.read_points(found, windows, 5)
    assert points[0][0] == pytest.approx(3.6e9, rel=1e-5)
    assert points[1][0] == pytest.approx(3.8e9, rel=1e-5)
    assert points[0][1] == pytest.approx(0.8036, abs=2e-4)
    assert points[1][1] == pytest.approx(0.8038, abs=2e-4)
    assert started == pytest.approx(0.9e-9 / 1.0 * 1.0, abs=0.3e-9)


def test_read_points_takes_the_later_of_two_points_at_one_time():
    found = waves([3.6e9, 3.8e9], [0.0, 30e-9])
    at = int(np.searchsorted(found["time"], 25e-9))
    for name in found:
        found[name] = np.insert(found[name], at, found[name][at] if name == "time" else 0.0)
    points, _ = drift_bench.read_points(found, [Window(2, 0, 0.36, 20e-9, 30e-9)], 5)
    assert points[0][0] == pytest.approx(3.6e9, rel=1e-5)


def test_read_points_fails_where_a_count_runs_past_its_step():
    found = waves([3.6e9], [0.0])
    with pytest.raises(MeasureError, match="rises inside"):
        drift_bench.read_points(found, [Window(2, 0, 0.36, 20e-9, 20.8e-9)], 5)


def test_read_points_fails_on_a_wrong_control_voltage():
    found = waves([3.6e9], [0.0])
    with pytest.raises(MeasureError, match="counted at"):
        drift_bench.read_points(found, [Window(2, 0, 0.40, 20e-9, 30e-9)], 5)


def test_read_points_fails_on_a_missing_vector():
    found = waves([3.6e9], [0.0])
    del found["v(xvco.n)"]
    with pytest.raises(MeasureError, match="xvco.n"):
        drift_bench.read_points(found, [Window(2, 0, 0.36, 20e-9, 30e-9)], 5)


def test_read_points_fails_where_the_oscillator_starts_late():
    found = waves([3.6e9], [0.0], start=25e-9)
    with pytest.raises(MeasureError, match="did not start"):
        drift_bench.read_points(found, [Window(2, 0, 0.36, 20e-9, 30e-9)], 5)


def test_rising_holds_points_past_the_peak():
    assert drift_bench.rising([1.0, 3.0, 2.0, 2.5, 6.0]) == ([1.0, 3.0, 4.0, 5.0, 6.0], 2)
    assert drift_bench.rising([1.0, 2.0, 3.0]) == ([1.0, 2.0, 3.0], 0)


def test_temperature_labels_have_no_sign():
    assert drift_bench.temp_label(125.0) == "125c"
    assert drift_bench.temp_label(-40.0) == "m40c"


def test_directions_name_the_hot_and_cold_ends_in_either_order():
    hot, cold = "parameters at 125", "parameters at -40"
    expected = (("hot_to_cold", hot, cold), ("cold_to_hot", cold, hot), ("hot_to_hot", hot, hot), ("cold_to_cold", cold, cold))
    assert drift_bench.directions((125.0, hot), (-40.0, cold)) == expected
    assert drift_bench.directions((-40.0, cold), (125.0, hot)) == expected
    with pytest.raises(ValueError):
        drift_bench.directions((27.0, hot), (27.0, cold))
