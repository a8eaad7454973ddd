import numpy as np
import pytest

from medra import standby
from medra.measure import MeasureError
from medra.spice import ROOT

F_REF = 125e6
PERIOD = 1 / F_REF
VDD = 1.2
STATIC = 15e-6
CHARGE = 20e-15


def waveform(cycles=30, static=STATIC, charge=CHARGE, ramp=0.0):
    """Supply current as ngspice reports it (negative while delivering) with a triangular spike of
    `charge` at each reference fall, and a reference that rises at the start of every cycle."""
    fine = np.linspace(0, PERIOD, 801)[:-1]
    time = np.concatenate([cycle * PERIOD + fine for cycle in range(cycles)] + [[cycles * PERIOD]])
    phase = (time % PERIOD) / PERIOD
    width = 0.05
    spike = np.clip(1 - np.abs(phase - 0.5) / width, 0, None) * charge / (width * PERIOD)
    current = -(static * (1 + ramp * time / (cycles * PERIOD)) + spike)
    ref = np.where((phase > 0.01) & (phase < 0.5), VDD, 0.0)
    return {"time": time, "i(vsupply)": current, "v(ref)": ref, standby.BIAS_NODE: np.full(time.shape, 0.46)}


def expected(static=STATIC, charge=CHARGE):
    return VDD * (static + charge * F_REF)


# known answer

def test_power_of_a_known_current():
    waves = waveform()
    power, drift, bias = standby.standby_power(waves, VDD, F_REF)
    assert power == pytest.approx(expected(), rel=1e-3)
    assert abs(drift) < 1e-6
    assert bias == pytest.approx(0.46)


def test_spikes_count_once_a_cycle():
    single, _, _ = standby.standby_power(waveform(), VDD, F_REF)
    fourfold, _, _ = standby.standby_power(waveform(charge=4 * CHARGE), VDD, F_REF)
    assert fourfold == pytest.approx(expected(charge=4 * CHARGE), rel=1e-3)
    assert fourfold - single == pytest.approx(3 * VDD * CHARGE * F_REF, rel=1e-2)


def test_whole_cycles_from_any_phase_give_the_same_power():
    waves = waveform()
    start = 3.3 * PERIOD
    power, each = standby.cycle_power(waves["time"], waves["i(vsupply)"], VDD, start, start + 5 * PERIOD, PERIOD)
    assert power == pytest.approx(expected(), rel=1e-3)
    assert len(each) == 5
    assert np.allclose(each, expected(), rtol=1e-3)


def test_energy_between_points_is_interpolated():
    time = np.array([0.0, 1.0, 2.0])
    current = -np.array([0.0, 2.0, 2.0])
    assert standby.energy(time, current, 1.0, 0.5, 1.5) == pytest.approx(0.75 + 1.0)


# refusals

def test_window_of_part_cycles_fails():
    waves = waveform()
    with pytest.raises(MeasureError, match="whole"):
        standby.cycle_power(waves["time"], waves["i(vsupply)"], VDD, PERIOD, 3.5 * PERIOD, PERIOD)
    with pytest.raises(MeasureError, match="whole"):
        standby.cycle_power(waves["time"], waves["i(vsupply)"], VDD, PERIOD, 1.4 * PERIOD, PERIOD)


def test_missing_supply_current_fails():
    waves = waveform()
    del waves["i(vsupply)"]
    with pytest.raises(MeasureError, match="vsupply"):
        standby.standby_power(waves, VDD, F_REF)


def test_missing_reference_fails():
    waves = waveform()
    del waves["v(ref)"]
    with pytest.raises(MeasureError, match="ref"):
        standby.standby_power(waves, VDD, F_REF)


def test_bias_resting_at_zero_fails():
    waves = waveform()
    waves[standby.BIAS_NODE] = np.full(waves["time"].shape, 0.01)
    with pytest.raises(MeasureError, match="bias"):
        standby.standby_power(waves, VDD, F_REF)
    del waves[standby.BIAS_NODE]
    with pytest.raises(MeasureError, match="bias"):
        standby.standby_power(waves, VDD, F_REF)


