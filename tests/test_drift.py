import numpy as np
import pytest

from medra import design, drift, model
from medra.drift import Point
from medra.model import ParameterError, Parameters

POINTS = design.TUNING_POINTS
SLOPE = 200e6


def centre(band):
    return 3.92e9 * (1 - 0.009 * band)


def synthetic(shift=0.0, drop=None):
    """Linear bands 0.9% apart at 200 MHz/V, every one moved by the relative `shift`."""
    curves = []
    for band in range(model.BANDS):
        middle = centre(band) * (1 + shift)
        curves.append(None if band == drop else
                      [list(POINTS), [middle + SLOPE * (vctrl - 0.55) for vctrl in POINTS]])
    unit = 113e-6 / 23
    return Parameters(f_ref=125e6, curves=curves,
                      icp_up=[(16 + code) * unit for code in range(16)],
                      icp_dn=[(16 + code) * unit for code in range(16)],
                      r1=20e3, c1=35.1e-12, c2=1.7e-12, taps=(0.25, 0.40, 0.55),
                      divider_delay=0.65e-9, reset_width=0.4e-9, restart_time=50e-9)


def frequency(band, vctrl, shift=0.0):
    return centre(band) * (1 + shift) + SLOPE * (vctrl - 0.55)


def nearest_band(ratio):
    target = design.search_ratio(ratio) * 125e6
    return min(range(model.BANDS), key=lambda band: abs(frequency(band, 0.40) - target))


def find(found, ratio, spread):
    return next(point for point in found if point.ratio == pytest.approx(ratio) and point.spread == spread)


def test_unchanged_conditions_keep_every_lock_point():
    found = drift.points(synthetic(), synthetic())
    assert len(found) == 2 * len(drift.ratios())
    for point in found:
        assert point.vctrl_moved == pytest.approx(point.vctrl_chosen, abs=2e-6)
        assert not point.outside


def test_band_is_the_nearest_at_the_mid_tap_and_lock_point_is_exact():
    found = drift.points(synthetic(), synthetic(-0.004))
    point = find(found, 29.6, "top")
    assert point.band == nearest_band(29.6)
    assert point.frequency == pytest.approx(3.7e9)
    expected = 0.55 + (3.7e9 - centre(point.band)) / SLOPE
    assert point.vctrl_chosen == pytest.approx(expected, abs=2e-6)
    assert point.vctrl_moved == pytest.approx(0.55 + (3.7e9 - centre(point.band) * 0.996) / SLOPE, abs=2e-6)
    bottom = find(found, 29.6, "bottom")
    assert bottom.band == point.band
    assert bottom.frequency == pytest.approx(3.7e9 * 0.995)


def test_slower_bands_push_the_lock_points_over_the_top():
    shift = -0.03
    found = drift.points(synthetic(), synthetic(shift))
    point = find(found, 29.6, "top")
    highest = frequency(point.band, 0.85, shift)
    assert point.shortfall == pytest.approx(3.7e9 - highest, rel=1e-9)
    assert point.shortfall > 0
    assert point.vctrl_moved > design.VCTRL_HIGH
    assert all(p.vctrl_moved > p.vctrl_chosen for p in found)


def test_faster_bands_push_the_lock_points_under_the_bottom():
    shift = 0.03
    found = drift.points(synthetic(), synthetic(shift))
    point = find(found, 29.6, "bottom")
    lowest = frequency(point.band, 0.25, shift)
    assert point.shortfall == pytest.approx(3.7e9 * 0.995 - lowest, rel=1e-9)
    assert point.shortfall < 0
    assert point.vctrl_moved < design.VCTRL_LOW
    assert all(p.vctrl_moved < p.vctrl_chosen for p in found)


def test_worst_points_in_either_order():
    high = Point(29.0, "top", 8, 3.6e9, 0.40, 0.90, 2e6)
    low = Point(30.0, "bottom", 3, 3.7e9, 0.40, 0.20, -5e6)
    inside = Point(29.5, "top", 5, 3.69e9, 0.40, 0.50, 0.0)
    for order in ([high, low, inside], [inside, low, high]):
        highest, lowest, furthest = drift.worst(order)
        assert highest is high
        assert lowest is low
        assert furthest is low
    with pytest.raises(ValueError):
        drift.worst([])


def test_band_shift_and_step_known_values():
    shift = drift.band_shift(synthetic(), synthetic(-0.01), 0.55)
    assert np.allclose(shift, -0.01, atol=1e-12)
    steps = drift.band_steps(synthetic(), 0.55)
    assert steps[0] == pytest.approx(1 / 0.991 - 1, rel=1e-9)
    assert np.all(steps > 0)


