import re
from pathlib import Path

import pytest

from medra import pump_match

ROOT = Path(__file__).resolve().parents[1]

UNIT = 50e-6


def log_text(changed=None, printed=None, skip=(), extra=""):
    """A pump_match run log with equal halves of 50 uA, apart from the (code, point): (up, down) in changed."""
    changed = changed or {}
    lines = ["Circuit: * run at tt, 1.2 v, 27 c"]
    worst = 0.0
    for code in pump_match.CODES:
        for point in range(len(pump_match.WINDOW)):
            up, down = changed.get((code, point), (UNIT, UNIT))
            worst = max(worst, pump_match.mismatch_pct(up, down))
            for name, value in ((f"iup_c{code:02d}_v{point}", up), (f"idn_c{code:02d}_v{point}", down)):
                if name not in skip:
                    lines.append(f"{name} = {value:.6g}")
    lines.append(f"mismatch_pct_max = {worst if printed is None else printed:.6g}")
    lines.append(extra)
    lines.append("ngspice CPU time: 12.3 s")
    return "\n".join(lines) + "\n"


def write(sim, corner, text, bench="pump_match"):
    path = sim / "spec" / bench / corner / "run.log"
    path.parent.mkdir(parents=True)
    path.write_text(text)
    return path


def run(sim, corners, capsys):
    code = pump_match.main(["--sim", str(sim), *corners])
    return code, capsys.readouterr().out


# known answers

def test_three_percent_fails_and_one_percent_passes(tmp_path, capsys):
    write(tmp_path, "ss", log_text({(4, 2): (100e-6, 97e-6)}))
    write(tmp_path, "tt", log_text({(4, 2): (100e-6, 99e-6)}))
    assert pump_match.check(tmp_path / "spec/pump_match/ss/run.log")[1] == pytest.approx(3.0457, abs=1e-4)
    assert pump_match.check(tmp_path / "spec/pump_match/tt/run.log")[1] == pytest.approx(1.0050, abs=1e-4)

    code, out = run(tmp_path, ["tt", "ss"], capsys)
    assert code == 1
    assert "tt: worst up/down mismatch 1.005% at code 4, 0.55 V, within the 2.0% limit" in out
    assert "ss: worst up/down mismatch 3.046% at code 4, 0.55 V, over the 2.0% limit" in out


def test_clean_corners_pass(tmp_path, capsys):
    for corner in ("tt", "ss", "ff"):
        write(tmp_path, corner, log_text({(15, 4): (100e-6, 100.6e-6)}))
    code, out = run(tmp_path, ["tt", "ss", "ff"], capsys)
    assert code == 0
    assert out.count("within the 2.0% limit") == 3
    assert "over" not in out


def test_limit_itself_passes():
    up = 100e-6
    down = up * 99 / 101
    assert pump_match.mismatch_pct(up, down) == pytest.approx(2.0)
    assert pump_match.mismatch_pct(up, down * 0.999) > pump_match.LIMIT_PCT


# worst point

@pytest.mark.parametrize("first, second, expected", [
    ((100e-6, 98.5e-6), (100e-6, 99.5e-6), (2, 1)),
    ((100e-6, 99.5e-6), (100e-6, 98.5e-6), (13, 3)),
])
def test_worst_is_the_larger_in_either_order(tmp_path, first, second, expected):
    path = write(tmp_path, "tt", log_text({(2, 1): first, (13, 3): second}))
    key, value = pump_match.check(path)
    assert key == expected
    assert value == pytest.approx(pump_match.mismatch_pct(100e-6, 98.5e-6))


def test_swapped_halves_give_the_same_mismatch(tmp_path):
    more_up = write(tmp_path, "tt", log_text({(7, 0): (100e-6, 97e-6)}))
    more_down = write(tmp_path, "ss", log_text({(7, 0): (97e-6, 100e-6)}))
    assert pump_match.check(more_up) == pump_match.check(more_down)
    assert pump_match.check(more_up)[1] == pytest.approx(3.0457, abs=1e-4)


# failures to read

def test_printed_maximum_that_disagrees_fails(tmp_path, capsys):
    write(tmp_path, "tt", log_text({(3, 2): (100e-6, 99e-6)}, printed=0.65))
    code, out = run(tmp_path, ["tt"], capsys)
    assert code == 1
    assert "tt: pump match not checked" in out and "mismatch_pct_max = 0.65" in out


