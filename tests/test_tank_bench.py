import math

import numpy as np
import pytest

from medra import tank_bench
from medra.measure import MeasureError
from medra.spice import ROOT, SimulationError

FREQUENCY = 3.7e9
PERIOD = 1 / FREQUENCY


# overlap

def test_overlap_is_a_fraction_of_the_wider_band_in_both_orders():
    # the narrow band first, then the wide band first
    assert tank_bench.band_overlap([(0.0, 4.0), (2.0, 12.0)]) == (pytest.approx(0.2), 0)
    assert tank_bench.band_overlap([(0.0, 10.0), (8.0, 12.0)]) == (pytest.approx(0.2), 0)


def test_overlap_of_falling_bands():
    assert tank_bench.band_overlap([(10.0, 20.0), (5.0, 12.0)]) == (pytest.approx(0.2), 0)


def test_gap_is_zero_overlap():
    assert tank_bench.band_overlap([(0.0, 10.0), (12.0, 20.0)]) == (0.0, 0)
    assert tank_bench.band_overlap([(0.0, 10.0), (6.0, 14.0), (16.0, 20.0)]) == (0.0, 1)


def test_least_pair_in_both_orders():
    spans = [(0.0, 10.0), (6.0, 14.0), (12.0, 20.0)]
    assert tank_bench.band_overlap(spans) == (pytest.approx(0.25), 1)
    spans = [(0.0, 10.0), (8.0, 16.0), (12.0, 20.0)]
    assert tank_bench.band_overlap(spans) == (pytest.approx(0.2), 0)


def test_band_without_width_fails():
    with pytest.raises(MeasureError):
        tank_bench.band_overlap([(0.0, 10.0), (5.0, 5.0), (3.0, 12.0)])
    with pytest.raises(MeasureError):
        tank_bench.band_overlap([(0.0, 10.0)])


def test_spans_over_the_window():
    capacitance = [[250e-15, 200e-15, 160e-15], [185e-15, 230e-15, 276e-15]]
    assert tank_bench.band_spans(capacitance) == [(160e-15, 250e-15), (185e-15, 276e-15)]


# common mode

def oscillation(common, start_step=0.3, harmonic=0.1, step=PERIOD / 60, stop=40 * PERIOD, offset=0.0):
    """p and n about common, the second harmonic in common mode and a start-up step before 10 periods."""
    time = np.arange(0, stop, step)
    phase = 2 * math.pi * FREQUENCY * (time - offset)
    early = np.where(time < 10 * PERIOD, start_step, 0.0)
    shared = common + harmonic * np.cos(2 * phase + 0.7) + early
    return time, shared + 0.4 * np.sin(phase), shared - 0.4 * np.sin(phase)


def test_common_mode_of_a_sine():
    time, p, n = oscillation(0.82)
    common, frequency = tank_bench.common_mode(time, p, n, 10 * PERIOD)
    assert common == pytest.approx(0.82, abs=2e-4)
    assert frequency == pytest.approx(FREQUENCY, rel=1e-4)


def test_common_mode_over_whole_periods_only():
    # at a quarter-period phase the harmonic would shift a part-period average by several mV
    time, p, n = oscillation(0.62, offset=0.27 * PERIOD, stop=23.6 * PERIOD)
    common, _ = tank_bench.common_mode(time, p, n, 10.4 * PERIOD)
    assert common == pytest.approx(0.62, abs=2e-4)


def test_common_mode_leaves_out_the_start():
    time, p, n = oscillation(0.82, start_step=0.3)
    assert tank_bench.common_mode(time, p, n, 10 * PERIOD)[0] == pytest.approx(0.82, abs=2e-4)
    assert tank_bench.common_mode(time, p, n, 0.0)[0] > 0.87


def test_common_mode_of_swapped_nodes():
    time, p, n = oscillation(0.82)
    assert tank_bench.common_mode(time, n, p, 10 * PERIOD)[0] == pytest.approx(0.82, abs=2e-4)


def test_common_mode_with_coarse_steps_fails():
    time, p, n = oscillation(0.82, step=PERIOD / 40)
    with pytest.raises(MeasureError):
        tank_bench.common_mode(time, p, n, 10 * PERIOD)