def test_missing_band_fails():
    with pytest.raises(ParameterError):
        drift.points(synthetic(), synthetic(drop=7))


def test_garbled_parameters_file_fails(tmp_path, capsys):
    good = tmp_path / "good.json"
    synthetic().save(good)
    garbled = tmp_path / "garbled.json"
    garbled.write_text(good.read_text()[:200])
    assert drift.main([str(good), str(garbled)]) == 1
    assert "drift:" in capsys.readouterr().err
    assert drift.main([str(good), str(tmp_path / "absent.json")]) == 1


def test_main_prints_the_figures(tmp_path, capsys):
    chosen, moved = tmp_path / "chosen.json", tmp_path / "moved.json"
    synthetic().save(chosen)
    synthetic(-0.03).save(moved)
    assert drift.main([str(chosen), str(moved)]) == 0
    printed = capsys.readouterr().out
    assert "outside_window = " in printed
    # at 0.40 V a band lies 30 MHz under its centre, so its 3% is a little more of the band
    band0 = (centre(0) * 0.97 - 30e6) / (centre(0) - 30e6) - 1
    band15 = (centre(15) * 0.97 - 30e6) / (centre(15) - 30e6) - 1
    assert f"band_shift_at_mid_tap_pct = {100 * band15:.3f} to {100 * band0:.3f}" in printed


# model rows with the band and code frozen from the search

def test_frozen_lock_points_agree_with_the_model_when_nothing_moves():
    parameters = synthetic()
    frozen = drift.frozen_lock_points(parameters, parameters)
    plain = model.lock_points(parameters)
    assert [(point.band, point.code) for point in frozen] == [(point.band, point.code) for point in plain]
    assert [point.bandwidth for point in frozen] == pytest.approx([point.bandwidth for point in plain], rel=1e-12)
    assert [point.vctrl for point in frozen] == pytest.approx([point.vctrl for point in plain], abs=1e-9)



def test_frozen_lock_points_take_the_loaded_c2_as_the_model_does():
    parameters = synthetic()
    parameters.c2_loaded = [[0.25, 0.85], [3.4e-12, 1.7e-12]]
    frozen = drift.frozen_lock_points(parameters, parameters)
    plain = model.lock_points(parameters)
    assert [point.c2 for point in frozen] == pytest.approx([point.c2 for point in plain], rel=1e-12)
    assert [point.bandwidth for point in frozen] == pytest.approx([point.bandwidth for point in plain], rel=1e-12)
    unloaded = model.lock_points(synthetic())
    assert min(point.c2 for point in frozen) > 1.7e-12
    assert all(loaded.phase_margin < alone.phase_margin for loaded, alone in zip(frozen, unloaded))

@pytest.mark.parametrize("shift", [0.003, -0.003])
def test_frozen_lock_points_move_with_the_band_and_keep_the_code(shift):
    chosen, moved = synthetic(), synthetic(shift)
    frozen = drift.frozen_lock_points(chosen, moved)
    plain = model.lock_points(chosen)
    for before, after in zip(plain, frozen):
        assert (after.band, after.code) == (before.band, before.code)
        # every band moves by shift of its own frequency at the lock point's gain
        moved_by = -shift * centre(before.band) / SLOPE
        assert after.vctrl - before.vctrl == pytest.approx(moved_by, abs=2e-4)


def test_model_rows_name_the_bandwidth_and_lock_points():
    chosen, moved = synthetic(), synthetic(0.004)
    rows = drift.model_rows(chosen, moved, dynamics=False)
    names = [name for name, _ in rows]
    assert names.count("bandwidth_mhz") == 2 and "phase_margin_deg" in names
    found = dict(rows)
    frozen = drift.frozen_lock_points(chosen, moved)
    assert found["lock_vctrl_min"] == pytest.approx(min(point.vctrl for point in frozen))
    assert found["lock_gain_min_mhz"] == pytest.approx(SLOPE / 1e6, rel=1e-6)
    bandwidths = [value for name, value in rows if name == "bandwidth_mhz"]
    assert bandwidths[0] <= bandwidths[1]


def test_model_rows_of_a_dropped_band_fail():
    with pytest.raises(ParameterError):
        drift.model_rows(synthetic(), synthetic(drop=4), dynamics=False)


