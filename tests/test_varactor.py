import math
from pathlib import Path

import numpy as np
import pytest

from medra import varactor
from medra.measure import MeasureError
from medra.spice import ROOT, SimulationError

CASES = Path(__file__).parent / "cases"
FREQUENCY = 3.7e9
OMEGA = 2 * math.pi * FREQUENCY


# pi two-port: C_SHUNT from port 1 to ground, R_SERIES and C_SERIES in series between the ports

C_SHUNT = 50e-15
C_SERIES = 200e-15
R_SERIES = 20.0


def pi_network():
    series = 1 / (R_SERIES + 1 / (1j * OMEGA * C_SERIES))
    return np.array([1j * OMEGA * C_SHUNT + series]), np.array([-series])


def closed_form(k):
    """C and Q at port 1 with port 2 at k times port 1."""
    x = OMEGA * R_SERIES * C_SERIES
    capacitance = C_SHUNT + (1 - k) * C_SERIES / (1 + x ** 2)
    conductance = (1 - k) * OMEGA ** 2 * R_SERIES * C_SERIES ** 2 / (1 + x ** 2)
    return capacitance, OMEGA * capacitance / conductance


def test_k_is_30_db_down():
    assert varactor.K == pytest.approx(0.0316228, rel=1e-5)
    assert 20 * math.log10(varactor.K) == pytest.approx(-30)


def test_ideal_short_reads_y11():
    y11, y12 = pi_network()
    capacitance, quality = varactor.capacitance_and_quality(varactor.input_admittance(y11, y12), FREQUENCY)
    expected_c, expected_q = closed_form(0)
    assert capacitance[0] == pytest.approx(expected_c, rel=1e-9)
    assert quality[0] == pytest.approx(expected_q, rel=1e-9)
    assert capacitance[0] == pytest.approx(248.3e-15, rel=1e-3)


def test_virtual_ground_takes_k_times_y12():
    y11, y12 = pi_network()
    capacitance, quality = varactor.capacitance_and_quality(varactor.input_admittance(y11, y12, varactor.K),
                                                            FREQUENCY)
    expected_c, expected_q = closed_form(varactor.K)
    assert capacitance[0] == pytest.approx(expected_c, rel=1e-9)
    assert quality[0] == pytest.approx(expected_q, rel=1e-9)

    # a swapped sign of K*Y12 moves C by about 5% and Q by about 1%
    swapped_c, swapped_q = closed_form(-varactor.K)
    assert abs(capacitance[0] - swapped_c) > 0.04 * expected_c
    assert abs(quality[0] - swapped_q) > 0.005 * expected_q


def test_virtual_ground_lowers_c_and_raises_q():
    y11, y12 = pi_network()
    short_c, short_q = varactor.capacitance_and_quality(varactor.input_admittance(y11, y12), FREQUENCY)
    virtual_c, virtual_q = varactor.capacitance_and_quality(varactor.input_admittance(y11, y12, varactor.K),
                                                            FREQUENCY)
    assert virtual_c[0] < short_c[0]
    assert virtual_q[0] > short_q[0]


def test_admittance_of_the_wrong_sign_fails():
    y11, y12 = pi_network()
    with pytest.raises(MeasureError):
        varactor.capacitance_and_quality(-y11, FREQUENCY)
    with pytest.raises(MeasureError):
        varactor.capacitance_and_quality(np.conj(y11), FREQUENCY)
    with pytest.raises(MeasureError):
        varactor.capacitance_and_quality(np.array([complex("nan")]), FREQUENCY)


# figures

def test_ratio_from_the_window_ends_in_both_orders():
    falling = np.array([270e-15, 200e-15, 95e-15, 90e-15])
    assert varactor.figures(falling, np.array([30.0, 15.0, 60.0, 70.0]))[0] == pytest.approx(3.0)
    assert varactor.figures(falling[::-1], np.array([70.0, 60.0, 15.0, 30.0]))[0] == pytest.approx(3.0)


def test_least_q_in_both_orders():
    capacitance = np.array([270e-15, 200e-15, 90e-15])
    assert varactor.figures(capacitance, np.array([40.0, 12.0, 60.0]))[1] == 12.0
    assert varactor.figures(capacitance, np.array([60.0, 40.0, 12.0]))[1] == 12.0
    assert varactor.figures(capacitance, np.array([12.0, 60.0, 40.0]))[1] == 12.0


