import math

import numpy as np
import pytest

from medra import lopt
from medra.measure import MeasureError
from medra.spice import SimulationError

F0 = 3.7e9
PERIOD = 1 / F0


def sine_pair(delay, stop=5e-9, steps_per_cycle=200):
    time = np.arange(0, stop, PERIOD / steps_per_cycle)
    return time, np.sin(2 * np.pi * F0 * (time + delay)), np.sin(2 * np.pi * F0 * time)


# phase read from edges

def test_phase_lead_of_a_known_delay():
    time, early, reference = sine_pair(1.5e-12)
    edges, lead, period = lopt.phase_lead(time, early, reference)
    assert period == pytest.approx(PERIOD, rel=1e-4)
    assert np.allclose(lead, 2 * np.pi * F0 * 1.5e-12, rtol=1e-3)
    _, lag, _ = lopt.phase_lead(time, reference, early)
    assert np.allclose(lag, -2 * np.pi * F0 * 1.5e-12, rtol=1e-3)


def test_phase_lead_refuses_waveforms_that_do_not_pair():
    time, _, reference = sine_pair(0)
    with pytest.raises(MeasureError):
        lopt.phase_lead(time, np.sin(2 * np.pi * 1.3 * F0 * time), reference)
    with pytest.raises(MeasureError):
        lopt.phase_lead(time, np.full_like(time, 0.3), reference)


def synthetic_lead(steps, spacing_cycles=30, drift=2e-4 / 1e-9):
    """Edges one period apart and a lead that steps at each kick on top of a steady drift (rad/s)."""
    first = 40 * PERIOD
    kicks = first + np.arange(len(steps)) * spacing_cycles * PERIOD + 0.3 * PERIOD
    edges = np.arange(0, kicks[-1] + (spacing_cycles + 2) * PERIOD, PERIOD)
    lead = drift * edges
    for kick, step in zip(kicks, steps):
        lead = lead + step * (edges > kick)
    return edges, lead, kicks, spacing_cycles * PERIOD


def test_kick_steps_recover_known_steps_under_drift():
    steps = [0.010, -0.004, 0.0065, 0.0]
    edges, lead, kicks, spacing = synthetic_lead(steps)
    assert np.allclose(lopt.kick_steps(edges, lead, kicks, spacing, PERIOD), steps, atol=1e-9)
    edges, lead, kicks, spacing = synthetic_lead(steps[::-1])
    assert np.allclose(lopt.kick_steps(edges, lead, kicks, spacing, PERIOD), steps[::-1], atol=1e-9)


def test_kick_steps_refuse_a_window_without_edges():
    edges, lead, kicks, spacing = synthetic_lead([0.01, 0.02])
    with pytest.raises(MeasureError):
        lopt.kick_steps(edges, lead, kicks + 10 * spacing, spacing, PERIOD)


def test_kick_phases_from_the_last_edge():
    edges = 1e-9 + np.arange(100) * PERIOD
    kicks = edges[[10, 40]] + np.array([0.25, 0.75]) * PERIOD
    assert np.allclose(lopt.kick_phases(edges, kicks, PERIOD), [0.5 * np.pi, 1.5 * np.pi])
    with pytest.raises(MeasureError):
        lopt.kick_phases(edges, [0.5e-9], PERIOD)


# impulse sensitivity function

def test_isf_of_a_known_sine_with_offset():
    phases = 2 * np.pi * (np.arange(24) + 0.3) / 24
    values = 0.1 + 0.5 * np.cos(phases) - 0.2 * np.sin(2 * phases)
    order = np.random.default_rng(3).permutation(24)
    coefficients = lopt.fit_isf(phases[order], values[order], 3)
    assert coefficients[0] == pytest.approx(0.1, abs=1e-9)
    assert lopt.isf_rms(coefficients) == pytest.approx(math.sqrt(0.01 + 0.125 + 0.02), rel=1e-9)
    assert np.allclose(lopt.isf(coefficients, [0.0, np.pi / 4]), [0.6, 0.1 + 0.5 / math.sqrt(2) - 0.2], atol=1e-9)


def test_isf_refuses_poor_kicks():
    phases = np.linspace(0, np.pi, 24)
    with pytest.raises(MeasureError):
        lopt.fit_isf(phases, np.cos(phases), 3)
    with pytest.raises(MeasureError):
        lopt.fit_isf(phases[:6], np.cos(phases[:6]), 3)
    uniform = 2 * np.pi * np.arange(24) / 24
    broken = np.cos(uniform)
    broken[5] = np.nan
    with pytest.raises(MeasureError):
        lopt.fit_isf(uniform, broken, 3)