def test_held_rows_of_an_unchanged_chip_are_the_models_own():
    parameters = synthetic()
    parameters.first_delay = 4.3e-9
    missing = []
    rows = dict(drift.held_rows(parameters, parameters, missing, step=0.64))
    points = [point for point in model.lock_points(parameters, step=0.64)]
    assert rows["bandwidth_mhz"] == pytest.approx(max(point.bandwidth for point in points) / 1e6)
    assert rows["phase_margin_deg"] == pytest.approx(min(point.phase_margin for point in points))
    assert rows["lock_points_outside_window"] == 0
    assert rows["relock_unsettled"] == 0
    assert 0 < rows["relock_us"] < 3
    assert rows["spread_depth_pct"] == pytest.approx(0.5, abs=0.02)
    assert missing == []


def test_held_rows_of_a_moved_chip_follow_the_move():
    chosen, moved = synthetic(), synthetic(0.012)
    moved.first_delay = 4.3e-9
    rows = dict(drift.held_rows(chosen, moved, [], step=0.64))
    found = drift.points(chosen, moved, step=0.64)
    assert rows["lock_points_outside_window"] == sum(1 for point in found if point.outside) > 0
    assert rows["lock_vctrl_min"] == pytest.approx(min(point.vctrl_moved for point in found), abs=1e-5)
    assert rows["lock_vctrl_max"] == pytest.approx(max(point.vctrl_moved for point in found), abs=1e-5)
    assert rows["lock_vctrl_max"] < max(point.vctrl_chosen for point in found)


def test_held_rows_need_every_band_the_search_picks():
    with pytest.raises((ParameterError, model.ModelError, TypeError)):
        drift.held_rows(synthetic(), synthetic(drop=nearest_band(29.6)), [], step=0.64)


def grid(parameters, scale_up=1.0, scale_down=1.0, volts=(0.05, 0.45, 0.85)):
    return drift.PumpGrid(volts, [{code: (scale_up * parameters.icp_up[code], scale_down * parameters.icp_dn[code])
                                   for code in range(model.CODES)} for _ in volts])


def test_pump_grid_is_linear_between_its_points_and_held_past_them():
    pump = drift.PumpGrid([0.1, 0.5], [{code: (10e-6, 20e-6) for code in range(16)},
                                       {code: (30e-6, 20e-6 + code * 1e-6) for code in range(16)}])
    assert pump.at(3, 0.3) == pytest.approx((20e-6, 21.5e-6))
    assert pump.at(3, 0.0) == pytest.approx((10e-6, 20e-6))
    assert pump.at(3, 0.9) == pytest.approx((30e-6, 23e-6))


@pytest.mark.parametrize("volts, currents", [
    ([0.1], [{code: (1e-6, 1e-6) for code in range(16)}]),
    ([0.5, 0.1], [{code: (1e-6, 1e-6) for code in range(16)}] * 2),
    ([0.1, 0.5], [{code: (1e-6, 1e-6) for code in range(15)}] * 2),
    ([0.1, 0.5], [{code: (1e-6, -1e-6) for code in range(16)}] * 2),
])
def test_pump_grid_refuses_a_garbled_table(volts, currents):
    with pytest.raises(ParameterError):
        drift.PumpGrid(volts, currents)


def test_held_rows_take_the_pump_at_each_lock_point():
    parameters = synthetic()
    parameters.first_delay = 4.3e-9
    rows = drift.held_rows(parameters, parameters, [], step=0.64, pump=grid(parameters, 2.0, 2.0))
    found = drift.frozen_lock_points(parameters, parameters, step=0.64)
    doubled, _ = model.crossover(parameters, [2 * parameters.icp(point.code) for point in found],
                                 [point.kvco for point in found], [point.locked_ratio for point in found],
                                 [point.c2 for point in found])
    bandwidths = [value for name, value in rows if name == "bandwidth_mhz"]
    assert bandwidths == pytest.approx([min(doubled) / 1e6, max(doubled) / 1e6])
    named = dict(rows)
    assert named["pump_mismatch_max_pct"] == pytest.approx(0.0, abs=1e-9)
    assert named["pump_current_min_share"] == pytest.approx(1.0)


def test_pumped_replaces_one_code_only():
    parameters = synthetic()
    changed = drift.pumped(parameters, 5, 1e-4, 2e-4)
    assert changed.icp_up[5] == 1e-4 and changed.icp_dn[5] == 2e-4
    assert changed.icp_up[4] == parameters.icp_up[4] and parameters.icp_up[5] != 1e-4
