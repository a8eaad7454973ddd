import json
import math
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from medra import design, mash, model, profile
from medra.model import Curve, Loop, ModelError, ParameterError, Parameters

CASES = Path(__file__).resolve().parent / "cases"
POINTS = design.TUNING_POINTS
TAPS = (0.40, 0.55, 0.70)
# the gain whose rise between two taps equals the nominal gain's over one nominal chord
GAIN = design.KVCO_NOMINAL * design.CHORD_SPAN_NOMINAL / (TAPS[1] - TAPS[0])


def linear_curve(low, high):
    return [list(POINTS), list(np.linspace(low, high, len(POINTS)))]


def synthetic(**changes):
    """A loop with linear bands 1% apart at GAIN, and the typed filter and pump."""
    curves = []
    for band in range(model.BANDS):
        centre = 3.92e9 * (1 - 0.009 * band)
        curves.append(linear_curve(centre - 0.3 * GAIN, centre + 0.3 * GAIN))
    unit = 113e-6 / 23
    values = dict(f_ref=125e6, curves=curves,
                  icp_up=[(16 + code) * unit for code in range(16)],
                  icp_dn=[(16 + code) * unit for code in range(16)],
                  r1=20e3, c1=35.1e-12, c2=2.51e-12, taps=TAPS,
                  divider_delay=0.65e-9, reset_width=0.4e-9, restart_time=50e-9)
    values.update(changes)
    return Parameters(**values)


@pytest.fixture(scope="module")
def typical():
    return Parameters.load(CASES / "parameters_tt.json")


# filter and pump

def test_filter_step_matches_its_closed_form():
    parameters = synthetic()
    loop = Loop(parameters, 7, 7, 0.5)
    loop.reference_edge()
    current = parameters.icp_up[7]
    r1, c1, c2 = parameters.r1, parameters.c1, parameters.c2
    total = c1 + c2
    tau = r1 * c1 * c2 / total
    elapsed = 0.0
    for duration in (0.3e-9, 5e-9, 40e-9, 150e-9):
        loop.advance(duration)
        elapsed += duration
        ramp = current * elapsed / total
        expected_vctrl = 0.5 + ramp + current * r1 * (c1 / total) ** 2 * (1 - math.exp(-elapsed / tau))
        expected_vc1 = 0.5 + ramp - current * r1 * c1 * c2 / total ** 2 * (1 - math.exp(-elapsed / tau))
        assert loop.vctrl == pytest.approx(expected_vctrl, abs=1e-9)
        assert loop.vc1 == pytest.approx(expected_vc1, abs=1e-9)
    assert loop.time == pytest.approx(elapsed, rel=1e-12)


def test_late_divider_pumps_up_and_early_divider_pumps_down():
    parameters = synthetic(icp_dn=[0.99 * (16 + code) * 113e-6 / 23 for code in range(16)])
    up, down = parameters.icp_up[7], parameters.icp_dn[7]
    width = parameters.reset_width
    total = parameters.c1 + parameters.c2
    lag = 0.3e-9
    for first, second, sign in (("reference_edge", "divider_edge", 1), ("divider_edge", "reference_edge", -1)):
        loop = Loop(parameters, 7, 7, 0.5)
        getattr(loop, first)()
        loop.advance(lag)
        getattr(loop, second)()
        assert loop.up and loop.down
        loop.advance(width + 1e-12)
        assert not loop.up and not loop.down
        loop.advance(2e-6)
        charge = sign * (up if sign > 0 else down) * lag + (up - down) * width
        assert loop.vctrl - 0.5 == pytest.approx(charge / total, rel=1e-6)


def test_edges_during_the_reset_pulse_are_lost():
    loop = Loop(synthetic(), 7, 7, 0.5)
    loop.reference_edge()
    loop.divider_edge()
    loop.advance(0.1e-9)
    loop.reference_edge()
    loop.advance(1e-9)
    assert not loop.up and not loop.down


def test_held_detector_drops_its_edges():
    loop = Loop(synthetic(), 7, 7, 0.5)
    loop.reference_edge()
    loop.divider_edge()
    loop.reset_detector()
    assert loop.detector == {"up": False, "down": False, "reset_at": None}
    loop.divider_edge()
    assert loop.down and loop.current() < 0


def settled_loop(parameters):
    loop = Loop(parameters, 7, 7, 0.55)
    loop.precharge = 0.55
    loop.pump_enabled = False
    return loop


def test_settled_tap_runs_at_one_frequency():
    parameters = synthetic()
    frequency = 3.92e9 * (1 - 0.009 * 7)
    loop = settled_loop(parameters)
    assert loop.settled()
    loop.advance(1e-3)
    assert loop.phase == pytest.approx(frequency * 1e-3, rel=1e-12)
    assert loop.time == pytest.approx(1e-3, rel=1e-12)
    assert loop.advance_to_phase(loop.phase + 29, math.inf)
    assert loop.time == pytest.approx(1e-3 + 29 / frequency, rel=1e-12)
    assert not loop.advance_to_phase(loop.phase + 1e6, loop.time + 1e-9)
    loop.oscillator_enabled = False
    with pytest.raises(ModelError):
        loop.advance_to_phase(loop.phase + 1, math.inf)


