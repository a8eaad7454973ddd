import json

import numpy as np
import pytest

from medra import bands, design, model
from medra.bands import Bands
from medra.measure import MeasureError
from medra.model import ParameterError
from medra.spice import SimulationError

POINTS = bands.POINTS
# taps one chord apart, as the ladder makes them
TAPS = (0.40 - design.CHORD_SPAN_NOMINAL, 0.40, 0.40 + design.CHORD_SPAN_NOMINAL)


def centre(band):
    return 3.92e9 * (1 - 0.009 * band)


def linear(slope=design.KVCO_NOMINAL, steeper=None):
    """Bands 0.9% apart, straight at `slope`; `steeper` bends every band above the mid tap."""
    curves = []
    for band in range(model.BANDS):
        values = []
        for vctrl in POINTS:
            gain = steeper if steeper is not None and vctrl > TAPS[1] else slope
            values.append(centre(band) + slope * (min(vctrl, TAPS[1]) - 0.55) + gain * max(vctrl - TAPS[1], 0))
        curves.append([list(POINTS), values])
    return Bands(125e6, curves, TAPS, "synthetic")


def rows(found):
    return dict(found)


def expected_code(slope, ratio=design.N_NOMINAL):
    # count difference over one chord, as the logic counts it at the spread's centre
    target = design.search_ratio(ratio)
    gain = (design.edge_count(centre(0) + slope * design.CHORD_SPAN_NOMINAL, target)
            - design.edge_count(centre(0), target))
    return round(design.gain_target() / (design.ICP_UNIT_SHARE * gain)) - design.CODE_OFFSET


def test_chord_gains_read_each_side_of_the_mid_tap():
    low = bands.chord_gains(linear(200e6, 80e6), 0.25, 0.40)
    high = bands.chord_gains(linear(200e6, 80e6), 0.40, 0.55)
    assert low == pytest.approx([200e6] * 16, rel=1e-9)
    assert high == pytest.approx([80e6] * 16, rel=1e-9)


def test_steep_bands_calibrate_to_a_low_code():
    slope = 1.48 * design.KVCO_NOMINAL
    found = rows(bands.figures(linear(slope)))
    assert found["calibration_failures"] == 0
    assert found["code_min"] == found["code_max"] == expected_code(slope, 30.08) == 0
    assert found["kvco_low_chord_min_mhz"] == pytest.approx(slope / 1e6, rel=1e-9)


def test_half_the_gain_needs_codes_past_the_range():
    slope = 0.70 * design.KVCO_NOMINAL
    assert expected_code(slope) > 15
    found = rows(bands.figures(linear(slope)))
    assert found["calibration_failures"] == 129
    assert "code_min" not in found


def test_middling_gain_gives_a_middling_code():
    # the count difference falls as 1/N, so the code rises over the ratio range
    slope = 1.11 * design.KVCO_NOMINAL
    found = rows(bands.figures(linear(slope)))
    low, high = expected_code(slope, 28.8), expected_code(slope, 30.08)
    assert (low, high) == (5, 6)
    assert found["code_min"] in (low, low + 1)
    assert found["code_max"] in (high - 1, high)
    assert found["code_min"] <= found["code_max"]


def test_coverage_and_lock_points_known_values():
    found = rows(bands.figures(linear(200e6)))
    assert found["f_high_ghz"] == pytest.approx((centre(0) + 0.3 * 200e6) / 1e9, rel=1e-9)
    assert found["f_low_ghz"] == pytest.approx((centre(15) - 0.3 * 200e6) / 1e9, rel=1e-9)
    # width 120 MHz, neighbours 0.9% of the upper band's centre apart
    assert found["band_overlap"] == pytest.approx(1 - 0.009 * centre(0) / 120e6, rel=1e-6)
    setting = next(item for item in bands.settings(linear(200e6)) if item.ratio == pytest.approx(29.6))
    assert setting.vctrl_top == pytest.approx(0.55 + (3.7e9 - centre(setting.band)) / 200e6, abs=2e-6)
    assert setting.vctrl_top - setting.vctrl_bottom == pytest.approx(0.005 * 3.7e9 / 200e6, abs=2e-6)


