import re

import numpy as np
import pytest

from medra import characterise, design, spice
from medra.measure import MeasureError
from medra.spice import SimulationError


class FakeCorner:
    """Hands back a written log in place of running a deck, and keeps the parameters it was given."""

    def __init__(self, log):
        self.log = log
        self.calls = []

    def run(self, deck, name, parameters=None, minutes=60):
        self.calls.append((deck, name, parameters))
        return self.log


# frequency trajectory

def edges_of(frequencies, durations, start=0.0):
    edges = [start]
    for frequency, duration in zip(frequencies, durations):
        stop = edges[-1] + duration
        while edges[-1] + 1 / frequency <= stop + 1e-18:
            edges.append(edges[-1] + 1 / frequency)
    return np.array(edges)


def test_trajectory_of_a_frequency_step():
    period = 1 / design.F_REF
    release = 3e-9
    ref = release + period * np.arange(40)
    osc = edges_of([3.70e9, 3.72e9], [16 * period + release, 30 * period], start=0.1e-9)
    times, frequencies = characterise.trajectory(osc, ref, release)
    assert len(times) == 4
    assert times == pytest.approx(period * np.array([4, 12, 20, 28]))
    assert frequencies[0] == pytest.approx(3.70e9, rel=1e-9)
    assert frequencies[2] == pytest.approx(3.72e9, rel=1e-9)
    assert frequencies[3] == pytest.approx(3.72e9, rel=1e-9)


def test_trajectory_averages_over_eight_reference_cycles():
    period = 1 / design.F_REF
    ref = period * np.arange(33)
    osc = edges_of([3.6e9], [34 * period])
    times, _ = characterise.trajectory(osc, ref, 0.0)
    assert np.diff(times) == pytest.approx(8 * period)
    times, _ = characterise.trajectory(osc, ref, 0.0, cycles=4)
    assert np.diff(times) == pytest.approx(4 * period)


def test_trajectory_with_swapped_edges_fails():
    period = 1 / design.F_REF
    ref = period * np.arange(40)
    osc = edges_of([3.7e9], [41 * period])
    with pytest.raises(MeasureError):
        characterise.trajectory(ref, osc, 0.0)


@pytest.mark.parametrize("garble", ["nan", "backwards", "short", "late"])
def test_trajectory_of_garbled_edges_fails(garble):
    period = 1 / design.F_REF
    ref = period * np.arange(40)
    osc = edges_of([3.7e9], [41 * period])
    release = 0.0
    if garble == "nan":
        osc[100] = np.nan
    elif garble == "backwards":
        osc[100], osc[101] = osc[101], osc[100]
    elif garble == "short":
        ref = ref[:8]
    else:
        release = ref[-5]
    with pytest.raises(MeasureError):
        characterise.trajectory(osc, ref, release)


# parameters written for a deck

def test_parameter_lines():
    text = spice.parameter_lines({"band": 7, "vctrl": 0.55, "release": "1.18e-08"})
    assert text == ".param band=7\n.param vctrl=0.55\n.param release=1.18e-08\n"


@pytest.mark.parametrize("values", [{"Band": 1}, {"two words": 1}, {"stop": "1 n"}, {"stop": ""}])
def test_parameter_lines_refuse_a_garbled_entry(values):
    with pytest.raises(SimulationError):
        spice.parameter_lines(values)


# logs of the decks

def test_tuning_reads_each_band_and_point():
    lines = [f"f_b{band}_v{point} = {3.5e9 + band * 1e7 + point * 1e6:.6e}" for band in (6, 7) for point in range(3)]
    corner = FakeCorner("\n".join(lines) + "\n")
    curves = characterise.tuning(corner, "tuning", [6, 7], [0.25, 0.55, 0.85])
    assert curves[6] == pytest.approx([3.56e9, 3.561e9, 3.562e9])
    assert curves[7][2] == pytest.approx(3.572e9)
    parameters = corner.calls[0][2]
    assert (parameters["band_first"], parameters["band_last"], parameters["vctrl_count"]) == (6, 7, 3)
    assert parameters["vctrl_step"] == pytest.approx(0.3)


def test_tuning_with_a_missing_point_fails():
    corner = FakeCorner("f_b7_v0 = 3.6e9\nf_b7_v2 = 3.7e9\n")
    with pytest.raises(SimulationError):
        characterise.tuning(corner, "tuning", [7], [0.25, 0.55, 0.85])


