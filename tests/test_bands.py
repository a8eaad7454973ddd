import json

import pytest

from medra import bands, design, model
from medra.bands import Bands
from medra.model import ParameterError

POINTS = bands.POINTS
TAPS = (0.25, 0.40, 0.55)


def centre(band):
    return 3.92e9 * (1 - 0.009 * band)


def linear(slope=200e6, steeper=None):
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
    # count difference over the 0.15 V chord, as the logic counts it at the spread's centre
    target = design.search_ratio(ratio)
    gain = design.edge_count(centre(0) + slope * 0.15, target) - design.edge_count(centre(0), target)
    return round(design.gain_target() / (design.ICP_UNIT_SHARE * gain)) - design.CODE_OFFSET


def test_chord_gains_read_each_side_of_the_mid_tap():
    low = bands.chord_gains(linear(200e6, 80e6), 0.25, 0.40)
    high = bands.chord_gains(linear(200e6, 80e6), 0.40, 0.55)
    assert low == pytest.approx([200e6] * 16, rel=1e-9)
    assert high == pytest.approx([80e6] * 16, rel=1e-9)


def test_steep_bands_calibrate_to_a_low_code():
    found = rows(bands.figures(linear(200e6)))
    assert found["calibration_failures"] == 0
    assert found["code_min"] == found["code_max"] == expected_code(200e6, 30.08) == 0
    assert found["kvco_low_chord_min_mhz"] == pytest.approx(200, rel=1e-9)


def test_half_the_gain_needs_codes_past_the_range():
    assert expected_code(100e6) > 15
    found = rows(bands.figures(linear(100e6)))
    assert found["calibration_failures"] == 129
    assert "code_min" not in found


def test_middling_gain_gives_a_middling_code():
    # the count difference falls as 1/N, so the code rises over the ratio range
    found = rows(bands.figures(linear(150e6)))
    low, high = expected_code(150e6, 28.8), expected_code(150e6, 30.08)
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
    linear(200e6).save(path)
    bands.main(["--read", str(path)])
    printed = capsys.readouterr().out
    assert "calibration_failures = 0" in printed
    assert "tap_mid = 0.40000" in printed
    path.write_text("{}")
    with pytest.raises(ParameterError):
        bands.main(["--read", str(path)])