def test_tap_with_pump_current_still_moves():
    # the pump pushes its current into the tap's source resistance
    parameters = synthetic()
    loop = settled_loop(parameters)
    loop.pump_enabled = True
    loop.reference_edge()
    assert not loop.settled() or loop.current() != 0
    loop.advance(20 * parameters.precharge_resistance * (parameters.c1 + parameters.c2))
    assert loop.vctrl == pytest.approx(0.55 + parameters.icp_up[7] * parameters.precharge_resistance, rel=1e-6)


def test_precharge_settles_through_its_source_resistance():
    parameters = synthetic()
    loop = Loop(parameters, 7, 7, 0.30, 0.80)
    loop.precharge = 0.55
    share = parameters.c1 / (parameters.c1 + parameters.c2)
    merged = share * 0.80 + (1 - share) * 0.30
    assert loop.vctrl == loop.vc1 == pytest.approx(merged)
    tau = parameters.precharge_resistance * (parameters.c1 + parameters.c2)
    loop.advance(tau)
    assert loop.vctrl == pytest.approx(0.55 + (merged - 0.55) / math.e, abs=1e-9)
    assert loop.vc1 == loop.vctrl


# oscillator

def test_cycles_at_a_steady_control_voltage():
    parameters = synthetic()
    loop = Loop(parameters, 7, 7, 0.55)
    frequency = 3.92e9 * (1 - 0.009 * 7)
    assert loop.frequency() == pytest.approx(frequency, rel=1e-9)
    assert loop.time_to_cycles(29) == pytest.approx(29 / frequency, rel=1e-9)
    assert loop.time_to_cycles(58) == pytest.approx(2 * loop.time_to_cycles(29), rel=1e-9)


def test_cycles_while_the_pump_ramps_the_oscillator():
    # a weak pump keeps vctrl on the curve's measured span for the whole count
    parameters = synthetic(icp_up=[10e-6] * 16)
    loop = Loop(parameters, 7, 7, 0.5)
    loop.reference_edge()
    current = parameters.icp_up[7]
    r1, c1, c2 = parameters.r1, parameters.c1, parameters.c2
    total, tau = c1 + c2, r1 * c1 * c2 / (c1 + c2)
    gain = GAIN
    start = 3.92e9 * (1 - 0.009 * 7) - 0.05 * gain

    def cycles(time):
        # phase of a linear curve driven by the closed-form vctrl above
        ramp = 0.5 * current * time ** 2 / total
        lift = current * r1 * (c1 / total) ** 2 * (time - tau * (1 - math.exp(-time / tau)))
        return start * time + gain * (ramp + lift)

    count = 250
    low, high = 0.0, 1e-6
    for _ in range(100):
        middle = 0.5 * (low + high)
        low, high = (middle, high) if cycles(middle) < count else (low, middle)
    assert loop.time_to_cycles(count) == pytest.approx(low, abs=0.001 / start)
    loop.advance(low)
    assert loop.vctrl < 0.85


def test_stopped_oscillator_makes_no_cycles():
    loop = Loop(synthetic(), 7, 7, 0.5)
    loop.oscillator_enabled = False
    loop.advance(100e-9)
    assert loop.phase == 0
    assert loop.frequency() == 0
    assert loop.time_to_cycles(1) == math.inf


def test_band_and_code_refuse_values_outside_their_range():
    loop = Loop(synthetic(), 7, 7, 0.5)
    with pytest.raises(ValueError):
        loop.band = 16
    with pytest.raises(ValueError):
        loop.code = -1


# closed loop

def test_closed_loop_settles_on_its_ratio():
    parameters = synthetic()
    band = model.search_band(parameters, 29.6)
    code = model.calibrate(parameters, 29.6, band)
    word = mash.word_from_ratio(29.6)
    curve = model.tuning(parameters)[band]
    run = model.simulate(parameters, word, 600, band, code, curve.lock_point(29.5e8 * 1.25), phase_error=0.2e-9)
    target = 29.6 * 125e6
    assert abs(run.frequency[-256:].mean() / target - 1) < 20e-6
    assert run.divider.size == run.reference.size - 1


def test_phase_step_follows_the_linear_loop():
    # at an integer ratio the modulator holds its modulus, so the loop sees the preset error alone
    from scipy import signal

    parameters = synthetic()
    curves = model.tuning(parameters)
    ratio = 29.0
    band = model.search_band(parameters, ratio, curves)
    code = model.calibrate(parameters, ratio, band, curves)
    vctrl = curves[band].lock_point(ratio * parameters.f_ref)
    gain = parameters.icp(code) * float(curves[band].slope(vctrl)) / (ratio * (parameters.c1 + parameters.c2))
    zero = parameters.r1 * parameters.c1
    pole = zero * parameters.c2 / (parameters.c1 + parameters.c2)
    delay = parameters.period / 2 + parameters.divider_delay
    pade = ([delay ** 2 / 12, -delay / 2, 1], [delay ** 2 / 12, delay / 2, 1])
    forward = np.polymul([gain * zero, gain], pade[0])
    closed = (forward, np.polyadd(np.polymul([pole, 1, 0, 0], pade[1]), forward))
    grid = np.arange(0, 3e-6, 0.1e-9)
    response = signal.step(closed, T=grid)[1]

    period = parameters.period
    for error in (0.3e-9, -0.3e-9):
        times, frequencies = model.step_trajectory(parameters, band, code, vctrl, ratio, ratio, error, 2.4e-6,
                                                   curves=curves)
        start = np.arange(times.size) * 8 * period + period
        rise = np.interp(start + 8 * period, grid, response) - np.interp(start, grid, response)
        expected = ratio * parameters.f_ref * (1 + error * rise / (8 * period))
        peak = np.max(np.abs(expected / (ratio * parameters.f_ref) - 1))
        assert np.max(np.abs(frequencies / expected - 1)) < 0.05 * peak