def test_tuning_refuses_uneven_points():
    with pytest.raises(ValueError):
        characterise.tuning(FakeCorner(""), "tuning", [7], [0.25, 0.35, 0.85])


def test_pump_keeps_up_and_down_apart():
    corner = FakeCorner("icp_up_c3 = 1.1e-4\nicp_dn_c3 = 0.9e-4\nicp_up_c4 = 1.2e-4\nicp_dn_c4 = 1.3e-4\n")
    currents = characterise.pump(corner, [3, 4], 0.55)
    assert currents[3] == pytest.approx((1.1e-4, 0.9e-4))
    assert currents[4] == pytest.approx((1.2e-4, 1.3e-4))


def test_pump_of_the_wrong_sign_fails():
    with pytest.raises(SimulationError):
        characterise.pump(FakeCorner("icp_up_c3 = 1.1e-4\nicp_dn_c3 = -0.9e-4\n"), [3], 0.55)


def test_failed_measure_fails():
    with pytest.raises(SimulationError):
        characterise.taps(FakeCorner("tap1 = 0.4\ntap2 = failed\ntap3 = 0.7\n"))


def test_tap_resistance_is_the_mid_taps():
    log = "tap1 = 0.30\nresistance1 = 8.3e3\ntap2 = 0.45\nresistance2 = 12.9e3\ntap3 = 0.60\nresistance3 = 17.7e3\n"
    levels, resistance = characterise.taps_and_resistance(FakeCorner(log))
    assert levels == pytest.approx([0.30, 0.45, 0.60])
    assert resistance == pytest.approx(12.9e3)
    with pytest.raises(SimulationError):
        characterise.taps_and_resistance(FakeCorner(log.replace("resistance2 = 12.9e3", "resistance2 = -12.9e3")))
    with pytest.raises(SimulationError):
        characterise.taps_and_resistance(FakeCorner(log.replace("resistance3 = 17.7e3\n", "")))


def test_filter_values_and_their_sign():
    corner = FakeCorner("filter_r1 = 2.0e4\nfilter_c1 = 3.5e-11\nfilter_c2 = 2.5e-12\n")
    assert characterise.filter_values(corner) == pytest.approx((2.0e4, 3.5e-11, 2.5e-12))
    with pytest.raises(SimulationError):
        characterise.filter_values(FakeCorner("filter_r1 = 2.0e4\nfilter_c1 = -3.5e-11\nfilter_c2 = 2.5e-12\n"))


def test_first_edge_and_delay():
    assert characterise.first_edge(FakeCorner("first_delay = 8.4e-9\ndivider_delay = 6.5e-10\n"), 7, 0.5) == \
        pytest.approx((8.4e-9, 6.5e-10))
    # a delay longer than the first edge means the two were swapped
    with pytest.raises(SimulationError):
        characterise.first_edge(FakeCorner("first_delay = 6.5e-10\ndivider_delay = 8.4e-10\n"), 7, 0.5)
    with pytest.raises(SimulationError):
        characterise.first_edge(FakeCorner("first_delay = 8.4e-9\n"), 7, 0.5)


def test_reset_width_bounds():
    assert characterise.reset_width(FakeCorner("reset_width = 5.5e-10\n")) == pytest.approx(5.5e-10)
    with pytest.raises(SimulationError):
        characterise.reset_width(FakeCorner("reset_width = -5.5e-10\n"))


def test_a_missing_deck_fails(tmp_path):
    with pytest.raises(SimulationError):
        spice.run_file(tmp_path / "none.sp", tmp_path, tmp_path / "none.log")


def test_a_run_logs_its_own_cpu_time_and_keeps_it_out_of_the_figures(tmp_path):
    deck = tmp_path / "divider.sp"
    deck.write_text("* divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 3k\n.control\nop\nlet half = v(b)\n"
                    "echo level = $&half\n.endc\n.end\n")
    output = spice.run_file(deck, tmp_path, tmp_path / "divider.log")
    assert spice.values(output) == {"level": pytest.approx(0.75)}
    assert re.search(r"^ngspice CPU time: \d+\.\d s$", (tmp_path / "divider.log").read_text(), re.M)


def test_a_run_past_its_time_fails(tmp_path):
    deck = tmp_path / "long.sp"
    deck.write_text("* long\nv1 a 0 sin(0 1 1g)\nr1 a 0 1k\n.control\ntran 1p 1m\n.endc\n.end\n")
    with pytest.raises(SimulationError, match="had not finished"):
        spice.run_file(deck, tmp_path, tmp_path / "long.log", minutes=0.02)