def test_lowest_and_highest_lock_points_in_either_order():
    # a band that falls with the control would fail; a shift that puts every band 1% up lowers every lock point
    up = linear(200e6)
    up.curves = [[vctrl, [value * 1.01 for value in values]] for vctrl, values in up.curves]
    plain, raised = rows(bands.figures(linear(200e6))), rows(bands.figures(Bands(125e6, up.curves, TAPS)))
    assert plain["lock_vctrl_min"] < plain["lock_vctrl_max"]
    assert raised["band_first"] >= plain["band_first"]


def test_round_trip_and_model_parameters(tmp_path):
    path = tmp_path / "bands.json"
    linear().save(path)
    again = Bands.load(path)
    assert again.taps == TAPS
    assert again.curves == json.loads(path.read_text())["curves"]
    model_file = tmp_path / "parameters.json"
    model_file.write_text(json.dumps({"f_ref": 125e6, "curves": linear().curves, "taps": list(TAPS),
                                      "r1": 20e3, "corner": "tt"}))
    assert Bands.load(model_file).corner == "tt"


@pytest.mark.parametrize("change", [
    {"taps": [0.40, 0.25, 0.55]},
    {"taps": [0.25, 0.40]},
    {"f_ref": -1},
    {"curves": "none"},
])
def test_garbled_bands_fail(change):
    values = {"f_ref": 125e6, "curves": linear().curves, "taps": list(TAPS)}
    values.update(change)
    with pytest.raises(ParameterError):
        Bands(**values)


def test_missing_band_and_garbled_file_fail(tmp_path):
    curves = linear().curves[:15]
    with pytest.raises(ParameterError):
        Bands(125e6, curves, TAPS)
    falling = linear().curves
    falling[3] = [falling[3][0], falling[3][1][::-1]]
    with pytest.raises(ParameterError):
        bands.figures(Bands(125e6, falling, TAPS))
    path = tmp_path / "bands.json"
    path.write_text('{"f_ref": 125e6, "curves": [')
    with pytest.raises(ParameterError):
        Bands.load(path)
    path.write_text('{"f_ref": 125e6}')
    with pytest.raises(ParameterError):
        Bands.load(path)


def test_read_prints_figures_and_fails_on_garbled_file(tmp_path, capsys):
    path = tmp_path / "bands.json"
    linear().save(path)
    bands.main(["--read", str(path)])
    printed = capsys.readouterr().out
    assert "calibration_failures = 0" in printed
    assert "tap_mid = 0.40000" in printed
    path.write_text("{}")
    with pytest.raises(ParameterError):
        bands.main(["--read", str(path)])


# varactor C-V, pump about the lock points

def tanh_cv(midpoint, low=100e-15, high=300e-15):
    voltages = np.round(np.arange(0, 1.2001, 0.01), 4)
    return voltages, low + (high - low) / 2 * (1 - np.tanh((voltages - midpoint) / 0.08))


def test_cv_midpoint_of_a_known_curve():
    for midpoint in (0.233, 0.501):
        voltages, capacitance = tanh_cv(midpoint)
        assert bands.cv_midpoint(voltages, capacitance) == pytest.approx(midpoint, abs=1e-3)


def test_cv_that_rises_or_is_garbled_fails():
    voltages, capacitance = tanh_cv(0.4)
    with pytest.raises(MeasureError):
        bands.cv_midpoint(voltages, capacitance[::-1])
    with pytest.raises(MeasureError):
        bands.cv_midpoint(voltages[:-1], capacitance)
    with pytest.raises(MeasureError):
        bands.cv_midpoint(voltages[::-1], capacitance)
    broken = capacitance.copy()
    broken[5] = np.nan
    with pytest.raises(MeasureError):
        bands.cv_midpoint(voltages, broken)


def pump(slope_up=0.0, slope_down=0.0, codes=range(0, 16), levels=(0.1, 0.25, 0.4, 0.55, 0.7)):
    """Currents of (16 + code) units of 4 uA, each half moving by its slope per volt from 0.4 V."""
    return {level: {code: ((16 + code) * 4e-6 * (1 + slope_up * (level - 0.4)),
                           (16 + code) * 4e-6 * (1 + slope_down * (level - 0.4))) for code in codes}
            for level in levels}