def test_current_of_the_wrong_sign_fails():
    waves = waveform()
    waves["i(vsupply)"] = -waves["i(vsupply)"]
    with pytest.raises(MeasureError, match="sign"):
        standby.standby_power(waves, VDD, F_REF)


def test_garbled_current_fails():
    waves = waveform()
    waves["i(vsupply)"][1000] = np.nan
    with pytest.raises(MeasureError):
        standby.standby_power(waves, VDD, F_REF)
    waves = waveform()
    waves["i(vsupply)"] = waves["i(vsupply)"][:-5]
    with pytest.raises(MeasureError):
        standby.standby_power(waves, VDD, F_REF)


def test_run_too_short_for_the_window_fails():
    # the reference rises 1% into each cycle, so the window needs one cycle more than it holds
    needed = standby.SETTLE_CYCLES + standby.CYCLES + 1
    power, _, _ = standby.standby_power(waveform(cycles=needed), VDD, F_REF)
    assert power == pytest.approx(expected(), rel=1e-3)
    with pytest.raises(MeasureError):
        standby.standby_power(waveform(cycles=needed - 1), VDD, F_REF)
    with pytest.raises(MeasureError):
        standby.standby_power(waveform(cycles=standby.SETTLE_CYCLES), VDD, F_REF)


@pytest.mark.parametrize("ramp", [0.2, -0.2])
def test_current_still_moving_fails_either_way(ramp):
    with pytest.raises(MeasureError, match="moving"):
        standby.standby_power(waveform(ramp=ramp), VDD, F_REF)


def test_small_drift_is_reported_with_its_sign():
    _, rising, _ = standby.standby_power(waveform(ramp=0.01), VDD, F_REF)
    _, falling, _ = standby.standby_power(waveform(ramp=-0.01), VDD, F_REF)
    assert rising > 0 > falling
    assert rising == pytest.approx(-falling, rel=0.05)


# settings kept through standby

def test_lock_setting_lands_on_the_spread_centre():
    from medra import design, model
    parameters = model.Parameters.load(ROOT / "tests/cases/parameters_tt.json")
    band, code, vctrl = standby.lock_setting(parameters)
    assert (band, code) == (7, 9)
    frequency = model.tuning(parameters)[band](vctrl)
    assert frequency == pytest.approx(design.search_ratio() * design.F_REF, rel=1e-6)
    assert design.VCTRL_LOW < vctrl < design.VCTRL_HIGH


# the deck

def deck_lines():
    text = (ROOT / "benches/loop/standby.sp").read_text().lower()
    return [line.split() for line in text.splitlines() if line.strip() and not line.startswith("*")]


def test_deck_holds_the_standby_levels_through_a_source_resistance():
    lines = {words[0]: words[1:] for words in deck_lines()}
    assert lines["venable"][-1] == "0"
    assert lines["vreset"][-1] == "{vdd}"
    assert lines["vpre0"][-1] == "0" and lines["vpre1"][-1] == "0"
    for name, node in [("renable", "en"), ("rreset", "rst"), ("rpre0", "pre0"), ("rpre1", "pre1")]:
        assert lines[name][1] == node and lines[name][2] == "1k"


def test_deck_runs_the_whole_top_from_its_own_supply():
    lines = deck_lines()
    top = [words for words in lines if words[0] == "xtop"]
    assert len(top) == 1 and top[0][-1] == "medra" and top[0][1] == "vdd"
    drivers = [words for words in lines if words[0].startswith("x") and words[0] != "xtop"]
    assert drivers and all("vdd" not in words[1:-1] for words in drivers)
    assert any(words[0] == "vsupply" and words[1] == "vdd" for words in lines)
    written = next(words for words in lines if words[0] == "write")
    assert "i(vsupply)" in written and "v(ref)" in written