# tank common mode of a tuning run

def write_tank(path, common, frequency=3.7e9, stop=13e-9, swing=0.4, settle=None):
    time = np.arange(0, stop, 1 / (frequency * 64))
    level = np.full_like(time, common) if settle is None else common + settle * np.exp(-time / 1e-9)
    half = swing / 2 * np.sin(2 * np.pi * frequency * time)
    table = np.column_stack([time, level + half, level - half])
    lines = ["Title: test", "Plotname: Transient Analysis", "Flags: real", "No. Variables: 3",
             f"No. Points: {len(time)}", "Variables:", "\t0\ttime\ttime", "\t1\tv(xvco.p)\tvoltage",
             "\t2\tv(xvco.n)\tvoltage"]
    path.write_bytes(("\n".join(lines) + "\nBinary:\n").encode() + table.astype("<f8").tobytes())


class FolderCorner:
    def __init__(self, folder):
        self.folder = folder


def test_tank_common_mode_is_the_mean_over_the_points(tmp_path):
    (tmp_path / "kvco").mkdir()
    write_tank(tmp_path / "kvco" / "tank_b9_v0.raw", 0.80)
    write_tank(tmp_path / "kvco" / "tank_b9_v1.raw", 0.84, frequency=3.72e9)
    level = characterise.tank_common_mode(FolderCorner(tmp_path), "kvco", 9, 2)
    assert level == pytest.approx(0.82, abs=1e-4)
    assert characterise.tank_common_mode(FolderCorner(tmp_path), "kvco", 9, 1) == pytest.approx(0.80, abs=1e-4)


def test_tank_common_mode_leaves_out_the_start_up(tmp_path):
    (tmp_path / "kvco").mkdir()
    write_tank(tmp_path / "kvco" / "tank_b9_v0.raw", 0.82, settle=0.5)
    assert characterise.tank_common_mode(FolderCorner(tmp_path), "kvco", 9, 1) == pytest.approx(0.82, abs=2e-4)


def test_tank_common_mode_of_a_missing_or_wrong_run_fails(tmp_path):
    (tmp_path / "kvco").mkdir()
    write_tank(tmp_path / "kvco" / "tank_b9_v0.raw", 0.82)
    with pytest.raises(SimulationError):
        characterise.tank_common_mode(FolderCorner(tmp_path), "kvco", 9, 2)
    with pytest.raises(SimulationError):
        characterise.tank_common_mode(FolderCorner(tmp_path), "kvco", 8, 1)
    write_tank(tmp_path / "kvco" / "tank_b9_v1.raw", 0.82, stop=6.6e-9)
    with pytest.raises(SimulationError):
        characterise.tank_common_mode(FolderCorner(tmp_path), "kvco", 9, 2)
    with pytest.raises(ValueError):
        characterise.tank_common_mode(FolderCorner(tmp_path), "kvco", 9, 0)


def test_tuning_asks_for_the_tank_only_when_kept():
    corner = FakeCorner("f_b9_v0 = 3.6e9\nf_b9_v1 = 3.7e9\n")
    characterise.tuning(corner, "kvco", [9], [0.45, 0.55], keep_tank=True)
    characterise.tuning(corner, "tuning", [9], [0.45, 0.55])
    assert [call[2]["keep_tank"] for call in corner.calls] == [1, 0]


# the tank as a load on vctrl

TODAY = ".subckt tank vss vtune b0 b1 b2 b3 p n\nxvarp vtune p vtune vss sg13_lv_nmos\n.ends\n"
COMPLEMENTS = ".SUBCKT tank vss vtune b0 b1 b2 b3\n+ b0b b1b b2b b3b p n\nxvarp vtune p vtune vss sg13_lv_nmos\n.ends\n"


def test_tank_load_takes_the_tanks_own_ports():
    assert characterise.tank_ports(TODAY) == ["vss", "vtune", "b0", "b1", "b2", "b3", "p", "n"]
    load = characterise.tank_load(TODAY)
    assert load.splitlines()[0] == ".subckt tank_load vdd vss vtune b0 b1 b2 b3 p n"
    assert "xtank vss vtune b0 b1 b2 b3 p n tank" in load.splitlines()