def test_closed_loop_takes_the_modulus_chain_of_the_logic():
    parameters = synthetic()
    word = mash.word_from_ratio(29.05)
    band = model.search_band(parameters, 29.05)
    code = model.calibrate(parameters, 29.05, band)
    vctrl = model.tuning(parameters)[band].lock_point(29.05 * parameters.f_ref)
    run = model.simulate(parameters, word, 1000, band, code, vctrl, spread=True, profile_phase=600)
    expected = profile.moduli(word, len(run.moduli) - 1, phase=600)
    assert run.moduli == expected
    # the profile crosses 29.000 near phase 705, where an unregistered integer part gives one modulus one short
    assert min(word >> 24 for word in run.words) == 28


# linear loop

def hand_crossover(gain, zero):
    omega = math.sqrt((gain ** 2 * zero ** 2 + math.sqrt(gain ** 4 * zero ** 4 + 4 * gain ** 2)) / 2)
    return omega / (2 * math.pi), math.degrees(math.atan(omega * zero))


def test_crossover_of_a_loop_without_pole_or_delay():
    # a vanishing C2 and a very fast reference leave T = K (1 + s R C1) / s^2
    parameters = synthetic(c2=1e-22, f_ref=1e15, divider_delay=0.0)
    icp, kvco, ratio = 113e-6, 120e6, 29.6
    gain = icp * kvco / (ratio * parameters.c1)
    expected, margin = hand_crossover(gain, parameters.r1 * parameters.c1)
    frequency, phase = model.crossover(parameters, icp, kvco, ratio)
    assert frequency == pytest.approx(expected, rel=1e-6)
    assert phase == pytest.approx(margin, abs=0.01)


def test_delay_takes_its_phase_at_the_crossover():
    fast = synthetic(f_ref=1e15, divider_delay=0.0)
    slow = synthetic()
    frequency, margin = model.crossover(fast, 113e-6, 120e6, 29.6)
    same, delayed = model.crossover(slow, 113e-6, 120e6, 29.6)
    assert same == pytest.approx(frequency, rel=1e-6)
    lost = math.degrees(2 * math.pi * frequency * (4e-9 + 0.65e-9))
    assert margin - delayed == pytest.approx(lost, abs=0.01)


def test_double_pump_current_moves_the_crossover_as_expected():
    parameters = synthetic(c2=1e-22, f_ref=1e15, divider_delay=0.0)
    zero = parameters.r1 * parameters.c1
    gain = 113e-6 * 120e6 / (29.6 * parameters.c1)
    single, double = model.crossover(parameters, [113e-6, 226e-6], 120e6, 29.6)[0]
    assert double / single == pytest.approx(hand_crossover(2 * gain, zero)[0] / hand_crossover(gain, zero)[0], rel=1e-6)
    assert 1.7 < double / single < 2.0


def test_typical_parameters_give_the_planned_crossover(typical):
    # the spread's centre at 29.6 locks in band 7 at code 9 (56.1 uA), 0.357 V and 301 MHz/V with C2 at 2.04 pF
    # and its loads, where the continuous-time loop gives 1.618 MHz and 60.6 deg and sampling takes 2.7 deg
    ratio = design.search_ratio(29.6)
    curves = model.tuning(typical)
    band = model.search_band(typical, 29.6, curves)
    code = model.calibrate(typical, 29.6, band, curves)
    vctrl = curves[band].lock_point(ratio * typical.f_ref)
    kvco = float(curves[band].slope(vctrl))
    frequency, margin = model.crossover(typical, typical.icp(code), kvco, ratio, typical.c2_at(vctrl))
    assert 1.47e6 < frequency < 1.72e6
    assert 55 < margin < 60


def hand_closed_loop(gain, zero):
    """-3 dB frequency (Hz) and peaking (dB) of H = K (1 + s tz) / (s^2 + K tz s + K)."""
    natural = math.sqrt(gain)
    damping = gain * zero / (2 * natural)
    spread = 1 + 2 * damping ** 2
    f3db = natural * math.sqrt(spread + math.sqrt(spread ** 2 + 1)) / (2 * math.pi)
    x = (math.sqrt(1 + 8 * damping ** 2) - 1) / (4 * damping ** 2)
    peak = (1 + 4 * damping ** 2 * x) / ((1 - x) ** 2 + 4 * damping ** 2 * x)
    return f3db, 10 * math.log10(peak)


def test_closed_loop_of_a_loop_without_pole_or_delay():
    parameters = synthetic(c2=1e-22, f_ref=1e15, divider_delay=0.0)
    icp, kvco, ratio = 113e-6, 120e6, 29.6
    gain = icp * kvco / (ratio * parameters.c1)
    expected, peaking = hand_closed_loop(gain, parameters.r1 * parameters.c1)
    f3db, peak = model.closed_loop(parameters, icp, kvco, ratio)
    assert f3db == pytest.approx(expected, rel=1e-5)
    assert peak == pytest.approx(peaking, abs=0.002)
    crossover, _ = model.crossover(parameters, icp, kvco, ratio)
    assert crossover < f3db < 2 * crossover