# phase noise

def white_case(s_pp, s_nn, s_dd, points=32, q_max=1e-12):
    x = 2 * np.pi * np.arange(points) / points
    h_p, h_n = np.cos(x) / q_max, np.cos(x + np.pi) / q_max
    full = np.ones(points)
    return lopt.phase_noise_dbc(h_p, h_n, s_pp * full, s_nn * full, s_dd * full, 1e6)


def test_phase_noise_of_one_white_source():
    # Gamma_rms^2 = 1/2, i_n^2/df = 1e-22, q_max = 1 pC, 1 MHz
    expected = 10 * math.log10(0.5 * 1e-22 / (2 * 1e-24 * (2 * math.pi * 1e6) ** 2))
    assert white_case(1e-22, 0, 1e-22) == pytest.approx(expected, abs=1e-9)
    assert white_case(0, 1e-22, 1e-22) == pytest.approx(expected, abs=1e-9)
    assert white_case(4e-22, 0, 4e-22) == pytest.approx(expected + 10 * math.log10(4), abs=1e-9)


def test_phase_noise_counts_correlation_between_nodes():
    single = white_case(1e-22, 0, 1e-22)
    assert white_case(1e-22, 1e-22, 2e-22) == pytest.approx(single + 10 * math.log10(2), abs=1e-9)
    assert white_case(1e-22, 1e-22, 4e-22) == pytest.approx(single + 10 * math.log10(4), abs=1e-9)
    with pytest.raises(MeasureError):
        white_case(1e-22, 1e-22, 0)


def test_phase_noise_refuses_bad_input():
    with pytest.raises(MeasureError):
        white_case(-1e-22, 0, 1e-22)
    with pytest.raises(MeasureError):
        lopt.phase_noise_dbc([1, 2], [1, 2], [1, 1], [1, 1], [1])
    with pytest.raises(MeasureError):
        lopt.phase_noise_dbc([1, np.nan], [1, 2], [1, 1], [1, 1], [1, 1])


# ngspice output

DEVICES = {"n.xcore_f.xn1.nsg13_lv_nmos": 3e-12, "n.xcore_f.xtail.nsg13_lv_nmos": 4e-12, "r.xcoil_f.r1": 12e-12}


def noise_table(points=2, frequency=4.0e9, skip=None, total=None):
    lines = ["lopt_spacing 6.2E-09"]
    for point in range(points):
        for output in "pnd":
            if (point, output) == skip:
                continue
            lines += [f"lopt_point {point} {output}", f"frequency = {frequency:.10e}", "inoise_spectrum = 1e-9"]
            for name, value in DEVICES.items():
                lines += [f"onoise_{name} = {value:.10e}", f"onoise_{name}_thermal = {value:.10e}"]
            lines.append(f"onoise_spectrum = {total or math.sqrt(sum(v * v for v in DEVICES.values())):.10e}")
    return "\n".join(lines) + "\nlopt_done\n"


def test_read_noise_of_a_good_table():
    noise = lopt.read_noise(noise_table(), 2, 4.0e9)
    assert set(noise) == {(point, output) for point in range(2) for output in "pnd"}
    assert noise[(1, "d")]["total"] == pytest.approx(13e-12, rel=1e-9)
    assert noise[(0, "p")]["n.xcore_f.xn1.nsg13_lv_nmos"] == pytest.approx(3e-12)
    pair = lopt.noise_densities(noise, 2, "pair")
    assert np.allclose(pair, 9e-24)
    assert np.allclose(lopt.noise_densities(noise, 2), 169e-24)
    assert lopt.printed(noise_table(), "lopt_spacing") == pytest.approx(6.2e-9)


def test_read_noise_refuses_missing_or_garbled_output():
    with pytest.raises(MeasureError):
        lopt.read_noise(noise_table(skip=(1, "n")), 2, 4.0e9)
    with pytest.raises(MeasureError):
        lopt.read_noise(noise_table(), 3, 4.0e9)
    with pytest.raises(MeasureError):
        lopt.read_noise(noise_table(total=26e-12), 2, 4.0e9)
    with pytest.raises(MeasureError):
        lopt.read_noise(noise_table(frequency=3.0e9), 2, 4.0e9)
    with pytest.raises(MeasureError):
        lopt.read_noise(noise_table().replace("= 1.3000000000e-11", "= 1.30000Note: gmin", 1), 2, 4.0e9)
    with pytest.raises(MeasureError):
        lopt.read_noise("", 1, 4.0e9)
    with pytest.raises(MeasureError):
        lopt.printed(noise_table(), "lopt_coil")
    with pytest.raises(MeasureError):
        lopt.printed("lopt_coil 1.2e-9Note\n", "lopt_coil")