def test_tank_load_makes_the_complements_that_a_tank_asks_for():
    load = characterise.tank_load(COMPLEMENTS).splitlines()
    assert "xtank vss vtune b0 b1 b2 b3 b0b b1b b2b b3b p n tank" in load
    assert "xcomplement2 b2b b2 vdd vss sg13g2_inv_1" in load
    assert sum(line.startswith("xcomplement") for line in load) == 4


@pytest.mark.parametrize("netlist", [
    ".subckt lf vctrl vc1 vss\n.ends\n",
    ".subckt tank vss vtune b0 b1 b2 b3 p\n.ends\n",
    ".subckt tank vss vtune b0 b1 b2 b3 bias p n\n.ends\n",
    ".subckt tank\n.ends\n",
])
def test_tank_load_of_a_missing_or_unknown_port_fails(netlist):
    with pytest.raises(SimulationError):
        characterise.tank_load(netlist)


BANKED = (".subckt tank vss vtune b0 b1 b2 b3 b0b b1b b2b b3b p n\n"
          "X0 vtune n vtune vss sg13_lv_nmos w=2u l=0.3u rfmode=1 m=38\n"
          "X12 bank_n b2 bank_p vss sg13_lv_nmos w=5u l=0.13u rfmode=1 m=3\n"
          "X13 spare_n b1b\n+ spare_p vss sg13_lv_nmos w=5u l=0.13u\n"
          "C1 bank_p p 50f\n"
          ".ends tank\n"
          ".subckt lf vctrl vc1 vss\nX1 vctrl b2 vc1 vss sg13_lv_nmos rfmode=1\n.ends lf\n")


def test_quasi_static_tank_sets_only_the_band_switches_to_rfmode_0():
    lines = characterise.quasi_static_tank(BANKED).splitlines()
    assert lines[0] == ".subckt tank_quasi_static vss vtune b0 b1 b2 b3 b0b b1b b2b b3b p n"
    assert lines[-1] == ".ends tank_quasi_static"
    assert "X0 vtune n vtune vss sg13_lv_nmos w=2u l=0.3u rfmode=1 m=38" in lines
    assert "X12 bank_n b2 bank_p vss sg13_lv_nmos w=5u l=0.13u rfmode=0 m=3" in lines
    assert "X13 spare_n b1b spare_p vss sg13_lv_nmos w=5u l=0.13u rfmode=0" in lines
    assert "C1 bank_p p 50f" in lines
    assert not any("lf" in line for line in lines)


def test_quasi_static_tank_load_names_its_own_tank():
    load = characterise.tank_load(BANKED, "tank_load_quasi_static", "tank_quasi_static").splitlines()
    assert load[0] == ".subckt tank_load_quasi_static vdd vss vtune b0 b1 b2 b3 p n"
    assert "xtank vss vtune b0 b1 b2 b3 b0b b1b b2b b3b p n tank_quasi_static" in load
    assert load[-1] == ".ends tank_load_quasi_static"


@pytest.mark.parametrize("netlist", [
    ".subckt lf vctrl vc1 vss\n.ends\n",
    ".subckt tank vss vtune b0 b1 b2 b3 p n\nX0 vtune n vtune vss sg13_lv_nmos rfmode=1\n.ends\n",
    ".subckt tank vss vtune b0 b1 b2 b3 p n\nX12 bank_n b2 bank_p vss sg13_lv_nmos rfmode=1\n",
    ".subckt tank vss vtune b0 b1 b2 b3 p n\nX12 bank_n b2 vss sg13_lv_nmos rfmode=1\n.ends\n",
])
def test_quasi_static_tank_of_a_garbled_netlist_fails(netlist):
    with pytest.raises(SimulationError):
        characterise.quasi_static_tank(netlist)


# the filter with its loads

def filter_log(values, points, change=None):
    from medra import measure
    lines = []
    frequencies = [10.0 ** (1 + index / 10) for index in characterise.FILTER_INDICES]
    for point, vctrl in enumerate(points):
        lines.append(f"vctrl_v{point} = {vctrl}")
        admittances = measure.filter_admittance(frequencies, *values(vctrl))
        for index, frequency, admittance in zip(characterise.FILTER_INDICES, frequencies, admittances):
            lines += [f"f_v{point}_i{index} = {frequency:.6e}", f"y_re_v{point}_i{index} = {admittance.real:.9e}",
                      f"y_im_v{point}_i{index} = {admittance.imag:.9e}"]
    text = "\n".join(lines) + "\n"
    return text if change is None else change(text)