def test_closed_loop_follows_each_element_in_either_order():
    parameters = synthetic(c2=1e-22, f_ref=1e15, divider_delay=0.0)
    zero = parameters.r1 * parameters.c1
    f3db, peak = model.closed_loop(parameters, [113e-6, 4 * 113e-6], 120e6, 29.6)
    swapped, peak_swapped = model.closed_loop(parameters, [4 * 113e-6, 113e-6], 120e6, 29.6)
    for index, icp in enumerate((113e-6, 4 * 113e-6)):
        expected, peaking = hand_closed_loop(icp * 120e6 / (29.6 * parameters.c1), zero)
        assert f3db[index] == pytest.approx(expected, rel=1e-5)
        assert swapped[1 - index] == pytest.approx(expected, rel=1e-5)
        assert peak[index] == pytest.approx(peaking, abs=0.002)
        assert peak_swapped[1 - index] == pytest.approx(peaking, abs=0.002)
    # four times the gain doubles the natural frequency and damps the loop more
    assert f3db[1] > 2.5 * f3db[0]
    assert peak[1] < peak[0]


def test_delay_and_pole_raise_the_peaking(typical):
    ideal = replace(typical, c2=1e-22, f_ref=1e15, divider_delay=0.0)
    _, clean = model.closed_loop(ideal, 113e-6, 119e6, 29.6)
    _, real = model.closed_loop(typical, 113e-6, 119e6, 29.6)
    assert real > clean + 0.1


def test_closed_loop_refuses_a_loop_without_gain():
    parameters = synthetic()
    for icp, kvco in ((113e-6, 0.0), (-113e-6, 120e6)):
        with pytest.raises(ModelError):
            model.closed_loop(parameters, icp, kvco, 29.6)


def test_rows_give_the_closed_loop_beside_the_crossover(typical):
    listed = model.evaluate(typical, missing=[])
    rows = dict(listed)
    narrowest = min(value for name, value in listed if name == "bandwidth_mhz")
    assert rows["closed_loop_3db_min_mhz"] <= rows["closed_loop_3db_max_mhz"]
    assert narrowest < rows["closed_loop_3db_min_mhz"] < 2 * narrowest
    assert 0 < rows["closed_loop_peaking_max_db"] < 3


# profile

def test_profile_against_a_hand_count():
    word = mash.word_from_ratio(29.6)
    assert profile.step(29.6) == 1212
    sequence = profile.words(word, 4097, 1212)
    assert sequence[0] == word
    assert sequence[1] == word - 1212
    assert sequence[2047] == word - 2047 * 1212
    assert sequence[2048] == word - 2048 * 1212
    assert sequence[2049] == word - 2047 * 1212
    assert sequence[4095] == word - 1212
    assert sequence[4096] == word
    assert min(sequence) == word - 2048 * 1212


def test_profile_borrows_from_the_integer_part():
    word = mash.word_from_ratio(30.08)
    assert word == 30 * 2 ** 24 + 1342177
    assert profile.step(30.08) == 1232
    deepest = profile.words(word, 2049, 1232)[2048]
    assert deepest >> 24 == 29
    assert deepest & (2 ** 24 - 1) == 1342177 + 2 ** 24 - 2048 * 1232


def test_profile_holds_with_spread_off():
    shape = profile.Profile(mash.word_from_ratio(29.6), enabled=False, phase=700)
    words = set()
    for _ in range(100):
        words.add(shape.word)
        shape.clock()
    assert words == {mash.word_from_ratio(29.6)}
    assert shape.phase == 700


# band coverage and search

def test_coverage_of_unequal_bands_in_both_orders():
    # widths 0.10, 0.15 and 0.14 GHz; overlaps 0.05 and 0.06 of 0.15
    bands = [Curve(*linear_curve(3.70e9, 3.80e9)), Curve(*linear_curve(3.60e9, 3.75e9)),
             Curve(*linear_curve(3.52e9, 3.66e9))]
    for order in (bands, bands[::-1]):
        low, high, overlap = model.coverage(order)
        assert low == pytest.approx(3.52e9)
        assert high == pytest.approx(3.80e9)
        assert overlap == pytest.approx(0.05 / 0.15, rel=1e-6)
    wider_first = [Curve(*linear_curve(3.60e9, 3.80e9)), Curve(*linear_curve(3.70e9, 3.82e9))]
    assert model.coverage(wider_first)[2] == pytest.approx(0.10 / 0.20, rel=1e-6)
    assert model.coverage(wider_first[::-1])[2] == pytest.approx(0.10 / 0.20, rel=1e-6)


def test_gap_between_bands_gives_a_negative_overlap():
    bands = [Curve(*linear_curve(3.70e9, 3.80e9)), Curve(*linear_curve(3.55e9, 3.65e9))]
    assert model.coverage(bands)[2] == pytest.approx(-0.5, rel=1e-6)


