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