def loaded_filter(vctrl):
    return 20e3, 35e-12, 1.7e-12 + 0.8e-12 * (0.85 - vctrl), 1e-9


def test_filter_loads_reads_c2_at_each_point():
    points = [0.25, 0.55, 0.85]
    corner = FakeCorner(filter_log(loaded_filter, points))
    fits = characterise.filter_loads(corner, 9, 7, 0.817, points)
    assert [fit[2] for fit in fits] == pytest.approx([2.18e-12, 1.94e-12, 1.7e-12], rel=1e-4)
    assert fits[1][:2] == pytest.approx((20e3, 35e-12), rel=1e-4)
    parameters = corner.calls[0][2]
    assert (parameters["band"], parameters["code"], parameters["tank_cm"]) == (9, 7, "0.81700")
    assert parameters["vctrl_count"] == 3 and parameters["vctrl_step"] == pytest.approx(0.3)


@pytest.mark.parametrize("change", [
    lambda text: text.replace("y_im_v1_i60", "y_im_v1_i61"),
    lambda text: text.replace("vctrl_v2 = 0.85", "vctrl_v2 = 0.75"),
    lambda text: text.replace("y_im_v0_i60 = ", "y_im_v0_i60 = -"),
    lambda text: text + "y_re_v1_i40 = failed\n",
])
def test_filter_loads_of_a_missing_or_garbled_line_fails(change):
    points = [0.25, 0.55, 0.85]
    with pytest.raises(SimulationError):
        characterise.filter_loads(FakeCorner(filter_log(loaded_filter, points, change)), 9, 7, 0.817, points)


# band search

def test_search_asks_for_both_answers_ahead():
    target = 3.7e9
    assert characterise.bands_ahead({}, target, 3) == [8, 12, 4]
    assert characterise.bands_ahead({}, target, 1) == [8]
    assert characterise.bands_ahead({8: 3.72e9, 12: 3.60e9, 4: 3.85e9}, target, 3) == [10, 11, 9]


class BandCorner:
    """Answers a tuning run at one point with a fixed frequency for each band, falling 30 MHz a band."""

    def __init__(self, top=3.95e9):
        self.top = top
        self.bands = []

    def run(self, deck, name, parameters=None, minutes=60):
        band = parameters["band_first"]
        self.bands.append(band)
        return f"f_b{band}_v0 = {self.top - 30e6 * band:.6e}\n"


@pytest.mark.parametrize("target", [3.59e9, 3.70e9, 3.704e9, 3.716e9, 4.2e9, 3.3e9])
def test_search_side_by_side_finds_the_band_of_the_plain_search(target):
    plain, ahead = BandCorner(), BandCorner()
    band, measured = characterise.search_band(plain, target, 0.4)
    same, found = characterise.search_band(ahead, target, 0.4, workers=3)
    assert same == band
    assert found[band] == pytest.approx(3.95e9 - 30e6 * band)
    assert set(plain.bands) <= set(ahead.bands)
    expected = min(range(16), key=lambda index: abs(3.95e9 - 30e6 * index - target))
    assert band == expected


def test_logged_cpu_adds_each_run(tmp_path):
    first, second = tmp_path / "a.log", tmp_path / "b.log"
    first.write_text("x = 1\nngspice CPU time: 1.5 s\nngspice wall time: 9.0 s\n")
    second.write_text("ngspice CPU time: 20.25 s\nngspice wall time: 1.0 s\n")
    assert spice.logged_cpu([first, second]) == pytest.approx(21.75)
    assert spice.logged_cpu([second, first]) == pytest.approx(21.75)


@pytest.mark.parametrize("text", ["ngspice wall time: 1.0 s\n", "ngspice CPU time: fast s\n", "ngspice CPU time: 1.2.3 s\n",
                                  "ngspice CPU time: 1.0 s\nngspice CPU time: 2.0 s\n"])
def test_logged_cpu_of_a_log_without_one_cpu_line_fails(tmp_path, text):
    log = tmp_path / "run.log"
    log.write_text(text)
    with pytest.raises(spice.SimulationError):
        spice.logged_cpu([log])


def test_logged_cpu_of_a_missing_log_fails(tmp_path):
    with pytest.raises(OSError):
        spice.logged_cpu([tmp_path / "none.log"])