def test_search_keeps_the_nearer_neighbour():
    parameters = synthetic()
    curves = model.tuning(parameters)
    for ratio, expected in ((28.9, 9), (29.3, 7), (29.6, 6), (30.0, 5)):
        counts = [design.edge_count(float(curve(0.55)), design.search_ratio(ratio), design.SEARCH_CYCLES)
                  for curve in curves]
        distances = [abs(count - design.SEARCH_CYCLES) for count in counts]
        band = model.search_band(parameters, ratio, curves)
        assert band == expected
        assert distances[band] == min(distances)


def test_calibration_gives_the_nominal_code_at_the_nominal_gain():
    parameters = synthetic(curves=[linear_curve(3.70e9 - 0.3 * design.KVCO_NOMINAL, 3.70e9 + 0.3 * design.KVCO_NOMINAL)] * 16,
                           taps=(0.55 - design.CHORD_SPAN_NOMINAL, 0.55, 0.55 + design.CHORD_SPAN_NOMINAL))
    assert model.calibrate(parameters, 29.6, 0) == 8


# measurements

def test_settled_time_of_a_known_decay():
    times = np.arange(100) * 8e-9
    means = 3.7e9 * (1 + 1000e-6 * np.exp(-times / 100e-9))
    expected = times[int(np.ceil(100e-9 * math.log(10) / 8e-9))]
    assert model.settled_time(times, means, 3.7e9) == pytest.approx(expected)
    assert model.settled_time(times, 2 * 3.7e9 - means, 3.7e9) == pytest.approx(expected)


def test_settled_time_of_a_run_that_never_settles():
    times = np.arange(10) * 8e-9
    assert model.settled_time(times, np.full(10, 3.7e9 * 1.001), 3.7e9) == math.inf
    with pytest.raises(ValueError):
        model.settled_time(times, np.full(9, 3.7e9), 3.7e9)
    with pytest.raises(ValueError):
        model.settled_time(times, np.full(10, np.nan), 3.7e9)


def triangle(cycles, top, depth, lag=0):
    phase = (np.arange(cycles) - lag) % design.PROFILE_CYCLES
    half = design.PROFILE_CYCLES // 2
    offset = np.where(phase < half, phase, design.PROFILE_CYCLES - phase) / half
    return top * (1 - depth * offset)


def test_spread_figures_of_a_lagging_triangle():
    cycles = design.PROFILE_CYCLES + 400
    command = triangle(cycles, 3.7e9, 0.005)
    for depth in (0.005, 0.0025):
        depth_found, error = model.spread_figures(triangle(cycles, 3.7e9, depth, lag=7), triangle(cycles, 3.7e9, depth))
        assert depth_found == pytest.approx(depth, rel=0.02)
        assert error < 0.5
    bumped = triangle(cycles, 3.7e9, 0.005, lag=7)
    bumped[2000:2064] += 0.1 * 0.005 * 3.7e9
    assert model.spread_figures(bumped, command)[1] == pytest.approx(10, abs=1)
    bumped[2000:2064] -= 0.2 * 0.005 * 3.7e9
    assert model.spread_figures(bumped, command)[1] == pytest.approx(10, abs=1)


def test_spread_figures_refuse_short_or_garbled_input():
    command = triangle(design.PROFILE_CYCLES + 400, 3.7e9, 0.005)
    with pytest.raises(ValueError):
        model.spread_figures(command[:3000], command[:3000])
    with pytest.raises(ValueError):
        model.spread_figures(command, command[:-1])
    garbled = command.copy()
    garbled[10] = np.nan
    with pytest.raises(ValueError):
        model.spread_figures(garbled, command)
    with pytest.raises(ValueError):
        model.spread_figures(np.full(command.size, 3.7e9), command)


# agreement with a measured step

@pytest.fixture(scope="module")
def step_case(typical):
    band = model.search_band(typical, design.N_NOMINAL)
    code = model.calibrate(typical, design.N_NOMINAL, band)
    return band, code, (design.N_STEP - design.N_NOMINAL) * typical.f_ref


def trajectory(parameters, band, code):
    return model.step_trajectory(parameters, band, code, None, design.N_NOMINAL, design.N_STEP, 0.3e-9, 2.2e-6)


def test_same_parameters_agree(typical, step_case):
    band, code, step = step_case
    reference = trajectory(typical, band, code)
    assert model.model_error_pct(trajectory(typical, band, code), reference, step) < 0.01
    assert model.model_error_pct(reference[1], reference[1], step) == 0


def test_double_loop_gain_disagrees(typical, step_case):
    band, code, step = step_case
    doubled = replace(typical, icp_up=[2 * value for value in typical.icp_up],
                      icp_dn=[2 * value for value in typical.icp_dn])
    assert model.model_error_pct(trajectory(doubled, band, code), trajectory(typical, band, code), step) > 30
    assert model.model_error_pct(trajectory(typical, band, code), trajectory(doubled, band, code), step) > 30


def test_swapped_pump_sign_disagrees(typical, step_case, monkeypatch):
    band, code, step = step_case
    reference = trajectory(typical, band, code)
    normal = Loop.current
    monkeypatch.setattr(Loop, "current", lambda self: -normal(self))
    assert model.model_error_pct(trajectory(typical, band, code), reference, step) > 30