def test_common_mode_with_too_few_periods_fails():
    time, p, n = oscillation(0.82, stop=11.5 * PERIOD)
    with pytest.raises(MeasureError):
        tank_bench.common_mode(time, p, n, 10 * PERIOD)
    with pytest.raises(MeasureError):
        tank_bench.common_mode(time, p, p, 10 * PERIOD)


# capacitance log

def capacitance_log(path, capacitance, conductance):
    lines = ["", "Circuit: tank capacitance", ""]
    for band in range(tank_bench.BANDS):
        for point in range(len(tank_bench.TUNE_POINTS)):
            lines.append(f"c_b{band:02d}_t{point} = {capacitance[band][point]:.9e}")
            lines.append(f"g_b{band:02d}_t{point} = {conductance[band][point]:.9e}")
    path.write_text("\n".join(lines) + "\n")
    return path


def known_tank():
    tunes = np.array(tank_bench.TUNE_POINTS)
    capacitance = np.array([160e-15 + 25e-15 * band + 150e-15 * (0.85 - tunes) for band in range(16)])
    return capacitance, np.full_like(capacitance, 1e-4)


def test_capacitance_reads_back(tmp_path):
    capacitance, conductance = known_tank()
    read_c, read_g = tank_bench.read_capacitance(capacitance_log(tmp_path / "capacitance.log", capacitance,
                                                                 conductance))
    assert read_c == pytest.approx(capacitance, rel=1e-8)
    assert read_g == pytest.approx(conductance, rel=1e-8)
    least, pair = tank_bench.band_overlap(tank_bench.band_spans(read_c))
    assert least == pytest.approx(1 - 25 / 90, rel=1e-6)


def test_capacitance_log_missing_or_garbled(tmp_path):
    with pytest.raises(SimulationError):
        tank_bench.read_capacitance(tmp_path / "no_such.log")
    capacitance, conductance = known_tank()
    path = capacitance_log(tmp_path / "capacitance.log", capacitance, conductance)
    text = path.read_text()
    for old, new in (("c_b15_t12 =", "c_b15_x12 ="), ("g_b03_t4 = ", "g_b03_t4 = x"),
                     ("Circuit: tank capacitance", "Error: no such vector admittance")):
        assert old in text
        path.write_text(text.replace(old, new))
        with pytest.raises(SimulationError):
            tank_bench.read_capacitance(path)


def test_negative_capacitance_fails(tmp_path):
    capacitance, conductance = known_tank()
    capacitance[4, 6] *= -1
    with pytest.raises(SimulationError):
        tank_bench.read_capacitance(capacitance_log(tmp_path / "capacitance.log", capacitance, conductance))


# decks and netlists

def test_oscillator_band_bits():
    corner = {"vdd": 1.2}
    deck = tank_bench.oscillator_deck(corner, "", band=1)
    assert "vband0 band0_n 0 0.0" in deck and "vband3 band3_n 0 1.2" in deck
    deck = tank_bench.oscillator_deck(corner, "", band=8)
    assert "vband0 band0_n 0 1.2" in deck and "vband3 band3_n 0 0.0" in deck


def test_oscillator_steps_per_cycle():
    assert tank_bench.OSCILLATOR_STEP * tank_bench.STEPS_PER_CYCLE < 1 / 3.76e9


def test_window_points():
    assert tank_bench.TUNE_POINTS[0] == 0.25 and tank_bench.TUNE_POINTS[-1] == 0.85
    assert len(tank_bench.TUNE_POINTS) == 13


def test_view_of_the_schematic():
    text = (ROOT / "spice/tank.sp").read_text()
    assert tank_bench.view(text) == "schematic"
    assert tank_bench.view(text.replace("ng=1 m=", "ng=1 m=1", 1)) == "extracted"


def test_tank_body_faults():
    with pytest.raises(SimulationError):
        tank_bench.tank_body(".subckt coil p n vss\n.ends\n")
    with pytest.raises(SimulationError):
        tank_bench.tank_body(".subckt tank vss vtune b0 b1 b2 b3 b0b b1b b2b b3b p n\nx1 a b c d sg13_lv_nmos\n")
    with pytest.raises(SimulationError):
        tank_bench.tank_body(".subckt tank vss vtune p n\n.ends\n")
