from pathlib import Path

import pytest

from medra import tuning
from medra.spice import SimulationError

CASE = Path(__file__).parent / "cases" / "tuning_settled.log"


def edited(tmp_path, old, new):
    path = tmp_path / "run.log"
    text = CASE.read_text()
    assert old in text
    path.write_text(text.replace(old, new))
    return path


# segment gains

def test_segment_gains_of_a_straight_curve():
    row = [3.7e9 + 120e6 * (vtune - 0.55) for vtune in tuning.design.TUNING_POINTS]
    assert tuning.segment_gains(row) == pytest.approx([120e6] * 6)


def test_segment_gains_follow_a_bending_curve_in_order():
    curves, _ = tuning.read_curves(CASE)
    assert tuning.segment_gains(curves[7]) == pytest.approx([180e6, 150e6, 120e6, 90e6, 60e6, 30e6])
    falling = list(reversed(curves[7]))
    assert tuning.segment_gains(falling) == pytest.approx([-30e6, -60e6, -90e6, -120e6, -150e6, -180e6])


def test_printed_segments_read_back():
    curves, _ = tuning.read_curves(CASE)
    segments = tuning.read_segments(CASE, curves)
    assert segments[7][0] == pytest.approx(180e6)
    assert segments[7][5] == pytest.approx(30e6)
    assert segments[0] == pytest.approx([120e6] * 6)


def test_printed_segment_that_disagrees_with_the_curve(tmp_path):
    path = edited(tmp_path, "kvco_b07_s2 = 1.200000000e+08", "kvco_b07_s2 = 2.400000000e+08")
    curves, _ = tuning.read_curves(path)
    with pytest.raises(SimulationError):
        tuning.read_segments(path, curves)
    path = edited(tmp_path, "kvco_b07_s2 = 1.200000000e+08", "kvco_b07_s2 = -1.200000000e+08")
    with pytest.raises(SimulationError):
        tuning.read_segments(path, curves)


def test_missing_segment(tmp_path):
    path = edited(tmp_path, "kvco_b12_s5 =", "kvco_b12_x5 =")
    curves, _ = tuning.read_curves(path)
    with pytest.raises(SimulationError):
        tuning.read_segments(path, curves)


# settling

def test_settling_error_sign_and_size():
    assert tuning.settling_error(3.699e9, 3.700e9) == pytest.approx(1e6 / 3.7e9)
    assert tuning.settling_error(3.701e9, 3.700e9) == pytest.approx(-1e6 / 3.7e9)


def test_settling_counts_read_back():
    early, late = tuning.read_settling(CASE)
    assert early == pytest.approx(3.699e9)
    assert late == pytest.approx(3.69974e9)


@pytest.mark.parametrize("early, late", [(3.7e9, 3.7e9 * (1 + 3.2e-4)), (3.7e9 * (1 + 3.2e-4), 3.7e9)])
def test_unsettled_count_fails_either_way(tmp_path, early, late):
    path = edited(tmp_path, "f_early = 3.699000000e+09\nf_late = 3.699740000e+09",
                  f"f_early = {early:.9e}\nf_late = {late:.9e}")
    with pytest.raises(SimulationError):
        tuning.read_settling(path)


@pytest.mark.parametrize("early, late", [(3.7e9, 3.7e9 * (1 + 2.8e-4)), (3.7e9 * (1 + 2.8e-4), 3.7e9)])
def test_settled_count_passes_either_way(tmp_path, early, late):
    path = edited(tmp_path, "f_early = 3.699000000e+09\nf_late = 3.699740000e+09",
                  f"f_early = {early:.9e}\nf_late = {late:.9e}")
    assert tuning.read_settling(path) == pytest.approx((early, late))


def test_settling_missing_or_garbled(tmp_path):
    with pytest.raises(SimulationError):
        tuning.read_settling(tmp_path / "none.log")
    with pytest.raises(SimulationError):
        tuning.read_settling(edited(tmp_path, "f_late = 3.699740000e+09\n", ""))
    with pytest.raises(SimulationError):
        tuning.read_settling(edited(tmp_path, "f_late = 3.699740000e+09", "f_late = failed"))
    with pytest.raises(SimulationError):
        tuning.read_settling(edited(tmp_path, "f_early = 3.699000000e+09", "f_early = 0"))
    with pytest.raises(SimulationError):
        tuning.read_settling(edited(tmp_path, "f_early = 3.699000000e+09",
                                    "f_early = 3.699000000e+09\nError: simulation(s) aborted"))


def test_main_writes_csv_and_figure(tmp_path):
    assert tuning.main([str(CASE), "--csv", str(tmp_path / "t.csv"), "--png", str(tmp_path / "t.png")]) == 0
    header, *rows = (tmp_path / "t.csv").read_text().splitlines()
    assert header.split(",")[-6] == "k_0.25_0.35v_hz_per_v"
    assert float(rows[7].split(",")[-1]) == pytest.approx(30e6)
    assert (tmp_path / "t.png").stat().st_size > 0


def test_main_fails_on_an_unsettled_log(tmp_path):
    path = edited(tmp_path, "f_late = 3.699740000e+09", "f_late = 3.720000000e+09")
    assert tuning.main([str(path), "--csv", str(tmp_path / "t.csv"), "--png", str(tmp_path / "t.png")]) == 1
