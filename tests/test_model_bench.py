import io

import numpy as np
import pytest

from medra import characterise, model_bench
from medra.spice import SimulationError


class FakeCorner:
    """Hands back a written log in place of running a deck, and keeps the parameters it was given."""

    def __init__(self, log="", folder=None, name="tt"):
        self.log = log
        self.folder = folder
        self.name = name
        self.calls = []

    def run(self, deck, name, parameters=None, minutes=60):
        self.calls.append((deck, name, parameters))
        return self.log


# sweep deck's windows

def sweep_log(bands, count, extra=""):
    lines = []
    for band in bands:
        lines.append(f"start_b{band} = {1e-9 + band * 1e-11:.6e}")
        for point, vctrl in enumerate(model_bench.POINTS[:count]):
            lines += [f"f_b{band}_v{point} = {3.6e9 + band * 1e7 + point * 1e6:.6e}",
                      f"vctrl_b{band}_v{point} = {vctrl}", f"common_b{band}_v{point} = {0.82 - 0.01 * point}"]
    return "\n".join(lines) + "\n" + extra


def test_default_sweep_counts_its_first_point_as_before():
    corner = FakeCorner(sweep_log([3], 5))
    characterise.tuning_sweep(corner, "tuning", [3], model_bench.POINTS)
    sent = corner.calls[0][2]
    assert sent["first_from"] == pytest.approx(sent["start"] - sent["hold"] + sent["lead"])
    assert sent["first_from"] == pytest.approx(6.5e-9)
    assert sent["first_cycles"] == sent["cycles"] == 11


def test_sweep_sends_its_own_first_window():
    corner = FakeCorner(sweep_log([3, 4], 5))
    curves, starts = characterise.tuning_sweep(corner, "tuning", [3, 4], model_bench.POINTS, model_bench.SWEEP)
    sent = corner.calls[0][2]
    first_from, first_cycles = model_bench.SWEEP.first
    assert (sent["first_from"], sent["first_cycles"]) == (first_from, first_cycles)
    assert (sent["hold"], sent["lead"], sent["cycles"]) == (model_bench.SWEEP.hold, model_bench.SWEEP.lead,
                                                           model_bench.SWEEP.cycles)
    assert curves[4][2] == pytest.approx(3.642e9)
    assert starts[3] == pytest.approx(1.03e-9)


def test_every_count_of_the_model_sweep_fits_inside_its_step_down_to_3p2_ghz():
    # the lowest point at any corner or crossing is 3.344 GHz (ff_wcs); a count that the first rise
    # starts one period late still ends before the next step
    sweep = model_bench.SWEEP
    first_from, first_cycles = sweep.first
    period = 1 / 3.2e9
    assert first_from + first_cycles * period < sweep.start
    assert sweep.lead + sweep.cycles * period < sweep.hold


def test_model_sweep_is_shorter_than_the_settled_one():
    sweep, settled = model_bench.SWEEP, characterise.MODEL_SWEEP
    assert sweep.start + 4 * sweep.hold < 0.9 * (settled.start + 4 * settled.hold)
    # the start-up drift at the first point and the settling after each step are read as the long counts read them
    assert sweep.first[0] >= 7e-9
    assert sweep.lead >= 1.5e-9


# tank common mode from the sweep

def test_common_modes_of_each_band_and_point(tmp_path):
    (tmp_path / "tuning").mkdir()
    (tmp_path / "tuning" / "tuning_sweep.log").write_text(sweep_log([6, 7], 5))
    levels = characterise.sweep_common_modes(FakeCorner(folder=tmp_path), "tuning", [6, 7], 5)
    assert levels[7] == pytest.approx([0.82, 0.81, 0.80, 0.79, 0.78])
    assert sorted(levels) == [6, 7]


@pytest.mark.parametrize("text", [sweep_log([6], 4), sweep_log([6], 5, "Error: band 6 point 4 has no count\n")])
def test_common_modes_of_a_short_or_failed_run_fail(tmp_path, text):
    (tmp_path / "tuning").mkdir()
    (tmp_path / "tuning" / "tuning_sweep.log").write_text(text)
    with pytest.raises(SimulationError):
        characterise.sweep_common_modes(FakeCorner(folder=tmp_path), "tuning", [6], 5)


def test_common_modes_of_a_missing_log_fail(tmp_path):
    with pytest.raises(SimulationError):
        characterise.sweep_common_modes(FakeCorner(folder=tmp_path), "tuning", [6], 5)


def test_tank_common_mode_is_the_mean_at_the_outer_taps():
    # 0.83 V at 0.25 V falling 0.1 V a volt, so 0.80 V at 0.55 V
    levels = [0.83 - 0.1 * (vctrl - 0.25) for vctrl in model_bench.POINTS]
    assert model_bench.tank_common_mode(levels, (0.25, 0.40, 0.85)) == pytest.approx((0.83 + 0.77) / 2)
    assert model_bench.tank_common_mode(levels, (0.30, 0.50, 0.70)) == pytest.approx((0.825 + 0.785) / 2)
    # the mid tap is not read
    assert model_bench.tank_common_mode(levels, (0.30, 0.80, 0.70)) == pytest.approx((0.825 + 0.785) / 2)


def test_tank_common_mode_bends_with_the_points():
    levels = [0.80, 0.84, 0.82, 0.81, 0.80]
    assert model_bench.tank_common_mode(levels, (0.325, 0.40, 0.40)) == pytest.approx((0.82 + 0.84) / 2)


# the bench's own measurement, with each deck replaced