# log

def test_admittance_reads_back():
    y11, y12 = varactor.read_admittance(CASES / "varactor_two_port.log")
    assert len(y11) == len(y12) == 13
    assert y11[0] == pytest.approx(complex(1.569225530e-04, 6.276902122e-03))
    assert y12[0] == pytest.approx(complex(-1.569225530e-04, -6.160663194e-03))
    capacitance, quality = varactor.capacitance_and_quality(y11, FREQUENCY)
    assert capacitance[0] == pytest.approx(270e-15, rel=1e-8)
    assert capacitance[12] == pytest.approx(102e-15, rel=1e-8)
    assert quality == pytest.approx(np.full(13, 40.0))


def edited(tmp_path, old, new):
    text = (CASES / "varactor_two_port.log").read_text()
    assert old in text
    path = tmp_path / "two_port.log"
    path.write_text(text.replace(old, new))
    return path


def test_missing_log():
    with pytest.raises(SimulationError):
        varactor.read_admittance(CASES / "no_such.log")


def test_missing_point(tmp_path):
    with pytest.raises(SimulationError):
        varactor.read_admittance(edited(tmp_path, "y12_im_t7 =", "y12_im_x7 ="))


def test_garbled_value(tmp_path):
    with pytest.raises(SimulationError):
        varactor.read_admittance(edited(tmp_path, "y11_im_t3 = ", "y11_im_t3 = 1.2.3"))
    with pytest.raises(SimulationError):
        varactor.read_admittance(edited(tmp_path, "y11_re_t5 = ", "y11_re_t5 = failed "))


def test_error_in_log(tmp_path):
    with pytest.raises(SimulationError):
        varactor.read_admittance(edited(tmp_path, "Circuit: varactor two-port",
                                        "Circuit: varactor two-port\nError: unknown subckt: varactor_unit"))


# netlist

def test_schematic_varactor_is_the_one_on_p():
    lines = varactor.varactor_lines((ROOT / "spice/tank.sp").read_text())
    assert lines == ["xvarp ds gate ds bulk sg13_lv_nmos w=2u l=0.3u ng=1 m=57 rfmode=1"]


def test_extracted_units_come_whole():
    lines = varactor.varactor_lines((CASES / "varactor_units_netlist.sp").read_text())
    assert [line.split()[0] for line in lines] == ["X0", "X1", "M2", "C0"]
    assert lines[0] == "X0 ds gate ds bulk sg13_lv_nmos w=2 l=0.3 ng=1 rfmode=1"
    assert lines[2] == "M2 ds gate ds bulk sg13_lv_nmos w=2 l=0.3 ng=1 rfmode=1"
    assert lines[3] == "C0 gate ds 0.8f"


def test_no_varactor_on_p():
    text = (CASES / "varactor_units_netlist.sp").read_text().replace("ctrl tank_p ctrl", "ctrl tank_n ctrl")
    with pytest.raises(SimulationError):
        varactor.varactor_lines(text)


def test_varactor_bulk_off_vss():
    text = (CASES / "varactor_units_netlist.sp").read_text().replace("X1 ctrl tank_p ctrl gnd", "X1 ctrl tank_p ctrl bit0")
    with pytest.raises(SimulationError):
        varactor.varactor_lines(text)


# printed figures

def test_printed_figures_match_the_goals(capsys):
    import tomllib

    falling = np.array([270e-15, 100e-15, 90e-15])
    curves = {"ideal short": (falling, np.array([30.0, 10.0, 70.0])),
              "virtual ground": (falling * 0.97, np.array([31.0, 11.0, 72.0]))}
    varactor.print_figures(curves)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["cmax_cmin_short"]) == pytest.approx(3.0)
    assert float(printed["q_min_virtual"]) == pytest.approx(11.0)
    assert float(printed["cmin_virtual_ff"]) == pytest.approx(87.3)

    config = tomllib.loads((ROOT / "signoff/tank.toml").read_text())
    rows = {row["name"]: row["figure"] for row in config["spec"]}
    assert config["goal"]
    for goal in config["goal"]:
        group, row = goal["figure"].split(".")
        bench, name = rows[row].split(".")
        assert group == "spec" and bench == "varactor" and name in printed