def test_device_groups():
    assert lopt.group("n.xcore_f.xp2.nsg13_lv_pmos") == "pair"
    assert lopt.group("n.xcore_f.xtail.nsg13_lv_nmos") == "core"
    assert lopt.group("n.xtank_f.xvarp.nsg13_lv_nmos") == "tank"
    assert lopt.group("r.xcoil_f.r1") == "tank"
    assert lopt.group("r.xtrim_p_f.r1") == "tank"
    assert lopt.group("rbias_f") == "bench"


# core netlist

CORE = """.subckt tank vss vtune b0 b1 b2 b3 b0b b1b b2b b3b p n
xn1 vtune p vtune vss sg13_lv_nmos w=200u l=0.2u ng=100
.ends
.subckt vco_core vdd vss en ibias p n
xn1 p n tail vss sg13_lv_nmos w=64u l=0.25u ng=32
xn2 n p tail vss sg13_lv_nmos w=64u
+ l=0.25u ng=32
xp1 p n vdd vdd sg13_lv_pmos w = 192u l=0.25u ng=64
xp2 n p vdd vdd sg13_lv_pmos w=192u l=0.25u ng=64
xtail tail gate vss vss sg13_lv_nmos w=220u l=0.5u ng=110
.ends
"""


def sizes(text, name):
    line = next(line for line in text.split("\n") if line.startswith(name + " ") and "tail" in line or
                line.startswith(name + " ") and "vdd vdd" in line)
    values = dict(word.split("=") for word in line.split() if "=" in word)
    return lopt.spice_number(values["w"]), lopt.spice_number(values["l"]), int(values["ng"])


def test_resize_pair_keeps_gate_area_and_finger_width():
    text, before = lopt.resize_pair(CORE, 0.5e-6)
    assert before["xp1"] == pytest.approx((192e-6, 0.25e-6, 64))
    assert sizes(text, "xn2") == pytest.approx((32e-6, 0.5e-6, 16))
    assert sizes(text, "xp1") == pytest.approx((96e-6, 0.5e-6, 32))
    assert "xn1 vtune p vtune vss sg13_lv_nmos w=200u l=0.2u ng=100" in text
    assert "xtail tail gate vss vss sg13_lv_nmos w=220u l=0.5u ng=110" in text
    shorter, _ = lopt.resize_pair(CORE, 0.125e-6)
    assert sizes(shorter, "xn1") == pytest.approx((128e-6, 0.125e-6, 64))
    assert sizes(shorter, "xp2") == pytest.approx((384e-6, 0.125e-6, 128))


def test_resize_pair_refuses_a_core_it_cannot_read():
    with pytest.raises(SimulationError):
        lopt.resize_pair(CORE.replace("xp2 ", "xp9 "), 0.5e-6)
    with pytest.raises(SimulationError):
        lopt.resize_pair(CORE.replace("w=64u l=0.25u", "w={wn} l=0.25u"), 0.5e-6)
    with pytest.raises(SimulationError):
        lopt.resize_pair(CORE.replace(".subckt vco_core", ".subckt nokit_core"), 0.5e-6)


def test_spice_numbers():
    assert lopt.spice_number("64u") == pytest.approx(64e-6)
    assert lopt.spice_number("1meg") == pytest.approx(1e6)
    assert lopt.spice_number("2.5P") == pytest.approx(2.5e-12)
    assert lopt.spice_number("1e-7") == pytest.approx(1e-7)
    with pytest.raises(SimulationError):
        lopt.spice_number("{wn}")


# choice of length

def test_optimum_is_the_lowest_scaled_estimate_in_either_order():
    rows = [{"length_um": 0.13, "pn_norm_dbc": -110.0}, {"length_um": 0.35, "pn_norm_dbc": -112.5},
            {"length_um": 1.0, "pn_norm_dbc": -111.0}]
    assert lopt.optimum(rows)["length_um"] == 0.35
    assert lopt.optimum(rows[::-1])["length_um"] == 0.35
    with pytest.raises(MeasureError):
        lopt.optimum([])


# trim