@pytest.fixture
def measured(monkeypatch):
    used = {"loads": [], "sweeps": []}

    def sweep(corner, name, bands, points, sweep=characterise.MODEL_SWEEP):
        used["sweeps"].append(sweep)
        curves = {band: [3.9e9 - 3e7 * band + 1.2e8 * (vctrl - 0.55) for vctrl in points] for band in bands}
        return curves, {band: 1e-9 + 1e-11 * band for band in bands}

    pump = {code: ((16 + code) * 5e-6, (16 + code) * 4.9e-6) for code in range(16)}

    def filter_loads(corner, band, code, tank_cm, points):
        used["loads"].append(tank_cm)
        return [(2e4, 3.5e-11, 2.5e-12 + 1e-12 * (0.85 - vctrl), 1e-9) for vctrl in points]

    monkeypatch.setattr(characterise, "tuning_sweep", sweep)
    monkeypatch.setattr(characterise, "sweep_common_modes", lambda corner, name, bands, count: {
        band: [0.83 - 0.01 * band - 0.02 * point for point in range(count)] for band in bands})
    monkeypatch.setattr(characterise, "taps_and_resistance", lambda corner: ([0.4, 0.55, 0.7], 1.3e4))
    monkeypatch.setattr(characterise, "pump", lambda corner, codes, vctrl: pump)
    monkeypatch.setattr(characterise, "filter_values", lambda corner: (2e4, 3.5e-11, 2.5e-12))
    monkeypatch.setattr(characterise, "reset_width", lambda corner: 5e-10)
    monkeypatch.setattr(characterise, "filter_loads", filter_loads)
    monkeypatch.setattr(characterise, "first_edge", lambda corner, band, vctrl: (4.8e-9, 6.5e-10))

    def no_run(*arguments, **keywords):
        raise AssertionError("the model bench runs no other deck")

    monkeypatch.setattr(characterise, "tuning", no_run)
    monkeypatch.setattr(characterise, "tank_common_mode", no_run)
    return FakeCorner(), used


def test_model_parameters_take_each_measurement_in_its_place(measured):
    corner, used = measured
    parameters, loading = model_bench.measure_parameters(corner)
    assert parameters.curves[0][1][2] == pytest.approx(3.9e9)
    assert parameters.curves[15][1][2] == pytest.approx(3.9e9 - 15 * 3e7)
    assert list(parameters.curves[4][0]) == model_bench.POINTS
    assert parameters.icp_up[3] == pytest.approx(19 * 5e-6)
    assert parameters.icp_dn[3] == pytest.approx(19 * 4.9e-6)
    assert parameters.icp_up[15] > parameters.icp_up[0]
    assert (parameters.r1, parameters.c1, parameters.c2) == pytest.approx((2e4, 3.5e-11, 2.5e-12))
    assert parameters.divider_delay == pytest.approx(6.5e-10)
    assert parameters.first_delay == pytest.approx(4.8e-9)
    assert parameters.restart_time == pytest.approx(1e-9 + 15e-11)
    assert parameters.taps == pytest.approx((0.4, 0.55, 0.7))
    assert parameters.precharge_resistance == pytest.approx(1.3e4)
    assert parameters.c2_loaded[0] == model_bench.C2_POINTS
    assert parameters.c2_at(0.85) == pytest.approx(2.5e-12)
    assert parameters.c2_at(0.25) == pytest.approx(3.1e-12)
    assert 0 <= loading.band < 16 and 0 <= loading.code < 16
    # the loads band's common mode at the outer taps, 0.4 and 0.7 V, which are points 1 and 3
    expected = 0.83 - 0.01 * loading.band - 0.02 * np.mean([1, 3])
    assert loading.tank_cm == pytest.approx(expected)
    assert used["loads"] == [pytest.approx(expected)]
    assert used["sweeps"] == [model_bench.SWEEP] * len(model_bench.BAND_GROUPS)


def test_model_parameters_with_other_counts(measured):
    corner, used = measured
    settled = characterise.Sweep(start=20e-9, hold=8e-9, lead=5e-9, cycles=11, step=4.505e-12)
    parameters, _ = model_bench.measure_parameters(corner, counts=settled)
    assert used["sweeps"] == [settled] * len(model_bench.BAND_GROUPS)
    assert parameters.curves[0][1][2] == pytest.approx(3.9e9)


def test_model_parameters_refuse_a_curve_that_falls(measured, monkeypatch):
    corner, _ = measured
    falling = {band: [3.9e9, 3.8e9, 3.85e9, 3.9e9, 3.95e9] for band in range(16)}
    monkeypatch.setattr(characterise, "tuning_sweep",
                        lambda corner, name, bands, points, sweep: ({band: falling[band] for band in bands},
                                                                    {band: 1e-9 for band in bands}))
    with pytest.raises(SimulationError):
        model_bench.measure_parameters(corner)


def test_standby_runs_beside_the_loads_only_when_asked(measured, monkeypatch):
    corner, _ = measured
    asked = []

    def report(corner, parameters, stream):
        asked.append(parameters.c2_loaded)
        stream.write("standby_mw = 0.021\n")

    monkeypatch.setattr(model_bench.standby, "report", report)
    model_bench.measure_parameters(corner)
    assert asked == []
    stream = io.StringIO()
    model_bench.measure_parameters(corner, standby_stream=stream)
    assert asked == [None]
    assert stream.getvalue() == "standby_mw = 0.021\n"


def test_a_failed_standby_run_fails_the_measurement(measured, monkeypatch):
    corner, _ = measured

    def report(corner, parameters, stream):
        raise SimulationError("standby.sp failed")

    monkeypatch.setattr(model_bench.standby, "report", report)
    with pytest.raises(SimulationError):
        model_bench.measure_parameters(corner, standby_stream=io.StringIO())


def test_the_bench_runs_no_jitter_estimate():
    assert not hasattr(model_bench, "jitter")
