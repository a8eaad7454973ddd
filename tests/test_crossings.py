import pytest

from medra import crossings
from medra.spice import SimulationError


def write_run(root, corner, bench, text, name="run.log"):
    folder = root / corner / bench / "spec" / bench / corner
    folder.mkdir(parents=True)
    (folder / name).write_text(text)


def test_cells_scale_and_sign(tmp_path):
    write_run(tmp_path, "ss_cold", "bias", "i_pump = 9.26e-06\nt_start = 1.9825e-07\n")
    write_run(tmp_path, "ss_cold", "cp", "charge_error_up_pct = -0.4436\n", name="command.log")
    found = crossings.collect(tmp_path, ["ss_cold"])
    assert crossings.cell(found["bias", "ss_cold"], "i_pump", 1e6, 2) == "9.26"
    assert crossings.cell(found["bias", "ss_cold"], "t_start", 1e9, 0) == "198"
    assert crossings.cell(found["cp", "ss_cold"], "charge_error_up_pct", 1, 2) == "−0.44"
    assert crossings.cell(found["lf", "ss_cold"], "r1", 1e-3, 2) == "not run"


def test_bands_read_back_from_another_run(tmp_path):
    (tmp_path / "ss_cold").mkdir()
    (tmp_path / "ss_cold" / "bands_read.log").write_text("band_overlap = 0.21964\n")
    found = crossings.collect(tmp_path, ["ss_cold"])
    assert crossings.cell(found["bands", "ss_cold"], "band_overlap", 1, 3) == "0.220"


def test_missing_figure_and_failed_run_fail(tmp_path):
    write_run(tmp_path, "ff_hot", "bias", "i_pump = 1e-05\n")
    with pytest.raises(SimulationError, match="bias at ff_hot: the log holds no i_vco"):
        crossings.table(tmp_path, ["ff_hot"])
    write_run(tmp_path, "ss_bcs", "pfd", "Error: Transient op failed, timestep too small\nt_reset = 7e-10\n")
    with pytest.raises(SimulationError):
        crossings.collect(tmp_path, ["ss_bcs"])
    write_run(tmp_path, "ff_wcs", "mmd", "ratio_errors = failed\n")
    with pytest.raises(SimulationError):
        crossings.collect(tmp_path, ["ff_wcs"])


def test_cpu_seconds_with_and_without_exit_note(tmp_path):
    (tmp_path / "ss_cold").mkdir()
    (tmp_path / "ss_cold" / "cp.time").write_text("181.33 0.71 198.58\n")
    (tmp_path / "ss_cold" / "tank.time").write_text("Command exited with non-zero status 1\n90.5 1.5 120.0\n")
    (tmp_path / "ss_cold" / "mmd.time").write_text("Command terminated by signal 9\n")
    assert crossings.cpu_seconds(tmp_path, "ss_cold", "cp") == pytest.approx(182.04)
    assert crossings.cpu_seconds(tmp_path, "ss_cold", "tank") == pytest.approx(92.0)
    assert crossings.cpu_seconds(tmp_path, "ss_cold", "lf") is None
    with pytest.raises(SimulationError):
        crossings.cpu_seconds(tmp_path, "ss_cold", "mmd")


def test_main_fails_on_a_garbled_run(tmp_path, capsys):
    write_run(tmp_path, "ss_cold", "lf", "r1 = 21780\n")
    assert crossings.main(["--root", str(tmp_path), "--out", str(tmp_path / "table.rst")]) == 1
    assert "crossings: lf at ss_cold" in capsys.readouterr().err
    assert not (tmp_path / "table.rst").exists()


def write_model(root, corner, bandwidths):
    lines = [f"f_low_ghz = 3.45\nf_high_ghz = 3.99\nband_overlap = 0.384\nphase_margin_deg = 58.1\nrelock_us = 2.37\n"
             f"spread_depth_pct = 0.502\nprofile_error_pct = 1.7\n"]
    lines += [f"bandwidth_mhz = {value}\n" for value in bandwidths]
    write_run(root, corner, "model_crossing", "".join(lines), name="command.log")


@pytest.mark.parametrize("bandwidths", [[1.40, 1.68], [1.68, 1.40]])
def test_model_rows_give_the_whole_range_in_either_order(tmp_path, bandwidths):
    write_model(tmp_path, "ss_cold", bandwidths)
    text = crossings.model_table(tmp_path, ["ss_cold"], [])
    assert "1.40 to 1.68" in text
    assert "missed" not in text


@pytest.mark.parametrize("bandwidths, missed", [([1.167, 1.72], True), ([1.21, 2.01], True), ([1.2, 2.0], False)])
def test_model_rows_marked_missed_beyond_either_limit(tmp_path, bandwidths, missed):
    write_model(tmp_path, "ff_hot", bandwidths)
    assert ("missed" in crossings.model_table(tmp_path, ["ff_hot"], [])) == missed


def test_drift_read_from_the_model_prefix(tmp_path):
    (tmp_path / "drift.log").write_text("highest_vctrl_v = 0.5482\nbandwidth_mhz = 9.9\n"
                                        "model.f_low_ghz = 3.456\nmodel.f_high_ghz = 4.022\n"
                                        "model.band_overlap = 0.561\nmodel.bandwidth_mhz = 1.21\n"
                                        "model.bandwidth_mhz = 1.79\nmodel.phase_margin_deg = 56.2\n"
                                        "model.relock_us = 2.25\nmodel.spread_depth_pct = 0.50\n"
                                        "model.profile_error_pct = 1.6\n")
    text = crossings.model_table(tmp_path, [], [("ss", "ss_high_cold", "drift.log")])
    assert "ss → ss_high_cold" in text
    assert "1.21 to 1.79" in text
    assert "9.90" not in text


def test_model_rows_not_run_missing_and_failed(tmp_path):
    assert "not run" in crossings.model_table(tmp_path, ["ss_bcs"], [])
    write_run(tmp_path, "ff_wcs", "model_crossing", "f_low_ghz = 3.4\n", name="command.log")
    with pytest.raises(SimulationError, match="model at ff_wcs: the log holds no f_high_ghz"):
        crossings.model_table(tmp_path, ["ff_wcs"], [])
    write_run(tmp_path, "ss_cold", "model_crossing", "relock_us = failed\n", name="command.log")
    with pytest.raises(SimulationError):
        crossings.model_table(tmp_path, ["ss_cold"], [])


def test_loop_table(tmp_path):
    assert "not run" in crossings.loop_table(tmp_path)
    write_run(tmp_path, "ss_cold", "loop", "band = 7\npump_code = 10\npump_code_logic = 10\nlock_ppm = 36.04\n"
              "out_ratio = 2.00001\nmodel_error_pct = 6.0\n", name="command.log")
    text = crossings.loop_table(tmp_path)
    assert "36.0" in text and "2.00001" in text
    write_run(tmp_path, "ff_hot", "loop", "band = 7\n", name="command.log")
    with pytest.raises(SimulationError, match="loop at ff_hot: the log holds no pump_code"):
        crossings.loop_table(tmp_path, "ff_hot")
