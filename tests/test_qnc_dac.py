import pytest

from medra import qnc_dac

WINDOW_PS = 2162.16
CURRENT_UA = 80.0
LSB_FC = CURRENT_UA * 1e-6 * WINDOW_PS * 1e-12 / 128 * 1e15


def log_text(scale=1.0, offset=0.0, bend=0.0, printed=None, skip=(), extra=""):
    """A qnc_dac run log with the charge per LSB scaled, an offset in fC and the q = 16 points bent by some LSB."""
    lines = ["Circuit: * run at tt, 1.2 v, 27 c"]
    for code in qnc_dac.CODES:
        lines += [f"icp_up_ua_c{code} = {CURRENT_UA}", f"icp_dn_ua_c{code} = {CURRENT_UA}"]
        for level in qnc_dac.LEVELS:
            charge = offset + scale * LSB_FC * (level + bend * (abs(level) == 16) * (1 if level > 0 else -1))
            lines.append(f"charge_fc_c{code}_q{level} = {charge:.6g}")
        lines.append(f"window_ps_c{code} = {WINDOW_PS}")
        gain = 100 * (scale - 1) if printed is None else printed
        lines += [f"gain_error_up_pct_c{code} = {gain:.6g}", f"gain_error_dn_pct_c{code} = {gain:.6g}"]
    lines.append(extra)
    return "\n".join(line for line in lines if not any(line.startswith(name + " ") for name in skip)) + "\n"


def write(root, name, text):
    path = root / "spec/qnc_dac" / name / "run.log"
    path.parent.mkdir(parents=True)
    path.write_text(text)
    return path


# known answers

def test_gain_offset_and_inl_recomputed(tmp_path):
    path = write(tmp_path, "tt", log_text(scale=1.05, offset=0.2, bend=0.25))
    result = qnc_dac.figures(path)
    assert result["gain"][("08", "up")] == pytest.approx(5.0, abs=1e-3)
    assert result["offset"]["15"] == pytest.approx(0.2)
    assert result["inl"]["00"] == pytest.approx(0.25, abs=1e-4)


def test_eight_percent_fails_and_five_passes(tmp_path, capsys):
    write(tmp_path, "tt", log_text(scale=1.05))
    write(tmp_path, "ss", log_text(scale=0.92))
    assert qnc_dac.main(["--sim", str(tmp_path), "tt"]) == 0
    assert qnc_dac.main(["--sim", str(tmp_path), "ss"]) == 1
    assert "over the plan's 7.0%" in capsys.readouterr().out


def test_samples_are_gathered(tmp_path, capsys):
    write(tmp_path / "corners", "tt", log_text(scale=1.01))
    for sample, scale in ((1, 1.02), (2, 0.97)):
        write(tmp_path / "samples", f"tt_sample_{sample}", log_text(scale=scale))
    code = qnc_dac.main(["--sim", str(tmp_path / "corners"), "--samples", str(tmp_path / "samples"), "tt"])
    output = capsys.readouterr().out
    assert code == 0
    assert "tt samples: 2 run(s), gain error -3.00 to +2.00%" in output


# a check that can't run fails

def test_missing_charge_fails(tmp_path, capsys):
    write(tmp_path, "tt", log_text(skip=("charge_fc_c08_q-16",)))
    assert qnc_dac.main(["--sim", str(tmp_path), "tt"]) == 1
    assert "no charge_fc_c08_q-16" in capsys.readouterr().out


def test_empty_figure_fails(tmp_path):
    path = write(tmp_path, "tt", log_text(extra="inl_lsb_c08 = "))
    with pytest.raises(qnc_dac.QncDacError, match="is not a number"):
        qnc_dac.read_log(path)


def test_printed_gain_that_disagrees_fails(tmp_path):
    path = write(tmp_path, "tt", log_text(scale=1.03, printed=1.0))
    with pytest.raises(qnc_dac.QncDacError, match="the charges give 3.0"):
        qnc_dac.figures(path)


def test_ngspice_error_fails(tmp_path):
    path = write(tmp_path, "tt", log_text(extra="Error: RHS \"word % 2\" invalid"))
    with pytest.raises(qnc_dac.QncDacError, match="ngspice reported"):
        qnc_dac.read_log(path)


def test_missing_run_fails(tmp_path, capsys):
    write(tmp_path, "tt", log_text())
    with pytest.raises(qnc_dac.QncDacError, match="no qnc_dac run matches ff"):
        qnc_dac.main(["--sim", str(tmp_path), "tt", "ff"])