def test_missing_log_fails(tmp_path, capsys):
    write(tmp_path, "tt", log_text())
    code, out = run(tmp_path, ["tt", "ff"], capsys)
    assert code == 1
    assert "tt: worst up/down mismatch 0.000%" in out
    assert "ff: pump match not checked" in out and "no such log" in out


def test_log_of_the_cp_bench_is_not_read(tmp_path, capsys):
    write(tmp_path, "tt", log_text(), bench="cp")
    code, out = run(tmp_path, ["tt"], capsys)
    assert code == 1
    assert "tt: pump match not checked" in out and "spec/pump_match/tt/run.log: no such log" in out


@pytest.mark.parametrize("skip", ["iup_c00_v0", "idn_c15_v4"])
def test_missing_current_fails(tmp_path, capsys, skip):
    write(tmp_path, "tt", log_text(skip=[skip]))
    code, out = run(tmp_path, ["tt"], capsys)
    assert code == 1
    assert f"no {skip}, 1 missing in all" in out


def test_missing_maximum_fails(tmp_path):
    text = log_text().replace("mismatch_pct_max", "mismatch_max")
    with pytest.raises(pump_match.PumpMatchError, match="printed 0 times"):
        pump_match.check(write(tmp_path, "tt", text))


@pytest.mark.parametrize("old, new", [
    ("iup_c05_v2 = 5e-05", "iup_c05_v2 = 5e-05x"),
    ("idn_c05_v2 = 5e-05", "idn_c05_v2 = nan"),
    ("idn_c05_v2 = 5e-05", "idn_c05_v2 ="),
    ("iup_c05_v2 = 5e-05", "iup_c05_v2 = 5.0.1e-05"),
])
def test_garbled_number_fails(tmp_path, old, new):
    text = log_text()
    assert old in text
    with pytest.raises(pump_match.PumpMatchError, match="is not a number"):
        pump_match.check(write(tmp_path, "tt", text.replace(old, new)))


def test_garbled_maximum_fails(tmp_path):
    text = log_text().replace("mismatch_pct_max = 0", "mismatch_pct_max = failed")
    with pytest.raises(pump_match.PumpMatchError, match="is not a number"):
        pump_match.check(write(tmp_path, "tt", text))


def test_current_that_is_not_positive_fails(tmp_path):
    with pytest.raises(pump_match.PumpMatchError, match="not a positive current"):
        pump_match.check(write(tmp_path, "tt", log_text({(9, 1): (100e-6, -30e-6)})))


def test_current_printed_twice_fails(tmp_path):
    with pytest.raises(pump_match.PumpMatchError, match="printed twice"):
        pump_match.check(write(tmp_path, "tt", log_text(extra="iup_c03_v1 = 9e-05")))


def test_unexpected_code_fails(tmp_path):
    with pytest.raises(pump_match.PumpMatchError, match="no code and point"):
        pump_match.check(write(tmp_path, "tt", log_text(extra="iup_c16_v0 = 5e-05\nidn_c16_v0 = 5e-05")))


def test_ngspice_error_fails(tmp_path):
    with pytest.raises(pump_match.PumpMatchError, match="ngspice reported"):
        pump_match.check(write(tmp_path, "tt", log_text(extra="Error: no such vector out")))


# the deck against the cp bench

def static_section(text):
    """Circuit and current loop of a deck, without its title, blank lines, block ends and the cp bench's flatness."""
    circuit, control = text.split(".control\n", 1)
    loop = control[control.index("foreach cc"):control.index('echo "mismatch_pct_max')]
    lines = [line for line in (circuit.splitlines()[1:] + loop.splitlines()) if line.strip()]
    return [line for line in lines if not re.search(r"up_low|up_high|flat|^\s*(end|if\b)", line)]


def test_deck_measures_the_currents_as_the_cp_bench_does():
    cp = (ROOT / "benches/cp.sp").read_text()
    deck = (ROOT / "benches/pump_match.sp").read_text()
    assert static_section(deck) == static_section(cp)
    assert 'echo "mismatch_pct_max = $mismatch_max"' in deck
    assert "tran" not in deck.split(".control", 1)[1]