def test_pump_current_between_and_outside_the_measured_voltages():
    table = bands.pump_table(pump(0.1, -0.2))
    up, down = bands.pump_current(table, 8, 0.325)
    assert up == pytest.approx(96e-6 * (1 - 0.0075), rel=1e-12)
    assert down == pytest.approx(96e-6 * (1 + 0.015), rel=1e-12)
    with pytest.raises(ParameterError):
        bands.pump_current(table, 8, 0.05)
    with pytest.raises(ParameterError):
        bands.pump_current(table, 16, 0.4)


def test_pump_error_is_the_worst_half_at_the_furthest_lock_point():
    found = bands.settings(linear())
    voltages = [value for setting in found for value in (setting.vctrl_top, setting.vctrl_bottom)]
    mid = TAPS[1]
    furthest = max(voltages, key=lambda value: abs(value - mid))
    for slopes in ((0.02, -0.08), (-0.08, 0.02)):
        error, _, vctrl = bands.pump_error(bands.pump_table(pump(*slopes, levels=(0.1, 0.4, 0.55, 0.85))), mid, found)
        assert vctrl == pytest.approx(furthest)
        assert error == pytest.approx(0.08 * abs(furthest - mid), rel=1e-6)


def test_figures_with_the_cv_and_pump():
    measured = linear()
    measured.cv_midpoint = 0.38
    measured.pump = pump(0.0, -0.05, levels=(0.1, 0.4, 0.85))
    found = rows(bands.figures(measured))
    assert found["cv_midpoint_v"] == pytest.approx(0.38)
    assert found["mid_tap_from_cv_midpoint_v"] == pytest.approx(0.02)
    assert found["lock_gain_min_mhz"] == pytest.approx(design.KVCO_NOMINAL / 1e6, rel=1e-6)
    assert found["pump_error_max_pct"] == pytest.approx(
        5 * max(found["lock_below_mid_max_v"], found["lock_above_mid_max_v"]), rel=1e-6)
    assert found["lock_below_mid_max_v"] == pytest.approx(TAPS[1] - found["lock_vctrl_min"])


@pytest.mark.parametrize("table", [
    {0.4: {0: (1e-6, 1e-6)}},
    {0.4: {0: (1e-6, 1e-6)}, 0.5: {1: (1e-6, 1e-6)}},
    {0.4: {0: (1e-6, -1e-6)}, 0.5: {0: (1e-6, 1e-6)}},
    {0.4: {0: (1e-6,)}, 0.5: {0: (1e-6, 1e-6)}},
    {"low": {0: (1e-6, 1e-6)}, 0.5: {0: (1e-6, 1e-6)}},
    "none",
])
def test_garbled_pump_table_fails(table):
    with pytest.raises(ParameterError):
        bands.pump_table(table)


def test_pump_and_cv_round_trip(tmp_path):
    measured = linear(200e6)
    measured.cv_midpoint = 0.41
    measured.pump = pump(levels=(0.2, 0.4))
    path = tmp_path / "bands.json"
    measured.save(path)
    again = Bands.load(path)
    assert again.cv_midpoint == 0.41
    assert again.pump == bands.pump_table(pump(levels=(0.2, 0.4)))


def test_pump_grid_spans_the_lock_points_and_holds_the_mid_tap():
    assert bands.pump_grid(0.17, 0.52, 0.333) == [0.15, 0.2, 0.25, 0.3, 0.333, 0.35, 0.4, 0.45, 0.5, 0.55]
    assert bands.pump_grid(0.3, 0.5, 0.25) == [0.25, 0.3, 0.35, 0.4, 0.45, 0.5]


def test_sweep_common_mode_reads_the_band_at_the_mid_tap(tmp_path):
    class Folder:
        folder = tmp_path
    (tmp_path / "tuning").mkdir()
    lines = [f"common_b8_v{point} = {0.80 + 0.01 * point}" for point in range(len(POINTS))]
    (tmp_path / "tuning" / "tuning_sweep.log").write_text("\n".join(lines) + "\n")
    assert bands.sweep_common_mode(Folder, 8, "tuning", POINTS[1] + 0.075) == pytest.approx(0.815)
    with pytest.raises(SimulationError):
        bands.sweep_common_mode(Folder, 9, "tuning", 0.4)