def test_whole_period_mean_of_a_sine_on_an_offset():
    time = np.linspace(0, 10 * PERIOD, 4001)
    signal = 2.7e-3 + 1e-3 * np.sin(2 * np.pi * F0 * time + 0.4)
    edges = 0.5 * PERIOD + np.arange(8) * PERIOD
    assert lopt.whole_period_mean(time, signal, edges) == pytest.approx(2.7e-3, rel=1e-5)
    ramp = time / time[-1]
    assert lopt.whole_period_mean(time, ramp, [0.0, time[-1] / 4]) == pytest.approx(0.125, rel=1e-9)
    with pytest.raises(MeasureError):
        lopt.whole_period_mean(time, signal, [PERIOD])
    with pytest.raises(MeasureError):
        lopt.whole_period_mean(time, signal, [PERIOD, 20 * PERIOD])
    with pytest.raises(MeasureError):
        lopt.whole_period_mean(time, signal[:-1], edges)


def tank_run(frequency, tail, stop=40e-9, start=20e-9):
    time = np.arange(0, stop, 1 / frequency / 100)
    swing = 0.4 * np.sin(2 * np.pi * frequency * time)
    current = tail + 0.5 * tail * np.cos(4 * np.pi * frequency * time)
    return time, 0.8 + swing, 0.8 - swing, current


def test_settled_point_reads_frequency_and_tail_current():
    frequency, tail = lopt.settled_point(*tank_run(3.71e9, 2.6e-3))
    assert frequency == pytest.approx(3.71e9, rel=1e-5)
    assert tail == pytest.approx(2.6e-3, rel=1e-3)
    time, p, n, current = tank_run(3.71e9, 2.6e-3)
    frequency, _ = lopt.settled_point(time, n, p, current)
    assert frequency == pytest.approx(3.71e9, rel=1e-5)
    with pytest.raises(MeasureError):
        lopt.settled_point(time, p, n, -current)
    with pytest.raises(MeasureError):
        lopt.settled_point(time, p, p, current)


def oscillator_frequency(side, coil=1.2e-9, fixed=2.9e-12):
    return 1 / (2 * math.pi * math.sqrt(coil / 2 * (fixed + lopt.CMIM_DENSITY * side ** 2)))


def test_next_trim_reaches_the_target_on_a_known_tank():
    history = [(50e-6, 7e-6, oscillator_frequency(7e-6), 2.4e-3)]
    bias, side = lopt.next_trim(history, 2.7e-3)
    assert bias == pytest.approx(50e-6 * 2.7 / 2.4, rel=1e-12)
    assert oscillator_frequency(side) == pytest.approx(lopt.F_TARGET, rel=1e-9)
    history.append((bias, 9e-6, oscillator_frequency(9e-6, fixed=2.95e-12), 2.7e-3))
    history.append((bias, 12e-6, oscillator_frequency(12e-6, fixed=2.95e-12), 2.7e-3))
    _, side = lopt.next_trim(history, 2.7e-3)
    assert oscillator_frequency(side, fixed=2.95e-12) == pytest.approx(lopt.F_TARGET, rel=1e-9)
    held, _ = lopt.next_trim(history[:1])
    assert held == 50e-6


def test_next_trim_refuses_what_no_capacitor_can_hold():
    with pytest.raises(MeasureError):
        lopt.next_trim([(50e-6, 7e-6, 3.5e9, 2.7e-3)], 2.7e-3)
    with pytest.raises(MeasureError):
        lopt.next_trim([(50e-6, 7e-6, 3.9e9, 2.7e-3), (50e-6, 9e-6, 3.95e9, 2.7e-3)], 2.7e-3)
    with pytest.raises(MeasureError):
        lopt.next_trim([])


def test_trimmed_needs_both_frequency_and_current():
    assert lopt.trimmed([(0, 0, 3.7005e9, 2.7e-3)], 2.701e-3)
    assert not lopt.trimmed([(0, 0, 3.71e9, 2.7e-3)], 2.7e-3)
    assert not lopt.trimmed([(0, 0, 3.7e9, 2.7e-3)], 2.8e-3)
    assert lopt.trimmed([(0, 0, 3.7e9, 2.7e-3)])


def test_trim_parameters_refuse_a_nonpositive_setting():
    assert lopt.trim_parameters(52.5e-6, 17.1e-6) == ".param ibias_value=5.25e-05 trim_side=17.1u\n"
    with pytest.raises(SimulationError):
        lopt.trim_parameters(0, 7e-6)
    with pytest.raises(SimulationError):
        lopt.trim_parameters(50e-6, -1e-6)