def test_model_error_refuses_garbled_trajectories():
    with pytest.raises(ValueError):
        model.model_error_pct([1.0, 2.0], [1.0, 2.0, 3.0], 1.0)
    with pytest.raises(ValueError):
        model.model_error_pct([1.0, np.nan], [1.0, 2.0], 1.0)
    with pytest.raises(ValueError):
        model.model_error_pct([1.0, 2.0], [1.0, 2.0], 0.0)
    with pytest.raises(ValueError):
        model.model_error_pct((np.array([1.0, 2.0]), np.array([1.0, 2.0])),
                              (np.array([0.0, 3.0]), np.array([1.0, 2.0])), 1.0)


# parameters file

def test_parameters_round_trip(tmp_path, typical):
    path = tmp_path / "copy.json"
    typical.save(path)
    again = Parameters.load(path)
    assert again.to_dict() == typical.to_dict()


def test_missing_parameters_file_fails(tmp_path):
    with pytest.raises(ParameterError):
        Parameters.load(tmp_path / "absent.json")


@pytest.mark.parametrize("garble", [
    lambda data: "{not json",
    lambda data: json.dumps([1, 2, 3]),
    lambda data: json.dumps({**data, "curves": data["curves"][:15]}),
    lambda data: json.dumps({**data, "r1": "20k"}),
    lambda data: json.dumps({**data, "c1": -35e-12}),
    lambda data: json.dumps({**data, "icp_up": data["icp_up"][:-1]}),
    lambda data: json.dumps({**data, "taps": [0.55, 0.40, 0.70]}),
    lambda data: json.dumps({**data, "kvco": 1e8}),
    lambda data: json.dumps({key: value for key, value in data.items() if key != "c2"}),
    lambda data: json.dumps(data).replace("20000.0", "NaN"),
    lambda data: json.dumps({**data, "curves": [[[0.25, 0.55], [3.6e9]]] * 16}),
])
def test_garbled_parameters_file_fails(tmp_path, typical, garble):
    path = tmp_path / "garbled.json"
    path.write_text(garble(typical.to_dict()))
    with pytest.raises(ParameterError):
        Parameters.load(path)


def test_curve_that_does_not_tune_upwards_fails(typical):
    curves = list(typical.curves)
    curves[3] = [list(POINTS), [3.7e9, 3.71e9, 3.72e9, 3.715e9, 3.73e9, 3.74e9, 3.75e9]]
    with pytest.raises(ParameterError):
        model.tuning(replace(typical, curves=curves))


def flat_bank(spread=1e6):
    return synthetic(curves=[linear_curve(3.92e9 * (1 - 0.009 * band) - spread, 3.92e9 * (1 - 0.009 * band) + spread)
                             for band in range(16)], first_delay=4.6e-9)


def test_failed_calibration_goes_on_at_the_end_of_the_range():
    # a band with almost no gain asks for a code beyond 15, a steep one for a code below 0
    flat, steep, normal = flat_bank(), flat_bank(300e6), synthetic()
    assert model.pump_setting(flat, 29.6, 7) == (15, False)
    assert model.pump_setting(steep, 29.6, 7) == (0, False)
    code = model.calibrate(normal, 29.6, 7)
    assert code is not None and model.pump_setting(normal, 29.6, 7) == (code, True)
    points = model.lock_points(flat)
    assert all(not point.calibrated and point.code == 15 for point in points)


def test_rows_of_a_loop_whose_calibration_fails():
    rows = dict(model.evaluate(flat_bank()))
    assert rows["calibration_failures"] == len(np.arange(28.8, 30.085, 0.01))
    assert rows["bandwidth_mhz"] < 1.2
    # at 30.08 the flat bank cannot reach the ratio, so the loop slips and the profile error shows it
    assert rows["profile_error_pct_30p08"] > 100
    assert "relock_us" in rows and "lock_ppm_predicted" in rows


def test_command_exits_clean_with_failing_rows(tmp_path, capsys):
    path = tmp_path / "flat.json"
    flat_bank().save(path)
    assert model.main([str(path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert int(printed["calibration_failures"]) > 0 and "relock_us" in printed


def test_rows_that_cannot_be_computed_fail_the_command(tmp_path, capsys):
    parameters = replace(synthetic(), first_delay=None)
    missing = []
    rows = dict(model.evaluate(parameters, missing))
    assert "relock_us" not in rows and "bandwidth_mhz" in rows
    assert len(missing) == 1 and "relock" in missing[0]
    with pytest.raises(ModelError):
        model.evaluate(parameters)

    path = tmp_path / "no_first_edge.json"
    parameters.save(path)
    assert model.main([str(path)]) == 1
    captured = capsys.readouterr()
    assert "bandwidth_mhz = " in captured.out and "relock" in captured.err


def test_command_fails_on_missing_or_garbled_input(tmp_path, capsys):
    assert model.main([str(tmp_path / "absent.json")]) == 1
    garbled = tmp_path / "garbled.json"
    garbled.write_text("{not json")
    assert model.main([str(garbled)]) == 1
    assert capsys.readouterr().out == ""


def test_unmeasured_bands_round_trip_and_refuse_use(tmp_path, typical):
    curves = [curve if band == 7 else None for band, curve in enumerate(typical.curves)]
    partial = replace(typical, curves=curves)
    path = tmp_path / "partial.json"
    partial.save(path)
    again = Parameters.load(path)
    assert again.to_dict() == partial.to_dict()
    tuned = model.tuning(again)
    assert tuned[6] is None and tuned[7] is not None
    model.step_trajectory(again, 7, 5, None, design.N_NOMINAL, design.N_STEP, 0.3e-9, 0.2e-6)
    with pytest.raises(ParameterError):
        Loop(again, 6, 5, 0.55)
    with pytest.raises(ParameterError):
        model.search_band(again, 29.6)
    with pytest.raises(ParameterError):
        model.evaluate(again)


def test_relock_of_a_loop_started_near_lock(typical):
    band = model.search_band(typical, design.N_NOMINAL)
    code = model.calibrate(typical, design.N_NOMINAL, band)
    times = model.relock(typical, band, code, design.N_NOMINAL, phases=2, duration=3e-6)
    release = model.WAKE_RELEASE_CYCLES * typical.period
    assert release < times[0] < 3e-6
    assert release < times[1] < 3e-6


def test_relock_of_a_run_that_never_settles(typical):
    # the mid tap's frequency in band 0 lies 5% above 29.6, beyond what the loop can pull in 0.5 us
    times = model.relock(typical, 0, 8, design.N_NOMINAL, phases=1, duration=0.5e-6)
    assert times == (math.inf, math.inf)


def test_relock_needs_the_first_edge(typical):
    with pytest.raises(ModelError):
        model.relock(replace(typical, first_delay=None), 7, 5, 29.6, phases=1)


def test_wake_release_on_the_falling_edge():
    # released 4 ns before a reference edge, the divider's first edge lands first_delay after release
    parameters = synthetic(first_delay=4.6e-9)
    frequency = 3.92e9 * (1 - 0.009 * 7)
    first = round((parameters.first_delay - parameters.divider_delay) * frequency)
    run = model.simulate(parameters, mash.word_from_ratio(29.6), 4, 7, 7, 0.55, first_cycles=first,
                         first_reference=4e-9)
    assert run.reference[0] == pytest.approx(4e-9)
    assert run.reference[1] == pytest.approx(12e-9)
    assert run.divider[0] == pytest.approx(first / frequency + parameters.divider_delay, rel=1e-6)
    assert run.divider[0] - run.reference[0] == pytest.approx(0.6e-9, abs=0.3e-9)


def test_oscillator_started_after_release():
    parameters = synthetic()
    frequency = 3.92e9 * (1 - 0.009 * 7)
    word = mash.word_from_ratio(29.6)
    run = model.simulate(parameters, word, 4, 7, 7, 0.55, first_cycles=15, oscillator_start=2e-9)
    assert run.divider[0] == pytest.approx(2e-9 + 15 / frequency + parameters.divider_delay, rel=1e-9)

    # started late, the reference edges alone pump up, so the first count ends early
    run = model.simulate(parameters, word, 4, 7, 7, 0.55, first_cycles=15, oscillator_start=20e-9)
    assert run.frequency[0] == 0
    assert run.vctrl[1] > 0.6
    assert 20e-9 < run.divider[0] < 20e-9 + 15 / frequency + parameters.divider_delay


def test_start_error_in_both_directions(typical):
    curves = model.tuning(typical)
    mid = float(curves[7](typical.taps[1]))
    above = model.LockPoint(mid / typical.f_ref / 1.01, "top", 7, 8, 0.5, 1e8)
    below = model.LockPoint(mid / typical.f_ref / 0.99 / (1 - design.SPREAD_DEPTH), "bottom", 7, 8, 0.5, 1e8)
    assert model.start_error(typical, above, curves) == pytest.approx(0.01, rel=1e-9)
    assert model.start_error(typical, below, curves) == pytest.approx(-0.01, rel=1e-9)


def test_rows_that_cannot_stand():
    assert model.problems([("bandwidth_mhz", 1.3), ("lock_points_outside_window", 2)]) == []
    assert len(model.problems([("bandwidth_mhz", math.inf), ("lock_points_outside_window", 0)])) == 1
    assert len(model.problems([("relock_us", math.nan)])) == 1


def test_evaluate_prints_every_row(typical, capsys):
    rows = model.evaluate(typical)
    names = [name for name, _ in rows]
    for name, count in (("f_low_ghz", 1), ("f_high_ghz", 1), ("band_overlap", 1), ("bandwidth_mhz", 2),
                        ("phase_margin_deg", 1), ("relock_us", 2), ("relock_8_cycle_mean_us", 1),
                        ("spread_depth_pct", 4), ("profile_error_pct", 4), ("lock_ppm_predicted", 1),
                        ("lock_points_outside_window", 1), ("calibration_failures", 1),
                        ("relock_unsettled_cases", 1)):
        assert names.count(name) == count, name
    assert all(math.isfinite(value) for _, value in rows)
    model.print_rows(rows)
    printed = capsys.readouterr().out.splitlines()
    assert len(printed) == len(rows)
    assert all(len(line.split(" = ")) == 2 and float(line.split(" = ")[1]) == pytest.approx(value, rel=1e-5)
               for line, (_, value) in zip(printed, rows))


# C2 with its loads

LOADED = [[0.05, 0.45, 0.85], [2.5e-12, 2.1e-12, 2.0e-12]]


def test_c2_with_its_loads_between_and_beyond_the_points():
    parameters = synthetic(c2_loaded=LOADED)
    assert parameters.c2_at(0.45) == pytest.approx(2.1e-12)
    assert parameters.c2_at(0.25) == pytest.approx(2.3e-12)
    assert parameters.c2_at(0.0) == pytest.approx(2.5e-12)
    assert parameters.c2_at(1.0) == pytest.approx(2.0e-12)
    assert parameters.c2_at(np.array([0.05, 0.65])) == pytest.approx([2.5e-12, 2.05e-12])
    assert synthetic().c2_at(0.25) == pytest.approx(2.51e-12)


def test_a_parameters_file_without_loads_takes_c2_alone(tmp_path, typical):
    data = typical.to_dict()
    del data["c2_loaded"]
    path = tmp_path / "older.json"
    path.write_text(json.dumps(data))
    older = Parameters.load(path)
    assert older.c2_loaded is None and older.c2_at(0.3) == pytest.approx(typical.c2)
    loaded = replace(typical, c2_loaded=LOADED)
    loaded.save(path)
    assert Parameters.load(path).c2_loaded == LOADED


@pytest.mark.parametrize("garbled", [
    [[0.05, 0.45], [2.5e-12]],
    [[0.45, 0.05], [2.1e-12, 2.5e-12]],
    [[0.05, 0.45], [2.5e-12, -2.1e-12]],
    [[0.05, 0.45], [2.5e-12, float("nan")]],
    [[0.05], [2.5e-12]],
    "2.5p",
])
def test_garbled_loads_fail(garbled):
    with pytest.raises(ParameterError):
        synthetic(c2_loaded=garbled)


def test_third_pole_of_a_known_filter():
    parameters = synthetic(r1=20e3, c1=35e-12)
    expected = (35e-12 + 2e-12) / (2 * math.pi * 20e3 * 35e-12 * 2e-12)
    assert float(model.third_pole(parameters, 2e-12)) == pytest.approx(expected, rel=1e-12)
    assert float(model.third_pole(parameters, 4e-12)) < 0.55 * expected


def test_larger_c2_takes_phase_margin_at_the_crossover():
    parameters = synthetic()
    values = [1.7e-12, 2.5e-12, 3.4e-12]
    frequency, margin = model.crossover(parameters, 113e-6, 120e6, 29.6, c2=values)
    assert margin[0] > margin[1] + 2 > margin[2] + 4
    delay = parameters.period / 2 + parameters.divider_delay
    for fc, pm, c2 in zip(frequency, margin, values):
        gain = model.open_loop(fc, parameters, 113e-6, 120e6, 29.6, c2)
        assert abs(gain) == pytest.approx(1, rel=1e-6)
        omega, tau = 2 * math.pi * fc, 20e3 * 35.1e-12
        expected = math.atan(omega * tau) - math.atan(omega * tau * c2 / (35.1e-12 + c2)) - omega * delay
        assert pm == pytest.approx(math.degrees(expected), abs=1e-6)
    same = model.crossover(parameters, 113e-6, 120e6, 29.6)
    assert same[1] == pytest.approx(model.crossover(parameters, 113e-6, 120e6, 29.6, c2=2.51e-12)[1])
    with pytest.raises(ModelError):
        model.crossover(parameters, 113e-6, 120e6, 29.6, c2=-1e-12)


def test_each_lock_point_takes_c2_at_its_own_control_voltage():
    parameters = synthetic(c2_loaded=[[0.05, 0.5, 0.51, 0.85], [3.4e-12, 3.4e-12, 1.7e-12, 1.7e-12]], first_delay=4.6e-9)
    points = model.lock_points(parameters)
    low = [point for point in points if point.vctrl <= 0.5]
    high = [point for point in points if point.vctrl >= 0.51]
    assert low and high
    assert all(point.c2 == pytest.approx(3.4e-12) for point in low)
    assert all(point.c2 == pytest.approx(1.7e-12) for point in high)
    rows = dict(model.evaluate(parameters))
    assert rows["c2_max_pf"] == pytest.approx(3.4) and rows["c2_min_pf"] == pytest.approx(1.7)
    assert rows["third_pole_min_mhz"] == pytest.approx(float(model.third_pole(parameters, 3.4e-12)) / 1e6)
    plain = {point.ratio: point.phase_margin for point in model.lock_points(synthetic(c2=1.7e-12))
             if point.spread == "top"}
    for point in points:
        if point.spread == "top" and point.vctrl <= 0.5:
            assert point.phase_margin < plain[point.ratio] - 1


def test_a_run_holds_c2_at_its_start_or_as_given():
    parameters = synthetic(c2_loaded=LOADED)
    assert Loop(parameters, 7, 7, 0.45).c2 == pytest.approx(2.1e-12)
    assert Loop(parameters, 7, 7, 0.45, c2=3e-12).c2 == pytest.approx(3e-12)
    # a larger C2 holds more of the charge on vctrl itself, so one pump pulse moves vctrl less at first
    moved = []
    for c2 in (2e-12, 4e-12):
        loop = Loop(parameters, 7, 7, 0.45, c2=c2)
        loop.reference_edge()
        loop.advance(0.3e-9)
        moved.append(loop.vctrl - 0.45)
    assert moved[0] == pytest.approx(2 * moved[1], rel=0.05)
